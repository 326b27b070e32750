* wake_leak.sp    Warm wakes with the leakage changed while gated
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* high gain, leakage ramped in 1 us at 50 us, halfway through the gate-off
Xd10   vdd vdd ib10 dac_mirror
Xa10   in10 out10 enw lo hi ib10 vdd 0 preamp
Xt10   in10 detector_step ileak=10n ileak_after=0
Xh10   in10 hits
Cl10   out10 0 20f
Xd11   vdd vdd ib11 dac_mirror
Xa11   in11 out11 enw lo hi ib11 vdd 0 preamp
Xt11   in11 detector_step ileak=0 ileak_after=10n
Xh11   in11 hits
Cl11   out11 0 20f
Xd12   vdd vdd ib12 dac_mirror
Xa12   in12 out12 enw lo hi ib12 vdd 0 preamp
Xt12   in12 detector_step ileak=1n ileak_after=2n
Xh12   in12 hits
Cl12   out12 0 20f

* The step cap leaves the 90 ns measure windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out10) v(out11) v(out12)

* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n

* A measure that fails keeps these values, which give errors far off limit.
foreach k 10 11 12
  let early = -10
  let settled = 10
  let peak_early = -10
  let peak_late = 30
  meas tran early avg v(out$k) from=64.9u to=64.99u
  meas tran settled avg v(out$k) from=94.7u to=94.99u
  meas tran peak_early max v(out$k) from=65u to=66u
  meas tran peak_late max v(out$k) from=95u to=96u
  let base_err = abs(early - settled) * 1000
  let amp_err = abs((peak_early - early) / (peak_late - settled) - 1) * 100
  echo "baseline_mv_$k = $&base_err"
  echo "amplitude_pct_$k = $&amp_err"
end
.endc
.end
