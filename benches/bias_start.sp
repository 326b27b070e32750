* bias_start.sp    Sequencer edges and bias lines at first enable and warm wake
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param tfirst=20u tgate=30u twake=80u

* ------------------------------------------------------------------------------
* Supply and range pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* First enable at 20 us, bias lines uncharged
* ------------------------------------------------------------------------------
Ven1   en1_s 0 pwl(0 0 {tfirst} 0 {tfirst+5n} {vdd})
Ren1   en1_s en1 1k
Cen1   en1 0 10f
Xdac1  vdd vdd ib1 dac_mirror
Xamp1  in1 out1 en1 lo hi ib1 vdd 0 preamp
Xdet1  in1 detector ileak=10n
Cl1    out1 0 20f

* ------------------------------------------------------------------------------
* Enabled from the ramp, gated off from 30 to 80 us, lines held
* ------------------------------------------------------------------------------
Ven2   en2_s 0 pwl(0 0 1u {vdd} {tgate} {vdd} {tgate+5n} 0 {twake} 0 {twake+5n} {vdd})
Ren2   en2_s en2 1k
Cen2   en2 0 10f
Xdac2  vdd vdd ib2 dac_mirror
Xamp2  in2 out2 en2 lo hi ib2 vdd 0 preamp
Xdet2  in2 detector ileak=10n
Cl2    out2 0 20f

* Errors are taken 2.5 us after each enable edge against the last 2 us of the
* run, when both amplifiers have been enabled for 40 us or more.
* The step cap leaves the measure windows and points without time points of
* their own, so a dummy source places breakpoints at them.
Vmark  marks 0 pwl(0 0 22.5u 0 82.5u 0 120u 0 122u 0)

.control
save v(xamp1.xloop.prech) v(xamp1.acq) v(xamp1.acq_n) v(xamp2.xloop.prech) v(xamp2.acq) v(xamp1.xloop.vbk) v(xamp1.xloop.vbk6) v(xamp1.xloop.vref) v(xamp2.xloop.vbk) v(xamp2.xloop.vbk6) v(xamp2.xloop.vref) v(vdd)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges set their own breakpoints.
tran 5n 122u 0 100n

* sequencer edges
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran first_prech_fall when v(xamp1.xloop.prech)=$&half fall=1 from=20u
meas tran first_acq_rise when v(xamp1.acq)=$&half rise=1 from=20u
meas tran first_acq_fall when v(xamp1.acq)=$&half fall=1 from=20u
meas tran warm_prech_fall when v(xamp2.xloop.prech)=$&half fall=1 from=80u
meas tran warm_acq_rise when v(xamp2.acq)=$&half rise=1 from=80u
meas tran warm_acq_fall when v(xamp2.acq)=$&half fall=1 from=80u
meas tran first_acq_max max v(xamp1.acq) from=10u to=20.4u
meas tran warm_acq_max max v(xamp2.acq) from=30.05u to=80.4u
let prech_end = (first_prech_fall - 20e-6) * 1e6
let acq_start = (first_acq_rise - 20e-6) * 1e6
let acq_end = (first_acq_fall - 20e-6) * 1e6
let warm_prech_end = (warm_prech_fall - 80e-6) * 1e6
let warm_acq_end = (warm_acq_fall - 80e-6) * 1e6
let acq_gap = (first_acq_rise - first_prech_fall) * 1e9
echo "prech_end_us = $&prech_end"
echo "acq_start_us = $&acq_start"
echo "acq_end_us = $&acq_end"
echo "warm_prech_end_us = $&warm_prech_end"
echo "warm_acq_end_us = $&warm_acq_end"
echo "acq_after_prech_ns = $&acq_gap"
let acq_gated = max(first_acq_max, warm_acq_max)
echo "acq_gated_max_v = $&acq_gated"

* bias lines at first enable
meas tran first_vbk_early find v(xamp1.xloop.vbk) at=22.5u
meas tran first_vbk6_early find v(xamp1.xloop.vbk6) at=22.5u
meas tran first_vref_early find v(xamp1.xloop.vref) at=22.5u
meas tran first_vbk_settled avg v(xamp1.xloop.vbk) from=120u to=122u
meas tran first_vbk6_settled avg v(xamp1.xloop.vbk6) from=120u to=122u
meas tran first_vref_settled avg v(xamp1.xloop.vref) from=120u to=122u
let first_vbk_error = abs(first_vbk_early - first_vbk_settled) * 1000
let first_vbk6_error = abs(first_vbk6_early - first_vbk6_settled) * 1000
let first_vref_error = abs(first_vref_early - first_vref_settled) * 1000
echo "first_vbk_error_mv = $&first_vbk_error"
echo "first_vbk6_error_mv = $&first_vbk6_error"
echo "first_vref_error_mv = $&first_vref_error"

* bias lines at the warm wake
meas tran warm_vbk_early find v(xamp2.xloop.vbk) at=82.5u
meas tran warm_vbk6_early find v(xamp2.xloop.vbk6) at=82.5u
meas tran warm_vref_early find v(xamp2.xloop.vref) at=82.5u
meas tran warm_vbk_settled avg v(xamp2.xloop.vbk) from=120u to=122u
meas tran warm_vbk6_settled avg v(xamp2.xloop.vbk6) from=120u to=122u
meas tran warm_vref_settled avg v(xamp2.xloop.vref) from=120u to=122u
let warm_vbk_error = abs(warm_vbk_early - warm_vbk_settled) * 1000
let warm_vbk6_error = abs(warm_vbk6_early - warm_vbk6_settled) * 1000
let warm_vref_error = abs(warm_vref_early - warm_vref_settled) * 1000
echo "warm_vbk_error_mv = $&warm_vbk_error"
echo "warm_vbk6_error_mv = $&warm_vbk6_error"
echo "warm_vref_error_mv = $&warm_vref_error"
wrdata bias_start.txt v(xamp1.xloop.vbk) v(xamp1.xloop.vbk6) v(xamp1.xloop.vref) v(xamp2.xloop.vbk) v(xamp2.xloop.vbk6) v(xamp2.xloop.vref) v(xamp1.xloop.prech) v(xamp1.acq)
.endc
.end
