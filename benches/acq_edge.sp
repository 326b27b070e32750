* acq_edge.sp    Hits and hold-node step at the end of acquisition
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param twake=60u qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply, pins and enable
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd} 40u {vdd} 40.005u 0 {twake} 0 {twake+5n} {vdd})
Ren    en_s en 1k
Cen    en 0 10f

* one hit after the wake
.subckt hit in tq=1u q=4000
Iq     in 0 pwl(0 0 {twake+tq} 0 {twake+tq+0.1n} {q*qe} {twake+tq+1n} {q*qe} {twake+tq+1.1n} 0)
.ends hit

* ------------------------------------------------------------------------------
* High gain, 10 nA
* ------------------------------------------------------------------------------
* The window ends near 2.5 us after the wake at tt, so the hits fall well
* before it, just before it, just after it and, for 10 ke, just before it.
Xd1    vdd vdd ib1 dac_mirror
Xa1    in1 out1 en lo hi ib1 vdd 0 preamp
Xt1    in1 detector ileak=10n
Cl1    out1 0 20f
Xd2    vdd vdd ib2 dac_mirror
Xa2    in2 out2 en lo hi ib2 vdd 0 preamp
Xt2    in2 detector ileak=10n
Xh2    in2 hit tq=1.5u
Cl2    out2 0 20f
Xd3    vdd vdd ib3 dac_mirror
Xa3    in3 out3 en lo hi ib3 vdd 0 preamp
Xt3    in3 detector ileak=10n
Xh3    in3 hit tq=2.3u
Cl3    out3 0 20f
Xd4    vdd vdd ib4 dac_mirror
Xa4    in4 out4 en lo hi ib4 vdd 0 preamp
Xt4    in4 detector ileak=10n
Xh4    in4 hit tq=2.7u
Cl4    out4 0 20f
Xd5    vdd vdd ib5 dac_mirror
Xa5    in5 out5 en lo hi ib5 vdd 0 preamp
Xt5    in5 detector ileak=10n
Xh5    in5 hit tq=2.3u q=10000
Cl5    out5 0 20f

* The step cap leaves the 90 ns measure windows empty, so a dummy source
* places breakpoints at their edges.
Vmark  marks 0 pwl(0 0 64.9u 0 64.99u 0 94.7u 0 94.99u 0)

.control
save v(out1) v(out2) v(out3) v(out4) v(out5) v(xa1.acq) v(xa1.xloop.xkrum.hc)
* The step cap of 100 ns lifts the default of one print step and cuts the run
* time. The enable edges and hits set their own breakpoints.
tran 5n 100u 0 100n

* end of the window and the hold-node step across it
let acq_fall = 0
meas tran acq_fall when v(xa1.acq)=0.5 fall=1 from=60.1u
let acq_end = (acq_fall - 60u) * 1e6
let before = acq_fall - 20n
let after = acq_fall + 100n
let hc_before = -10
let hc_after = 10
meas tran hc_before find v(xa1.xloop.xkrum.hc) at=$&before
meas tran hc_after find v(xa1.xloop.xkrum.hc) at=$&after
let step = abs(hc_after - hc_before) * 1000
echo "acq_end_us = $&acq_end"
echo "hold_step_mv = $&step"

* baseline 5 us after the wake against its settled value
foreach k 1 2 3 4 5
  let early = -10
  let settled = 10
  meas tran early avg v(out$k) from=64.9u to=64.99u
  meas tran settled avg v(out$k) from=94.7u to=94.99u
  let base_err = abs(early - settled) * 1000
  echo "baseline_mv_$k = $&base_err"
end
.endc
.end
