* mismatch_wake.sp    Baseline 5 us after a first enable and a warm wake
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* The warm amplifier (enw) is gated from 40 us to the wake at 60 us, and the
* other (enf) sees its first enable at 60 us.

* ------------------------------------------------------------------------------
* High gain, 10 nA
* ------------------------------------------------------------------------------
Xd1    vdd vdd ib1 dac_mirror
Xa1    in1 out1 enf lo hi ib1 vdd 0 preamp
Xt1    in1 detector ileak=10n
Cl1    out1 0 20f

Xd2    vdd vdd ib2 dac_mirror
Xa2    in2 out2 enw lo hi ib2 vdd 0 preamp
Xt2    in2 detector ileak=10n
Cl2    out2 0 20f

* The settled value is read 30 us after the wake, some five time constants
* of the hold loop.
* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 89.7u 0 89.99u 0)

.control
save v(out1) v(out2)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges set their own breakpoints.
tran 5n 90u 0 100n
foreach k 1 2
  let early = -10
  let settled = 10
  meas tran early avg v(out$k) from=64.9u to=64.99u
  meas tran settled avg v(out$k) from=89.7u to=89.99u
  let base_err = abs(early - settled) * 1000
  echo "baseline_mv_$k = $&base_err"
end
.endc
.end
