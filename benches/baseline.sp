* baseline.sp    Output baseline against leakage in both ranges
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd})
Ren    en_s en 1k
Cen    en 0 10f
Vhi    hi_s 0 pwl(0 0 1u {vdd})
Rhi    hi_s hi 1k
Chi    hi 0 10f
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* One amplifier for each range and leakage
* ------------------------------------------------------------------------------
Xdac1  vdd vdd ib1 dac_mirror
Xhg0   in1 out1 en lo hi ib1 vdd 0 preamp
Xdet1  in1 detector ileak=0
Cl1    out1 0 20f
Xdac2  vdd vdd ib2 dac_mirror
Xhg10  in2 out2 en lo hi ib2 vdd 0 preamp
Xdet2  in2 detector ileak=10n
Cl2    out2 0 20f
Xdac3  vdd vdd ib3 dac_mirror
Xlg0   in3 out3 en hi lo ib3 vdd 0 preamp
Xdet3  in3 detector ileak=0
Cl3    out3 0 20f
Xdac4  vdd vdd ib4 dac_mirror
Xlg10  in4 out4 en hi lo ib4 vdd 0 preamp
Xdet4  in4 detector ileak=10n
Cl4    out4 0 20f

* The supply ramps, enable rises 1 us after it, and the baselines are read
* 54 us later, after the startup (under 35 us at every corner) and some five
* time constants of the hold loop.
.control
save v(out1) v(out2) v(out3) v(out4)
tran 20n 60u 0 100n
meas tran b1 avg v(out1) from=56u to=60u
meas tran b2 avg v(out2) from=56u to=60u
meas tran b3 avg v(out3) from=56u to=60u
meas tran b4 avg v(out4) from=56u to=60u
let shift_hg = abs(b2 - b1) * 1000
let shift_lg = abs(b4 - b3) * 1000
let vout = b1 * 1000
echo "shift_hg_mv = $&shift_hg"
echo "shift_lg_mv = $&shift_lg"
echo "vout_mv = $&vout"
.endc
.end
