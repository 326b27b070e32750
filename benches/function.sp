* function.sp    Wake from gate-off and one hit in each range
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param tw=5u thit=40u qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 {tw} 0 {tw+5n} {vdd})
Ren    en_s en 1k
Cen   en 0 10f
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* High gain, 4000 e
* ------------------------------------------------------------------------------
Xdac1  vdd vdd ib1 dac_mirror
Xhg    in1 out1 en lo hi ib1 vdd 0 preamp
Xdet1  in1 detector
Iq1    in1 0 pwl(0 0 {thit} 0 {thit+0.1n} {4000*qe} {thit+1n} {4000*qe} {thit+1.1n} 0)
Cl1    out1 0 20f

* ------------------------------------------------------------------------------
* Low gain, 12000 e
* ------------------------------------------------------------------------------
Xdac2  vdd vdd ib2 dac_mirror
Xlg    in2 out2 en hi lo ib2 vdd 0 preamp
Xdet2  in2 detector
Iq2    in2 0 pwl(0 0 {thit} 0 {thit+0.1n} {12000*qe} {thit+1n} {12000*qe} {thit+1.1n} 0)
Cl2    out2 0 20f

.control
save v(out1) v(out2)
tran 5n 42u
meas tran base1 avg v(out1) from=39.7u to=39.99u
meas tran peak1 max v(out1) from=40u to=41u
meas tran base2 avg v(out2) from=39.7u to=39.99u
meas tran peak2 max v(out2) from=40u to=41u
let gain_hg = (peak1 - base1) * 1000 / 4
let gain_lg = (peak2 - base2) * 1000 / 12
echo "gain_hg_mv_per_ke = $&gain_hg"
echo "gain_lg_mv_per_ke = $&gain_lg"
.endc
.end
