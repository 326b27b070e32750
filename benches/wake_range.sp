* wake_range.sp    Range changed while gated, both directions
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* range change while gated, high to low gain at 10 nA, low to high gain at 0 nA
Xd3    vdd vdd ib3 dac_mirror
Xa3    in3 out3 enw up dn ib3 vdd 0 preamp
Xt3    in3 detector ileak=10n
Xh3    in3 hits
Cl3    out3 0 20f
Xd4    vdd vdd ib4 dac_mirror
Xa4    in4 out4 enw dn up ib4 vdd 0 preamp
Xt4    in4 detector ileak=0
Xh4    in4 hits
Cl4    out4 0 20f

* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out3) v(out4)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n
* A measure that fails keeps these values, which give errors far off limit.
foreach k 3 4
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
