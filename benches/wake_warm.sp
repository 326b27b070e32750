* wake_warm.sp    Warm wakes at 0, 1 and 10 nA, high gain
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* warm wakes at 0, 1 and 10 nA, high gain
Xd7    vdd vdd ib7 dac_mirror
Xa7    in7 out7 enw lo hi ib7 vdd 0 preamp
Xt7    in7 detector ileak=0
Xh7    in7 hits
Cl7    out7 0 20f
Xd8    vdd vdd ib8 dac_mirror
Xa8    in8 out8 enw lo hi ib8 vdd 0 preamp
Xt8    in8 detector ileak=1n
Xh8    in8 hits
Cl8    out8 0 20f
Xd9    vdd vdd ib9 dac_mirror
Xa9    in9 out9 enw lo hi ib9 vdd 0 preamp
Xt9    in9 detector ileak=10n
Xh9    in9 hits
Cl9    out9 0 20f

* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out7) v(out8) v(out9)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n
* A measure that fails keeps these values, which give errors far off limit.
foreach k 7 8 9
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
