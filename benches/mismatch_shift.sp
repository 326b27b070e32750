* mismatch_shift.sp    Baseline shift for leakage stepped from 0 to 10 nA
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd})
Ren    en_s en 1k
Cen    en 0 100f
Vhi    hi_s 0 pwl(0 0 1u {vdd})
Rhi    hi_s hi 1k
Chi    hi 0 100f
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* One amplifier for each range, leakage stepped at 40 us
* ------------------------------------------------------------------------------
* The shift is taken on one amplifier, because two amplifiers differ by their
* own mismatch.
Xdac1  vdd vdd ib1 dac_mirror
Xhg    in1 out1 en lo hi ib1 vdd 0 preamp
Xdet1  in1 detector ileak=0
Il1    in1 0 pwl(0 0 40u 0 40.1u 10n)
Cl1    out1 0 20f

Xdac2  vdd vdd ib2 dac_mirror
Xlg    in2 out2 en hi lo ib2 vdd 0 preamp
Xdet2  in2 detector ileak=0
Il2    in2 0 pwl(0 0 40u 0 40.1u 10n)
Cl2    out2 0 20f

* Each baseline is read over the last 4 us before the step and before the
* end, after some ten time constants of the hold loop.
.control
save v(out1) v(out2)
tran 20n 80u 0 200n
meas tran b1 avg v(out1) from=36u to=40u
meas tran b2 avg v(out1) from=76u to=80u
meas tran b3 avg v(out2) from=36u to=40u
meas tran b4 avg v(out2) from=76u to=80u
let shift_hg = abs(b2 - b1) * 1000
let shift_lg = abs(b4 - b3) * 1000
echo "shift_hg_mv = $&shift_hg"
echo "shift_lg_mv = $&shift_lg"
.endc
.end
