* full_scale.sp    Full-scale hit followed by 1 ke hits, both ranges
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply, pins and enable
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd})
Ren    en_s en 1k
Cen    en 0 10f

* 1 ke at 45 us for reference, full scale at 60 us, 1 ke at 61, 62 and 65 us
.subckt train in qfull=10000
Iq     in 0 pwl(0 0
+ 45u 0 45.0001u {1000*qe}  45.001u {1000*qe}  45.0011u 0
+ 60u 0 60.0001u {qfull*qe} 60.001u {qfull*qe} 60.0011u 0
+ 61u 0 61.0001u {1000*qe}  61.001u {1000*qe}  61.0011u 0
+ 62u 0 62.0001u {1000*qe}  62.001u {1000*qe}  62.0011u 0
+ 65u 0 65.0001u {1000*qe}  65.001u {1000*qe}  65.0011u 0)
.ends train

* ------------------------------------------------------------------------------
* 10 ke in high gain and 30 ke in low gain, 10 nA
* ------------------------------------------------------------------------------
Xd1    vdd vdd ib1 dac_mirror
Xa1    in1 out1 en lo hi ib1 vdd 0 preamp
Xt1    in1 detector ileak=10n
Xq1    in1 train qfull=10000
Cl1    out1 0 20f
Xd2    vdd vdd ib2 dac_mirror
Xa2    in2 out2 en hi lo ib2 vdd 0 preamp
Xt2    in2 detector ileak=10n
Xq2    in2 train qfull=30000
Cl2    out2 0 20f

* The step cap leaves the measure windows and points without time points of
* their own, so a dummy source places breakpoints at them.
Vmark  marks 0 pwl(0 0 44.9u 0 44.99u 0 59.5u 0 59.99u 0 60.9u 0 60.99u 0 61.9u 0 61.99u 0 64.9u 0 64.99u 0)

.control
save v(out1) v(out2)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 72u 30u 100n
foreach k 1 2
  let before = -10
  let after = 10
  meas tran before avg v(out$k) from=59.5u to=59.99u
  meas tran after avg v(out$k) from=64.9u to=64.99u
  let shift = abs(after - before) * 1000
  echo "baseline_shift_mv_$k = $&shift"
  let ref_base = -10
  let ref_peak = 10
  meas tran ref_base avg v(out$k) from=44.9u to=44.99u
  meas tran ref_peak max v(out$k) from=45u to=45.5u
  let ref = ref_peak - ref_base
  let base = -10
  let peak = 10
  meas tran base avg v(out$k) from=60.9u to=60.99u
  meas tran peak max v(out$k) from=61u to=61.5u
  let error = abs((peak - base) / ref - 1) * 100
  echo "hit_61us_error_pct_$k = $&error"
  let base = -10
  let peak = 10
  meas tran base avg v(out$k) from=61.9u to=61.99u
  meas tran peak max v(out$k) from=62u to=62.5u
  let error = abs((peak - base) / ref - 1) * 100
  echo "hit_62us_error_pct_$k = $&error"
  let base = -10
  let peak = 10
  meas tran base avg v(out$k) from=64.9u to=64.99u
  meas tran peak max v(out$k) from=65u to=65.5u
  let error = abs((peak - base) / ref - 1) * 100
  echo "hit_65us_error_pct_$k = $&error"
end
.endc
.end
