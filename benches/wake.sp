* wake.sp    Start-up from a supply ramp, gate-off and wake at 10 nA
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param tgate=60u twake=110u qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply ramp with enable high, gate-off from 60 to 110 us
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 1u {vdd} {tgate} {vdd} {tgate+5n} 0 {twake} 0 {twake+5n} {vdd})
Ren    en_s en 1k
Cen   en 0 10f
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* High gain, 10 nA, 4000 e at 5 and 35 us after wake
* ------------------------------------------------------------------------------
Xdac   vdd vdd ib dac_mirror
Xamp   in out en lo hi ib vdd 0 preamp
Xdet   in detector ileak=10n
Iq     in 0 pwl(0 0
+ {twake+5u}  0 {twake+5u+0.1n}  {4000*qe} {twake+5u+1n}  {4000*qe} {twake+5u+1.1n}  0
+ {twake+35u} 0 {twake+35u+0.1n} {4000*qe} {twake+35u+1n} {4000*qe} {twake+35u+1.1n} 0)
Cl     out 0 20f

* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 114.9u 0 114.99u 0 144.7u 0 144.99u 0)

.control
save v(out)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 150u 0 100n
meas tran early avg v(out) from=114.9u to=114.99u
meas tran settled avg v(out) from=144.7u to=144.99u
meas tran peak_early max v(out) from=115u to=116u
meas tran peak_late max v(out) from=145u to=146u
let baseline_error = abs(early - settled) * 1000
let amplitude_error = abs((peak_early - early) / (peak_late - settled) - 1) * 100
echo "baseline_error_mv = $&baseline_error"
echo "amplitude_error_pct = $&amplitude_error"
wrdata wake.txt v(out)
.endc
.end
