* overload.sp    Recovery from 300 ke and a 10 nA leakage step
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param qe=1.602e-19/1n thit=40u

* ------------------------------------------------------------------------------
* Supply, pins and enable
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd})
Ren    en_s en 1k
Cen    en 0 100f

* ------------------------------------------------------------------------------
* 300 ke at 40 us, high gain, 10 nA
* ------------------------------------------------------------------------------
Xd1    vdd vdd ib1 dac_mirror
Xa1    in1 out1 en lo hi ib1 vdd 0 preamp
Xt1    in1 detector ileak=10n
Iq1    in1 0 pwl(0 0 {thit} 0 {thit+0.1n} {300000*qe} {thit+1n} {300000*qe} {thit+1.1n} 0)
Cl1    out1 0 20f

* ------------------------------------------------------------------------------
* Leakage ramped from 0 to 10 nA in 1 us at 40 us, high gain
* ------------------------------------------------------------------------------
Xd2    vdd vdd ib2 dac_mirror
Xa2    in2 out2 en lo hi ib2 vdd 0 preamp
Xt2    in2 detector_step ileak=0 ileak_after=10n tstep={thit} tramp=1u
Cl2    out2 0 20f

.control
save v(vdd) v(out1) v(out2)
tran 5n 140u 30u 100n

* Settled baseline at 10 nA, from the first amplifier before its hit
let base = 10
meas tran base avg v(out1) from=39u to=39.99u

* ------------------------------------------------------------------------------
* Overload recovery
* ------------------------------------------------------------------------------
let lowest = 10
let late = 10
meas tran lowest min v(out1) from=40u to=140u
meas tran late find v(out1) at=60u
let undershoot = (base - lowest) * 1000
let offset = (late - base) * 1000
echo "overload_undershoot_mv = $&undershoot"
echo "overload_offset_20us_mv = $&offset"

* The hit crosses the upper band edge and the undershoot the lower one.
let upper = base + 0.005
let lower = base - 0.005
let upper_last = 1
let lower_last = 1
let final = 10
meas tran upper_last when v(out1)=$&upper cross=last from=40u
meas tran lower_last when v(out1)=$&lower cross=last from=40u
meas tran final avg v(out1) from=139u to=140u
let settle = upper_last
if lower_last > upper_last
  let settle = lower_last
end
let settle = (settle - 40u) * 1e6

* Out still outside the band at the end of the run gives 1000 us.
if abs(final - base) > 0.005
  let settle = 1000
end
echo "overload_settle_us = $&settle"

* ------------------------------------------------------------------------------
* Leakage step
* ------------------------------------------------------------------------------
let railed = v(out2) gt (v(vdd) - 0.1)
let rail_time = -1
meas tran rail_time integ railed from=40u to=140u
let rail_us = rail_time * 1e6
echo "step_rail_us = $&rail_us"

* Out may come back from either side, so a band edge that it never crosses
* is left at the start of the step.
let step_upper_last = 40u
let step_lower_last = 40u
meas tran step_upper_last when v(out2)=$&upper cross=last from=40u
meas tran step_lower_last when v(out2)=$&lower cross=last from=40u
meas tran final avg v(out2) from=139u to=140u
let settle = step_upper_last
if step_lower_last > step_upper_last
  let settle = step_lower_last
end
let settle = (settle - 40u) * 1e6
if abs(final - base) > 0.005
  let settle = 1000
end
echo "step_settle_us = $&settle"
.endc
.end
