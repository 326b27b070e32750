* wake_first.sp    First enable after a supply ramp, both ranges
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* first enable, high and low gain, 10 nA
Xd1    vdd vdd ib1 dac_mirror
Xa1    in1 out1 enf lo hi ib1 vdd 0 preamp
Xt1    in1 detector ileak=10n
Xh1    in1 hits
Cl1    out1 0 20f
Xd2    vdd vdd ib2 dac_mirror
Xa2    in2 out2 enf hi lo ib2 vdd 0 preamp
Xt2    in2 detector ileak=10n
Xh2    in2 hits
Cl2    out2 0 20f

* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out1) v(out2)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n
* A measure that fails keeps these values, which give errors far off limit.
foreach k 1 2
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
