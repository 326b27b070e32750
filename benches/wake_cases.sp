* wake_cases.sp    First enable, range change while gated, drifted hold node
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Supply and common pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* First enable after the supply ramp, at 20 us
* ------------------------------------------------------------------------------
Ven1   en1_s 0 pwl(0 0 20u 0 20.005u {vdd})
Ren1   en1_s en1 1k
Cen1   en1 0 10f
Xdac1  vdd vdd ib1 dac_mirror
Xamp1  in1 out1 en1 lo hi ib1 vdd 0 preamp
Xdet1  in1 detector ileak=10n
Cl1    out1 0 20f

* ------------------------------------------------------------------------------
* High gain until a gate-off at 40 us, low gain selected while gated, wake at 60 us
* ------------------------------------------------------------------------------
Ven2   en2_s 0 pwl(0 0 1u {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd})
Ren2   en2_s en2 1k
Cen2   en2 0 10f
Vlg2   lg2_s 0 pwl(0 0 50u 0 50.005u {vdd})
Rlg2   lg2_s lg2 1k
Clg2  lg2 0 10f
Vlgn2  lgn2_s 0 pwl(0 0 1u {vdd} 50u {vdd} 50.005u 0)
Rlgn2  lgn2_s lgn2 1k
Clgn2  lgn2 0 10f
Xdac2  vdd vdd ib2 dac_mirror
Xamp2  in2 out2 en2 lg2 lgn2 ib2 vdd 0 preamp
Xdet2  in2 detector ileak=10n
Cl2    out2 0 20f

* ------------------------------------------------------------------------------
* Hold node lifted by 0.16 V while gated, as 16 pA of junction leakage would in 5 ms
* ------------------------------------------------------------------------------
Ven3   en3_s 0 pwl(0 0 1u {vdd} 40u {vdd} 40.005u 0 90u 0 90.005u {vdd})
Ren3   en3_s en3 1k
Cen3   en3 0 10f
Xdac3  vdd vdd ib3 dac_mirror
Xamp3  in3 out3 en3 lo hi ib3 vdd 0 preamp
Xdet3  in3 detector ileak=10n
Cl3    out3 0 20f
Ilift  0 xamp3.xloop.xkrum.hnode pwl(0 0 45u 0 45.01u 2n 85u 2n 85.01u 0)

.control
save v(out1) v(out2) v(out3) v(xamp3.xloop.xkrum.hnode)
tran 10n 130u
meas tran first_early avg v(out1) from=24.9u to=24.99u
meas tran first_settled avg v(out1) from=59u to=60u
meas tran range_early avg v(out2) from=64.9u to=64.99u
meas tran range_settled avg v(out2) from=99u to=100u
meas tran lift_early avg v(out3) from=94.9u to=94.99u
meas tran lift_settled avg v(out3) from=129u to=130u
let first = abs(first_early - first_settled) * 1000
let range = abs(range_early - range_settled) * 1000
let lift = abs(lift_early - lift_settled) * 1000
echo "first_enable_error_mv = $&first"
echo "range_change_error_mv = $&range"
echo "lifted_hold_error_mv = $&lift"
.endc
.end
