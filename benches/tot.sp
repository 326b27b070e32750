* tot.sp    Time over a 1000 e threshold, both ranges, 0 to 10 nA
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
Cen    en 0 100f

* 1000 e at 40 us sets the threshold, full scale at 50 us
.subckt tot_hits in qfull=10000
Iq     in 0 pwl(0 0
+ 40u 0 40.0001u {1000*qe}  40.001u {1000*qe}  40.0011u 0
+ 50u 0 50.0001u {qfull*qe} 50.001u {qfull*qe} 50.0011u 0)
.ends tot_hits

* ------------------------------------------------------------------------------
* 10 ke in high gain at 0, 1 and 10 nA
* ------------------------------------------------------------------------------
Xd_hg0   vdd vdd ib_hg0 dac_mirror
Xa_hg0   in_hg0 out_hg0 en lo hi ib_hg0 vdd 0 preamp
Xt_hg0   in_hg0 detector ileak=0
Xq_hg0   in_hg0 tot_hits qfull=10000
Cl_hg0   out_hg0 0 20f
Xd_hg1   vdd vdd ib_hg1 dac_mirror
Xa_hg1   in_hg1 out_hg1 en lo hi ib_hg1 vdd 0 preamp
Xt_hg1   in_hg1 detector ileak=1n
Xq_hg1   in_hg1 tot_hits qfull=10000
Cl_hg1   out_hg1 0 20f
Xd_hg10  vdd vdd ib_hg10 dac_mirror
Xa_hg10  in_hg10 out_hg10 en lo hi ib_hg10 vdd 0 preamp
Xt_hg10  in_hg10 detector ileak=10n
Xq_hg10  in_hg10 tot_hits qfull=10000
Cl_hg10  out_hg10 0 20f

* ------------------------------------------------------------------------------
* 30 ke in low gain at 0, 1 and 10 nA
* ------------------------------------------------------------------------------
Xd_lg0   vdd vdd ib_lg0 dac_mirror
Xa_lg0   in_lg0 out_lg0 en hi lo ib_lg0 vdd 0 preamp
Xt_lg0   in_lg0 detector ileak=0
Xq_lg0   in_lg0 tot_hits qfull=30000
Cl_lg0   out_lg0 0 20f
Xd_lg1   vdd vdd ib_lg1 dac_mirror
Xa_lg1   in_lg1 out_lg1 en hi lo ib_lg1 vdd 0 preamp
Xt_lg1   in_lg1 detector ileak=1n
Xq_lg1   in_lg1 tot_hits qfull=30000
Cl_lg1   out_lg1 0 20f
Xd_lg10  vdd vdd ib_lg10 dac_mirror
Xa_lg10  in_lg10 out_lg10 en hi lo ib_lg10 vdd 0 preamp
Xt_lg10  in_lg10 detector ileak=10n
Xq_lg10  in_lg10 tot_hits qfull=30000
Cl_lg10  out_lg10 0 20f

.control
save v(out_hg0) v(out_hg1) v(out_hg10) v(out_lg0) v(out_lg1) v(out_lg10)
tran 5n 53u 30u 100n

* A measure that fails keeps these values, which give a negative time.
foreach k hg0 hg1 hg10 lg0 lg1 lg10
  let ref_base = 10
  let ref_peak = -10
  let base = 10
  meas tran ref_base avg v(out_$k) from=39.5u to=39.99u
  meas tran ref_peak max v(out_$k) from=40u to=41u
  meas tran base avg v(out_$k) from=49.5u to=49.99u
  let level = ref_peak - ref_base
  let threshold = base + level
  let over = 0
  let under = -1
  meas tran over when v(out_$k)=$&threshold rise=1 from=50u
  meas tran under when v(out_$k)=$&threshold fall=1 from=50u
  let tot = (under - over) * 1e9
  let level_mv = level * 1000
  echo "threshold_mv_$k = $&level_mv"
  echo "tot_ns_$k = $&tot"
end
.endc
.end
