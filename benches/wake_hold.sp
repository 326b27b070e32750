* wake_hold.sp    Hold node lifted or pulled to vdd while gated
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_pins.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* hold node lifted by 0.16 V while gated, as 16 pA of junction leakage would
* in 5 ms, and hold node pulled to vdd
Xd5    vdd vdd ib5 dac_mirror
Xa5    in5 out5 enw lo hi ib5 vdd 0 preamp
Xt5    in5 detector ileak=10n
Xh5    in5 hits
Cl5    out5 0 20f
Ilift  0 xa5.xloop.xkrum.hc pwl(0 0 45u 0 45.01u 8n 55u 8n 55.01u 0)
Xd6    vdd vdd ib6 dac_mirror
Xa6    in6 out6 enw lo hi ib6 vdd 0 preamp
Xt6    in6 detector ileak=10n
Xh6    in6 hits
Cl6    out6 0 20f
Vpull  pull_s 0 pwl(0 {vdd} 45u {vdd} 45.01u 0 55u 0 55.01u {vdd})
XMpull xa6.xloop.xkrum.hc pull_s vdd vdd sg13_lv_pmos w=1u l=0.13u

* The step cap leaves the averaging windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out5) v(out6)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n
* A measure that fails keeps these values, which give errors far off limit.
foreach k 5 6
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
