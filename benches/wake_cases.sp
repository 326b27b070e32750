* wake_cases.sp    Wake from every held state, baseline and 4000 e at 5 us
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param twake=60u qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply, pins and enables
* ------------------------------------------------------------------------------
* Warm amplifiers run from 2 us, gate off at 40 us and wake at 60 us. First
* enable amplifiers see their first enable at 60 us, 59 us after the ramp.
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0
Venw   enw_s 0 pwl(0 0 2u 0 2.005u {vdd} 40u {vdd} 40.005u 0 {twake} 0 {twake+5n} {vdd})
Renw   enw_s enw 1k
Cenw   enw 0 10f
Venf   enf_s 0 pwl(0 0 {twake} 0 {twake+5n} {vdd})
Renf   enf_s enf 1k
Cenf   enf 0 10f

* range pins switched while gated, at 50 us
Vup    up_s 0 pwl(0 0 50u 0 50.005u {vdd})
Rup    up_s up 1k
Cup    up 0 10f
Vdn    dn_s 0 pwl(0 0 1u {vdd} 50u {vdd} 50.005u 0)
Rdn    dn_s dn 1k
Cdn    dn 0 10f

* 4000 e at 5 us after the wake and at 35 us, when settled
.subckt hits in
Iq     in 0 pwl(0 0
+ {twake+5u}  0 {twake+5u+0.1n}  {4000*qe} {twake+5u+1n}  {4000*qe} {twake+5u+1.1n}  0
+ {twake+35u} 0 {twake+35u+0.1n} {4000*qe} {twake+35u+1n} {4000*qe} {twake+35u+1.1n} 0)
.ends hits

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

.control
save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9)
tran 5n 100u
* A measure that fails keeps these values, which give errors far off limit.
foreach k 1 2 3 4 5 6 7 8 9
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
