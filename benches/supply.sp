* supply.sp    Supply power enabled and current gated, both ranges
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param tgate=40u

* ------------------------------------------------------------------------------
* Supplies, enable high until the gate-off at 40 us
* ------------------------------------------------------------------------------
* Each amplifier has its own supply source, and the periphery reference
* diode takes a third one, so that the pixel's current is read alone.
Vdd1   vdd1 0 pwl(0 0 1u {vdd})
Vdd2   vdd2 0 pwl(0 0 1u {vdd})
Vref   vref 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd} {tgate} {vdd} {tgate+5n} 0)
Ren    en_s en 1k
Cen   en 0 10f
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* High and low gain, 10 nA
* ------------------------------------------------------------------------------
Xdac1  vdd1 vref ib1 dac_mirror
Xhg    in1 out1 en lo hi ib1 vdd1 0 preamp
Xdet1  in1 detector ileak=10n
Cl1    out1 0 20f
Xdac2  vdd2 vref ib2 dac_mirror
Xlg    in2 out2 en hi lo ib2 vdd2 0 preamp
Xdet2  in2 detector ileak=10n
Cl2    out2 0 20f

* The step cap leaves the averaging windows without time points at their
* edges, so a dummy source places breakpoints there.
Vmark  marks 0 pwl(0 0 35u 0 39.9u 0 55u 0 60u 0)

.control
save i(vdd1) i(vdd2) v(vdd1) v(vdd2)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges set their own breakpoints.
tran 10n 60u 0 100n
let p1 = -i(vdd1) * v(vdd1)
let p2 = -i(vdd2) * v(vdd2)
let i1 = -i(vdd1)
let i2 = -i(vdd2)
meas tran pon1 avg p1 from=35u to=39.9u
meas tran pon2 avg p2 from=35u to=39.9u
meas tran ioff1 avg i1 from=55u to=60u
meas tran ioff2 avg i2 from=55u to=60u
let power_hg = pon1 * 1e6
let power_lg = pon2 * 1e6
let off_current = max(ioff1, ioff2) * 1e9
echo "power_hg_uw = $&power_hg"
echo "power_lg_uw = $&power_lg"
echo "off_current_na = $&off_current"
.endc
.end
