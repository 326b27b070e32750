* range_pins.sp    Both range pins high, 4000 e hit
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param tw=5u thit=40u qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 {tw} 0 {tw+5n} {vdd})
Ren    en_s en 1k
Cen    en 0 10f
Xhi    hi pin_driver level={vdd}

* ------------------------------------------------------------------------------
* Both pins high, which must decode to high gain
* ------------------------------------------------------------------------------
Xdac   vdd vdd ib dac_mirror
Xboth  in out en hi hi ib vdd 0 preamp
Xdet   in detector
Iq     in 0 pwl(0 0 {thit} 0 {thit+0.1n} {4000*qe} {thit+1n} {4000*qe} {thit+1.1n} 0)
Cl     out 0 20f

.control
save v(out)
tran 5n 42u
meas tran base avg v(out) from=39.7u to=39.99u
meas tran peak max v(out) from=40u to=41u
let gain_both = (peak - base) * 1000 / 4
echo "gain_both_mv_per_ke = $&gain_both"
.endc
.end
