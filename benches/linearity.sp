* linearity.sp    Peak amplitude against charge in both ranges
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param qe=1.602e-19/1n

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Ven    en_s 0 pwl(0 0 2u 0 2.005u {vdd})
Ren    en_s en 1k
Cen   en 0 10f
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0

* ------------------------------------------------------------------------------
* High gain, 1 to 10 ke, 5 us apart
* ------------------------------------------------------------------------------
Xdac1  vdd vdd ib1 dac_mirror
Xhg    in1 out1 en lo hi ib1 vdd 0 preamp
Xdet1  in1 detector
Iq1    in1 0 pwl(0 0
+ 35u 0 35.0001u {1000*qe}  35.001u {1000*qe}  35.0011u 0
+ 40u 0 40.0001u {2000*qe}  40.001u {2000*qe}  40.0011u 0
+ 45u 0 45.0001u {4000*qe}  45.001u {4000*qe}  45.0011u 0
+ 50u 0 50.0001u {6000*qe}  50.001u {6000*qe}  50.0011u 0
+ 55u 0 55.0001u {8000*qe}  55.001u {8000*qe}  55.0011u 0
+ 60u 0 60.0001u {10000*qe} 60.001u {10000*qe} 60.0011u 0)
Cl1    out1 0 20f

* ------------------------------------------------------------------------------
* Low gain, 3 to 30 ke, 5 us apart
* ------------------------------------------------------------------------------
Xdac2  vdd vdd ib2 dac_mirror
Xlg    in2 out2 en hi lo ib2 vdd 0 preamp
Xdet2  in2 detector
Iq2    in2 0 pwl(0 0
+ 35u 0 35.0001u {3000*qe}  35.001u {3000*qe}  35.0011u 0
+ 40u 0 40.0001u {6000*qe}  40.001u {6000*qe}  40.0011u 0
+ 45u 0 45.0001u {12000*qe} 45.001u {12000*qe} 45.0011u 0
+ 50u 0 50.0001u {18000*qe} 50.001u {18000*qe} 50.0011u 0
+ 55u 0 55.0001u {24000*qe} 55.001u {24000*qe} 55.0011u 0
+ 60u 0 60.0001u {30000*qe} 60.001u {30000*qe} 60.0011u 0)
Cl2    out2 0 20f

.control
save v(out1) v(out2)
tran 2n 64u 30u
wrdata linearity_hg.txt v(out1)
wrdata linearity_lg.txt v(out2)
.endc
.end
