v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {bias_gate.sch    Gated bias lines and wake sequencer} 0 -80 0 0 0.6 0.6 {}
T {Enable and controls} 300 0 0 0 0.35 0.35 {}
T {pre-charge timer, 50 nA into 48 fF up to the inverter threshold} 300 220 0 0 0.35 0.35 {}
T {hold = NAND(on, done), so it cannot glitch low when en rises} 300 730 0 0 0.35 0.35 {}
T {prech = NOR(off, done)} 300 1010 0 0 0.35 0.35 {}
T {Reference, 1 uA, and its mirrors} 300 1310 0 0 0.35 0.35 {}
T {en opens the reference, so no current
flows from the bias DAC while gated; a
transmission gate, because an NMOS alone
starves the reference at slow_cold} 480 1390 0 0 0.25 0.25 {}
T {stacked diodes, so that every leg runs at the reference's own Vds, all in} 300 1540 0 0 0.35 0.35 {}
T {1 um fingers because the current per width of lv devices moves with finger width} 300 1560 0 0 0.35 0.35 {}
T {0.5 uA legs, cascoded because the lv NMOS gains 1 % per 10 mV of Vds here} 300 1770 0 0 0.35 0.35 {}
T {50 nA leg, cut while gated so that vbk6 holds} 300 1990 0 0 0.35 0.35 {}
T {PMOS distribution, 50 nA per um of width} 300 2220 0 0 0.35 0.35 {}
T {vbp and vcp, replicas of M5 and M3 at 1/12} 300 2440 0 0 0.35 0.35 {}
T {0.17 V across M5 from 0.5 uA in 340 kohm} 300 2660 0 0 0.35 0.35 {}
T {decoupling, so the cascode gates stay
quiet at the core's rise time} 770 2920 0 0 0.25 0.25 {}
T {filter, held on its capacitor while gated; M3 and M2 cut the core then, so} 300 3080 0 0 0.35 0.35 {}
T {vbp needs no off rail and starts at its held value at wake} 300 3100 0 0 0.35 0.35 {}
T {vcn, M2 replica at 1/12 over 0.13 V} 300 3520 0 0 0.35 0.35 {}
T {vbk, ten tail units at 50 nA with their drain at Vx} 300 3940 0 0 0.35 0.35 {}
T {twenty pair units at the pair's current density hold the replica drain at Vx} 300 3960 0 0 0.35 0.35 {}
T {the line is held while gated behind two switches in series, so that the} 300 4180 0 0 0.35 0.35 {}
T {generator's restart and the off-leakage of one switch do not reach it} 300 4200 0 0 0.35 0.35 {}
T {vbk6, twenty M6 units at 50 nA, line held while gated} 300 4420 0 0 0.35 0.35 {}
T {vref, ten pair units at 25 nA over a
self-cascode Vx} 490 4910 0 0 0.25 0.25 {}
T {twelve units in series set vref itself (0.34 V at tt), 3 um long for} 300 5060 0 0 0.35 0.35 {}
T {about 1.2 mV of vref sigma and the vref window of the long pair} 300 5080 0 0 0.35 0.35 {}
T {sampled at the end of pre-charge and held on 0.15 pF while gated} 300 5680 0 0 0.35 0.35 {}
T {acquisition timer, 25 nA into 110 fF up to the inverter threshold} 300 5980 0 0 0.35 0.35 {}
T {two stacked 1 um fingers, so the leg copies the mirror at half its current} 300 6000 0 0 0.35 0.35 {}
T {acq_n = NAND(hold_n, end_n, prech_n), so acq rises only after prech has fallen and} 300 6490 0 0 0.35 0.35 {}
T {falls with hold_n at gate-off, before either timer resets} 300 6510 0 0 0.35 0.35 {}
T {vref pre-charge, eight more replica chains at eight times the current, so} 300 7000 0 0 0.35 0.35 {}
T {vb settles at vref itself and leaves vrr without a step when pre-charge ends} 300 7020 0 0 0.35 0.35 {}
T {vcp leg cut while gated, because the long lv NMOS still conducts} 300 7950 0 0 0.35 0.35 {}
T {nanoamperes at zero gate voltage at fast_hot, with vcp pulled to vdd by Mcpu} 300 7970 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=vcp}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=vcn}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=vbk}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=vbk6}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=vref}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=off}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=on}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=hold}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=hold_n}
C {devices/opin.sym} 0 560 0 0 {name=p15 lab=prech}
C {devices/opin.sym} 0 600 0 0 {name=p16 lab=prech_n}
C {devices/opin.sym} 0 640 0 0 {name=p17 lab=acq}
C {devices/opin.sym} 0 680 0 0 {name=p18 lab=acq_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 90 0 0 {name=Moffp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 120 3 0 {name=l1 lab=off}
C {devices/lab_pin.sym} 340 90 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 380 60 1 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 380 90 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 90 0 0 {name=Moffn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 60 1 0 {name=l5 lab=off}
C {devices/lab_pin.sym} 540 90 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 580 120 3 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 90 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 90 0 0 {name=Monp w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 790 120 3 0 {name=l9 lab=on}
C {devices/lab_pin.sym} 750 90 0 0 {name=l10 lab=off}
C {devices/lab_pin.sym} 790 60 1 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 790 90 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 90 0 0 {name=Monn w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 60 1 0 {name=l13 lab=on}
C {devices/lab_pin.sym} 960 90 0 0 {name=l14 lab=off}
C {devices/lab_pin.sym} 1000 120 3 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 330 0 0 {name=Mtsrc w=1u l=2u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 360 3 0 {name=l17 lab=tramp}
C {devices/lab_pin.sym} 340 330 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 380 300 1 0 {name=l19 lab=qs}
C {devices/lab_pin.sym} 380 330 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 330 0 0 {name=Ct w=5.6u l=5.6u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 300 1 0 {name=l21 lab=tramp}
C {devices/lab_pin.sym} 900 360 3 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 330 0 0 {name=Mtrst w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 300 1 0 {name=l23 lab=tramp}
C {devices/lab_pin.sym} 1070 330 0 0 {name=l24 lab=off}
C {devices/lab_pin.sym} 1110 360 3 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1110 330 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 330 0 0 {name=Mdnp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 360 3 0 {name=l27 lab=done_n}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l28 lab=tramp}
C {devices/lab_pin.sym} 1340 300 1 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 590 0 0 {name=Mdnn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 410 560 1 0 {name=l31 lab=done_n}
C {devices/lab_pin.sym} 370 590 0 0 {name=l32 lab=tramp}
C {devices/lab_pin.sym} 410 620 3 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 410 590 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 590 0 0 {name=Mdp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 650 620 3 0 {name=l35 lab=done}
C {devices/lab_pin.sym} 610 590 0 0 {name=l36 lab=done_n}
C {devices/lab_pin.sym} 650 560 1 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 650 590 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 590 0 0 {name=Mdn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 890 560 1 0 {name=l39 lab=done}
C {devices/lab_pin.sym} 850 590 0 0 {name=l40 lab=done_n}
C {devices/lab_pin.sym} 890 620 3 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 890 590 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 850 0 0 {name=Mh1p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 880 3 0 {name=l43 lab=hold}
C {devices/lab_pin.sym} 340 850 0 0 {name=l44 lab=on}
C {devices/lab_pin.sym} 380 820 1 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 850 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 850 0 0 {name=Mh2p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 880 3 0 {name=l47 lab=hold}
C {devices/lab_pin.sym} 560 850 0 0 {name=l48 lab=done}
C {devices/lab_pin.sym} 600 820 1 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 600 850 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 850 0 0 {name=Mh1n w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 820 1 0 {name=l51 lab=hold}
C {devices/lab_pin.sym} 760 850 0 0 {name=l52 lab=on}
C {devices/lab_pin.sym} 800 880 3 0 {name=l53 lab=h1}
C {devices/lab_pin.sym} 800 850 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=Mh2n w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 1 0 {name=l55 lab=h1}
C {devices/lab_pin.sym} 980 850 0 0 {name=l56 lab=done}
C {devices/lab_pin.sym} 1020 880 3 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 850 0 0 {name=Mhnp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 880 3 0 {name=l59 lab=hold_n}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l60 lab=hold}
C {devices/lab_pin.sym} 1240 820 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1240 850 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 850 0 0 {name=Mhnn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 820 1 0 {name=l63 lab=hold_n}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l64 lab=hold}
C {devices/lab_pin.sym} 1460 880 3 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 1140 0 0 {name=Mp1p w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 1170 3 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 350 1140 0 0 {name=l68 lab=off}
C {devices/lab_pin.sym} 390 1110 1 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 390 1140 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 1140 0 0 {name=Mp2p w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 1170 3 0 {name=l71 lab=prech}
C {devices/lab_pin.sym} 570 1140 0 0 {name=l72 lab=done}
C {devices/lab_pin.sym} 610 1110 1 0 {name=l73 lab=p1}
C {devices/lab_pin.sym} 610 1140 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=Mp1n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1110 1 0 {name=l75 lab=prech}
C {devices/lab_pin.sym} 780 1140 0 0 {name=l76 lab=off}
C {devices/lab_pin.sym} 820 1170 3 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 1140 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1140 0 0 {name=Mp2n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1110 1 0 {name=l79 lab=prech}
C {devices/lab_pin.sym} 1000 1140 0 0 {name=l80 lab=done}
C {devices/lab_pin.sym} 1040 1170 3 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1040 1140 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1140 0 0 {name=Mpnp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1170 3 0 {name=l83 lab=prech_n}
C {devices/lab_pin.sym} 1230 1140 0 0 {name=l84 lab=prech}
C {devices/lab_pin.sym} 1270 1110 1 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1270 1140 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1140 0 0 {name=Mpnn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1110 1 0 {name=l87 lab=prech_n}
C {devices/lab_pin.sym} 1460 1140 0 0 {name=l88 lab=prech}
C {devices/lab_pin.sym} 1500 1170 3 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1500 1140 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1420 0 0 {name=Mrsw w=2u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1390 1 0 {name=l91 lab=ibias}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l92 lab=on}
C {devices/lab_pin.sym} 380 1450 3 0 {name=l93 lab=rsm}
C {devices/lab_pin.sym} 380 1420 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1420 0 0 {name=Mrsp w=8u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1390 1 0 {name=l305 lab=ibias}
C {devices/lab_pin.sym} 980 1420 0 0 {name=l306 lab=off}
C {devices/lab_pin.sym} 1020 1450 3 0 {name=l307 lab=rsm}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1640 0 0 {name=Mrc w=20u l=4u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1610 1 0 {name=l95 lab=rt}
C {devices/lab_pin.sym} 340 1640 0 0 {name=l96 lab=rt}
C {devices/lab_pin.sym} 380 1670 3 0 {name=l97 lab=rd}
C {devices/lab_pin.sym} 380 1640 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1640 0 0 {name=Mref w=20u l=2u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1610 1 0 {name=l99 lab=rd}
C {devices/lab_pin.sym} 540 1640 0 0 {name=l100 lab=rd}
C {devices/lab_pin.sym} 580 1670 3 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 580 1640 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1860 0 0 {name=Mlp w=10u l=2u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1830 1 0 {name=l103 lab=lp}
C {devices/lab_pin.sym} 340 1860 0 0 {name=l104 lab=rd}
C {devices/lab_pin.sym} 380 1890 3 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 380 1860 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1860 0 0 {name=Mlpc w=10u l=4u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1830 1 0 {name=l107 lab=bpg}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l108 lab=rt}
C {devices/lab_pin.sym} 580 1890 3 0 {name=l109 lab=lp}
C {devices/lab_pin.sym} 580 1860 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1860 0 0 {name=Mlc w=10u l=2u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1830 1 0 {name=l111 lab=lc}
C {devices/lab_pin.sym} 740 1860 0 0 {name=l112 lab=rd}
C {devices/lab_pin.sym} 780 1890 3 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 780 1860 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1860 0 0 {name=Mlcc w=10u l=4u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1830 1 0 {name=l115 lab=lcs}
C {devices/lab_pin.sym} 940 1860 0 0 {name=l116 lab=rt}
C {devices/lab_pin.sym} 980 1890 3 0 {name=l117 lab=lc}
C {devices/lab_pin.sym} 980 1860 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1860 0 0 {name=Mlq w=10u l=2u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1830 1 0 {name=l119 lab=lq}
C {devices/lab_pin.sym} 1140 1860 0 0 {name=l120 lab=rd}
C {devices/lab_pin.sym} 1180 1890 3 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1180 1860 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1860 0 0 {name=Mlqc w=10u l=4u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1830 1 0 {name=l123 lab=pg}
C {devices/lab_pin.sym} 1340 1860 0 0 {name=l124 lab=rt}
C {devices/lab_pin.sym} 1380 1890 3 0 {name=l125 lab=lq}
C {devices/lab_pin.sym} 1380 1860 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2090 0 0 {name=Ml6 w=0.7u l=2u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2060 1 0 {name=l127 lab=l6}
C {devices/lab_pin.sym} 340 2090 0 0 {name=l128 lab=rd}
C {devices/lab_pin.sym} 380 2120 3 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 380 2090 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2090 0 0 {name=Ml6c w=0.7u l=4u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2060 1 0 {name=l131 lab=l6c}
C {devices/lab_pin.sym} 540 2090 0 0 {name=l132 lab=rt}
C {devices/lab_pin.sym} 580 2120 3 0 {name=l133 lab=l6}
C {devices/lab_pin.sym} 580 2090 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2090 0 0 {name=Ml6s w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 2060 1 0 {name=l135 lab=d6}
C {devices/lab_pin.sym} 740 2090 0 0 {name=l136 lab=on}
C {devices/lab_pin.sym} 780 2120 3 0 {name=l137 lab=l6c}
C {devices/lab_pin.sym} 780 2090 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 2310 0 0 {name=Mqsw w=2u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 2340 3 0 {name=l139 lab=qs}
C {devices/lab_pin.sym} 350 2310 0 0 {name=l140 lab=off}
C {devices/lab_pin.sym} 390 2280 1 0 {name=l141 lab=qsm}
C {devices/lab_pin.sym} 390 2310 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 2310 0 0 {name=Mqd w=10u l=2u ng=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 590 2340 3 0 {name=l143 lab=pg}
C {devices/lab_pin.sym} 550 2310 0 0 {name=l144 lab=pg}
C {devices/lab_pin.sym} 590 2280 1 0 {name=l145 lab=qs}
C {devices/lab_pin.sym} 590 2310 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 2310 0 0 {name=Mqn w=10u l=2u ng=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 790 2340 3 0 {name=l147 lab=vcn}
C {devices/lab_pin.sym} 750 2310 0 0 {name=l148 lab=pg}
C {devices/lab_pin.sym} 790 2280 1 0 {name=l149 lab=qs}
C {devices/lab_pin.sym} 790 2310 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 2310 0 0 {name=Mqk w=0.7u l=2u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 990 2340 3 0 {name=l151 lab=bkq}
C {devices/lab_pin.sym} 950 2310 0 0 {name=l152 lab=pg}
C {devices/lab_pin.sym} 990 2280 1 0 {name=l153 lab=qs}
C {devices/lab_pin.sym} 990 2310 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 2310 0 0 {name=Mqr w=0.5u l=2u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1190 2340 3 0 {name=l155 lab=vrr}
C {devices/lab_pin.sym} 1150 2310 0 0 {name=l156 lab=pg}
C {devices/lab_pin.sym} 1190 2280 1 0 {name=l157 lab=qs}
C {devices/lab_pin.sym} 1190 2310 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 2530 0 0 {name=Mbpr w=1u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 2560 3 0 {name=l159 lab=bp1}
C {devices/lab_pin.sym} 350 2530 0 0 {name=l160 lab=bpg}
C {devices/lab_pin.sym} 390 2500 1 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 390 2530 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2530 0 0 {name=Mbpc w=0.67u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2560 3 0 {name=l163 lab=bpg}
C {devices/lab_pin.sym} 560 2530 0 0 {name=l164 lab=vcp}
C {devices/lab_pin.sym} 600 2500 1 0 {name=l165 lab=bp1}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/rhigh.sym} 320 2750 0 0 {name=Rcp w=0.5u l=125u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 320 2720 1 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 320 2780 3 0 {name=l168 lab=cp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 2750 0 0 {name=Mcpd w=0.67u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1190 2780 3 0 {name=l169 lab=vcp}
C {devices/lab_pin.sym} 1150 2750 0 0 {name=l170 lab=vcp}
C {devices/lab_pin.sym} 1190 2720 1 0 {name=l171 lab=cp1}
C {devices/lab_pin.sym} 1190 2750 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1370 2750 0 0 {name=Mcpu w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1390 2780 3 0 {name=l173 lab=vcp}
C {devices/lab_pin.sym} 1350 2750 0 0 {name=l174 lab=on}
C {devices/lab_pin.sym} 1390 2720 1 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1390 2750 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 680 2950 0 0 {name=Ccp w=14u l=14u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 680 2920 1 0 {name=l177 lab=vcp}
C {devices/lab_pin.sym} 680 2980 3 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3190 0 0 {name=Mfi w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 3220 3 0 {name=l179 lab=bpg}
C {devices/lab_pin.sym} 360 3190 0 0 {name=l180 lab=hold}
C {devices/lab_pin.sym} 400 3160 1 0 {name=l181 lab=bpf}
C {devices/lab_pin.sym} 400 3190 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/rhigh.sym} 540 3190 0 0 {name=Rf w=0.5u l=147u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 540 3160 1 0 {name=l183 lab=bpf}
C {devices/lab_pin.sym} 540 3220 3 0 {name=l184 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 680 3390 0 0 {name=Cf w=14u l=14u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 680 3360 1 0 {name=l185 lab=vbp}
C {devices/lab_pin.sym} 680 3420 3 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 3610 0 0 {name=Mcnr w=1.33u l=2u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 3580 1 0 {name=l187 lab=vcn}
C {devices/lab_pin.sym} 350 3610 0 0 {name=l188 lab=vcn}
C {devices/lab_pin.sym} 390 3640 3 0 {name=l189 lab=cn1}
C {devices/lab_pin.sym} 390 3610 0 1 {name=l190 lab=vss}
C {sg13g2_pr/rhigh.sym} 530 3610 0 0 {name=Rcn w=0.5u l=96u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 530 3580 1 0 {name=l191 lab=cn1}
C {devices/lab_pin.sym} 530 3640 3 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3610 0 0 {name=Mcnd w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 3580 1 0 {name=l193 lab=vcn}
C {devices/lab_pin.sym} 1360 3610 0 0 {name=l194 lab=off}
C {devices/lab_pin.sym} 1400 3640 3 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1400 3610 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 3810 0 0 {name=Ccn w=14u l=14u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 680 3780 1 0 {name=l197 lab=vcn}
C {devices/lab_pin.sym} 680 3840 3 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 4050 0 0 {name=Mkc w=6u l=1u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 4020 1 0 {name=l199 lab=bkg}
C {devices/lab_pin.sym} 350 4050 0 0 {name=l200 lab=vrr}
C {devices/lab_pin.sym} 390 4080 3 0 {name=l201 lab=kd}
C {devices/lab_pin.sym} 390 4050 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 4050 0 0 {name=Mks w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 590 4020 1 0 {name=l203 lab=kd}
C {devices/lab_pin.sym} 550 4050 0 0 {name=l204 lab=on}
C {devices/lab_pin.sym} 590 4080 3 0 {name=l205 lab=kt}
C {devices/lab_pin.sym} 590 4050 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4050 0 0 {name=Mkt w=20u l=5u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 4020 1 0 {name=l207 lab=kt}
C {devices/lab_pin.sym} 760 4050 0 0 {name=l208 lab=kg}
C {devices/lab_pin.sym} 800 4080 3 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 800 4050 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4290 0 0 {name=Mko1 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4260 1 0 {name=l211 lab=kr}
C {devices/lab_pin.sym} 380 4290 0 0 {name=l212 lab=on}
C {devices/lab_pin.sym} 420 4320 3 0 {name=l213 lab=ko}
C {devices/lab_pin.sym} 420 4290 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4290 0 0 {name=Mko2 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 4260 1 0 {name=l215 lab=ko}
C {devices/lab_pin.sym} 620 4290 0 0 {name=l216 lab=on}
C {devices/lab_pin.sym} 660 4320 3 0 {name=l217 lab=vbk}
C {devices/lab_pin.sym} 660 4290 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 4290 0 0 {name=Ck w=10u l=10u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1160 4260 1 0 {name=l219 lab=vbk}
C {devices/lab_pin.sym} 1160 4320 3 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 4520 0 0 {name=M6sw w=0.5u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 4550 3 0 {name=l221 lab=s6}
C {devices/lab_pin.sym} 350 4520 0 0 {name=l222 lab=off}
C {devices/lab_pin.sym} 390 4490 1 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 390 4520 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 4520 0 0 {name=M6d w=40u l=5u ng=20 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 4550 3 0 {name=l225 lab=d6}
C {devices/lab_pin.sym} 570 4520 0 0 {name=l226 lab=g6}
C {devices/lab_pin.sym} 610 4490 1 0 {name=l227 lab=s6}
C {devices/lab_pin.sym} 610 4520 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 4520 0 0 {name=M6o1 w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 4550 3 0 {name=l229 lab=g6r}
C {devices/lab_pin.sym} 790 4520 0 0 {name=l230 lab=off}
C {devices/lab_pin.sym} 830 4490 1 0 {name=l231 lab=b6o}
C {devices/lab_pin.sym} 830 4520 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 4520 0 0 {name=M6o2 w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 4550 3 0 {name=l233 lab=b6o}
C {devices/lab_pin.sym} 1010 4520 0 0 {name=l234 lab=off}
C {devices/lab_pin.sym} 1050 4490 1 0 {name=l235 lab=vbk6}
C {devices/lab_pin.sym} 1050 4520 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 680 4740 0 0 {name=C6 w=10u l=10u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 680 4710 1 0 {name=l237 lab=vbk6}
C {devices/lab_pin.sym} 680 4770 3 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 4940 0 0 {name=Mrp w=3u l=1u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 4910 1 0 {name=l239 lab=vrr}
C {devices/lab_pin.sym} 350 4940 0 0 {name=l240 lab=vrr}
C {devices/lab_pin.sym} 390 4970 3 0 {name=l241 lab=vx}
C {devices/lab_pin.sym} 390 4940 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 5160 0 0 {name=Mrx1 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 5130 1 0 {name=l243 lab=vx}
C {devices/lab_pin.sym} 350 5160 0 0 {name=l244 lab=vrr}
C {devices/lab_pin.sym} 390 5190 3 0 {name=l245 lab=x1}
C {devices/lab_pin.sym} 390 5160 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 5160 0 0 {name=Mrx2 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 5130 1 0 {name=l247 lab=x1}
C {devices/lab_pin.sym} 560 5160 0 0 {name=l248 lab=vrr}
C {devices/lab_pin.sym} 600 5190 3 0 {name=l249 lab=x2}
C {devices/lab_pin.sym} 600 5160 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 5160 0 0 {name=Mrx3 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 810 5130 1 0 {name=l251 lab=x2}
C {devices/lab_pin.sym} 770 5160 0 0 {name=l252 lab=vrr}
C {devices/lab_pin.sym} 810 5190 3 0 {name=l253 lab=x3}
C {devices/lab_pin.sym} 810 5160 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5160 0 0 {name=Mrx4 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 5130 1 0 {name=l255 lab=x3}
C {devices/lab_pin.sym} 980 5160 0 0 {name=l256 lab=vrr}
C {devices/lab_pin.sym} 1020 5190 3 0 {name=l257 lab=x4}
C {devices/lab_pin.sym} 1020 5160 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 5160 0 0 {name=Mrx5 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 5130 1 0 {name=l259 lab=x4}
C {devices/lab_pin.sym} 1190 5160 0 0 {name=l260 lab=vrr}
C {devices/lab_pin.sym} 1230 5190 3 0 {name=l261 lab=x5}
C {devices/lab_pin.sym} 1230 5160 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 5160 0 0 {name=Mrx6 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 5130 1 0 {name=l263 lab=x5}
C {devices/lab_pin.sym} 1400 5160 0 0 {name=l264 lab=vrr}
C {devices/lab_pin.sym} 1440 5190 3 0 {name=l265 lab=x6}
C {devices/lab_pin.sym} 1440 5160 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 5350 0 0 {name=Mrx7 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 5320 1 0 {name=l267 lab=x6}
C {devices/lab_pin.sym} 350 5350 0 0 {name=l268 lab=vrr}
C {devices/lab_pin.sym} 390 5380 3 0 {name=l269 lab=x7}
C {devices/lab_pin.sym} 390 5350 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 5350 0 0 {name=Mrx8 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 5320 1 0 {name=l271 lab=x7}
C {devices/lab_pin.sym} 560 5350 0 0 {name=l272 lab=vrr}
C {devices/lab_pin.sym} 600 5380 3 0 {name=l273 lab=x8}
C {devices/lab_pin.sym} 600 5350 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 5350 0 0 {name=Mrx9 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 810 5320 1 0 {name=l275 lab=x8}
C {devices/lab_pin.sym} 770 5350 0 0 {name=l276 lab=vrr}
C {devices/lab_pin.sym} 810 5380 3 0 {name=l277 lab=x9}
C {devices/lab_pin.sym} 810 5350 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5350 0 0 {name=Mrx10 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 5320 1 0 {name=l279 lab=x9}
C {devices/lab_pin.sym} 980 5350 0 0 {name=l280 lab=vrr}
C {devices/lab_pin.sym} 1020 5380 3 0 {name=l281 lab=x10}
C {devices/lab_pin.sym} 1020 5350 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 5350 0 0 {name=Mrx11 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 5320 1 0 {name=l283 lab=x10}
C {devices/lab_pin.sym} 1190 5350 0 0 {name=l284 lab=vrr}
C {devices/lab_pin.sym} 1230 5380 3 0 {name=l285 lab=x11}
C {devices/lab_pin.sym} 1230 5350 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 5350 0 0 {name=Mrx12 w=0.3u l=3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 5320 1 0 {name=l287 lab=x11}
C {devices/lab_pin.sym} 1400 5350 0 0 {name=l288 lab=vrr}
C {devices/lab_pin.sym} 1440 5380 3 0 {name=l289 lab=rxs}
C {devices/lab_pin.sym} 1440 5350 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 5550 0 0 {name=Mrxs w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 5520 1 0 {name=l291 lab=rxs}
C {devices/lab_pin.sym} 340 5550 0 0 {name=l292 lab=on}
C {devices/lab_pin.sym} 380 5580 3 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 380 5550 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5780 0 0 {name=Mrs1 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5750 1 0 {name=l295 lab=vrr}
C {devices/lab_pin.sym} 380 5780 0 0 {name=l296 lab=on}
C {devices/lab_pin.sym} 420 5810 3 0 {name=l297 lab=ro}
C {devices/lab_pin.sym} 420 5780 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5780 0 0 {name=Mrs2 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 5750 1 0 {name=l299 lab=ro}
C {devices/lab_pin.sym} 620 5780 0 0 {name=l300 lab=on}
C {devices/lab_pin.sym} 660 5810 3 0 {name=l301 lab=vref}
C {devices/lab_pin.sym} 660 5780 0 1 {name=l302 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 5780 0 0 {name=Cr w=10u l=10u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1160 5750 1 0 {name=l303 lab=vref}
C {devices/lab_pin.sym} 1160 5810 3 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 6110 0 0 {name=Mas1 w=1u l=2u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 6140 3 0 {name=l309 lab=tacqm}
C {devices/lab_pin.sym} 350 6110 0 0 {name=l310 lab=pg}
C {devices/lab_pin.sym} 390 6080 1 0 {name=l311 lab=qs}
C {devices/lab_pin.sym} 390 6110 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 6110 0 0 {name=Mas2 w=1u l=2u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 590 6140 3 0 {name=l313 lab=tacq}
C {devices/lab_pin.sym} 550 6110 0 0 {name=l314 lab=pg}
C {devices/lab_pin.sym} 590 6080 1 0 {name=l315 lab=tacqm}
C {devices/lab_pin.sym} 590 6110 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 6110 0 0 {name=Ca w=8.4u l=8.4u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 6080 1 0 {name=l317 lab=tacq}
C {devices/lab_pin.sym} 900 6140 3 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 6110 0 0 {name=Marst w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 6080 1 0 {name=l319 lab=tacq}
C {devices/lab_pin.sym} 1070 6110 0 0 {name=l320 lab=off}
C {devices/lab_pin.sym} 1110 6140 3 0 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1110 6110 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 6110 0 0 {name=Maenp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 6140 3 0 {name=l323 lab=end_n}
C {devices/lab_pin.sym} 1300 6110 0 0 {name=l324 lab=tacq}
C {devices/lab_pin.sym} 1340 6080 1 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1340 6110 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 6370 0 0 {name=Maenn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 410 6340 1 0 {name=l327 lab=end_n}
C {devices/lab_pin.sym} 370 6370 0 0 {name=l328 lab=tacq}
C {devices/lab_pin.sym} 410 6400 3 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 410 6370 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 6620 0 0 {name=Ma1p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 6650 3 0 {name=l331 lab=acq_n}
C {devices/lab_pin.sym} 350 6620 0 0 {name=l332 lab=hold_n}
C {devices/lab_pin.sym} 390 6590 1 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 390 6620 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 6620 0 0 {name=Ma2p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 6650 3 0 {name=l335 lab=acq_n}
C {devices/lab_pin.sym} 570 6620 0 0 {name=l336 lab=end_n}
C {devices/lab_pin.sym} 610 6590 1 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 610 6620 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 6620 0 0 {name=Ma1n w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 6590 1 0 {name=l339 lab=acq_n}
C {devices/lab_pin.sym} 790 6620 0 0 {name=l340 lab=hold_n}
C {devices/lab_pin.sym} 830 6650 3 0 {name=l341 lab=a1}
C {devices/lab_pin.sym} 830 6620 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 6620 0 0 {name=Ma2n w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 6590 1 0 {name=l343 lab=a1}
C {devices/lab_pin.sym} 1010 6620 0 0 {name=l344 lab=end_n}
C {devices/lab_pin.sym} 1050 6650 3 0 {name=l345 lab=a2}
C {devices/lab_pin.sym} 1050 6620 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 6880 0 0 {name=Maqp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 6910 3 0 {name=l347 lab=acq}
C {devices/lab_pin.sym} 350 6880 0 0 {name=l348 lab=acq_n}
C {devices/lab_pin.sym} 390 6850 1 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 390 6880 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 6880 0 0 {name=Maqn w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 6850 1 0 {name=l351 lab=acq}
C {devices/lab_pin.sym} 570 6880 0 0 {name=l352 lab=acq_n}
C {devices/lab_pin.sym} 610 6910 3 0 {name=l353 lab=vss}
C {devices/lab_pin.sym} 610 6880 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 7130 0 0 {name=Mqrs w=0.5u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 7160 3 0 {name=l355 lab=vrs}
C {devices/lab_pin.sym} 350 7130 0 0 {name=l356 lab=prech_n}
C {devices/lab_pin.sym} 390 7100 1 0 {name=l357 lab=qs}
C {devices/lab_pin.sym} 390 7130 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 7130 0 0 {name=Mqrb w=4u l=2u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 7160 3 0 {name=l359 lab=vb}
C {devices/lab_pin.sym} 570 7130 0 0 {name=l360 lab=pg}
C {devices/lab_pin.sym} 610 7100 1 0 {name=l361 lab=vrs}
C {devices/lab_pin.sym} 610 7130 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 7130 0 0 {name=Mvbs w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 7100 1 0 {name=l363 lab=vrr}
C {devices/lab_pin.sym} 790 7130 0 0 {name=l364 lab=prech}
C {devices/lab_pin.sym} 830 7160 3 0 {name=l365 lab=vb}
C {devices/lab_pin.sym} 830 7130 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 7130 0 0 {name=Mrpb w=24u l=1u ng=80 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 7100 1 0 {name=l367 lab=vb}
C {devices/lab_pin.sym} 1010 7130 0 0 {name=l368 lab=vb}
C {devices/lab_pin.sym} 1050 7160 3 0 {name=l369 lab=vxb}
C {devices/lab_pin.sym} 1050 7130 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 7390 0 0 {name=Mrxb1 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 7360 1 0 {name=l371 lab=vxb}
C {devices/lab_pin.sym} 350 7390 0 0 {name=l372 lab=vb}
C {devices/lab_pin.sym} 390 7420 3 0 {name=l373 lab=xb1}
C {devices/lab_pin.sym} 390 7390 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 7390 0 0 {name=Mrxb2 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 7360 1 0 {name=l375 lab=xb1}
C {devices/lab_pin.sym} 570 7390 0 0 {name=l376 lab=vb}
C {devices/lab_pin.sym} 610 7420 3 0 {name=l377 lab=xb2}
C {devices/lab_pin.sym} 610 7390 0 1 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 7390 0 0 {name=Mrxb3 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 7360 1 0 {name=l379 lab=xb2}
C {devices/lab_pin.sym} 790 7390 0 0 {name=l380 lab=vb}
C {devices/lab_pin.sym} 830 7420 3 0 {name=l381 lab=xb3}
C {devices/lab_pin.sym} 830 7390 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 7390 0 0 {name=Mrxb4 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 7360 1 0 {name=l383 lab=xb3}
C {devices/lab_pin.sym} 1010 7390 0 0 {name=l384 lab=vb}
C {devices/lab_pin.sym} 1050 7420 3 0 {name=l385 lab=xb4}
C {devices/lab_pin.sym} 1050 7390 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 7390 0 0 {name=Mrxb5 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 7360 1 0 {name=l387 lab=xb4}
C {devices/lab_pin.sym} 1230 7390 0 0 {name=l388 lab=vb}
C {devices/lab_pin.sym} 1270 7420 3 0 {name=l389 lab=xb5}
C {devices/lab_pin.sym} 1270 7390 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 7390 0 0 {name=Mrxb6 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1490 7360 1 0 {name=l391 lab=xb5}
C {devices/lab_pin.sym} 1450 7390 0 0 {name=l392 lab=vb}
C {devices/lab_pin.sym} 1490 7420 3 0 {name=l393 lab=xb6}
C {devices/lab_pin.sym} 1490 7390 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 7650 0 0 {name=Mrxb7 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 7620 1 0 {name=l395 lab=xb6}
C {devices/lab_pin.sym} 350 7650 0 0 {name=l396 lab=vb}
C {devices/lab_pin.sym} 390 7680 3 0 {name=l397 lab=xb7}
C {devices/lab_pin.sym} 390 7650 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 7650 0 0 {name=Mrxb8 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 7620 1 0 {name=l399 lab=xb7}
C {devices/lab_pin.sym} 570 7650 0 0 {name=l400 lab=vb}
C {devices/lab_pin.sym} 610 7680 3 0 {name=l401 lab=xb8}
C {devices/lab_pin.sym} 610 7650 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 7650 0 0 {name=Mrxb9 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 7620 1 0 {name=l403 lab=xb8}
C {devices/lab_pin.sym} 790 7650 0 0 {name=l404 lab=vb}
C {devices/lab_pin.sym} 830 7680 3 0 {name=l405 lab=xb9}
C {devices/lab_pin.sym} 830 7650 0 1 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 7650 0 0 {name=Mrxb10 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 7620 1 0 {name=l407 lab=xb9}
C {devices/lab_pin.sym} 1010 7650 0 0 {name=l408 lab=vb}
C {devices/lab_pin.sym} 1050 7680 3 0 {name=l409 lab=xb10}
C {devices/lab_pin.sym} 1050 7650 0 1 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 7650 0 0 {name=Mrxb11 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 7620 1 0 {name=l411 lab=xb10}
C {devices/lab_pin.sym} 1230 7650 0 0 {name=l412 lab=vb}
C {devices/lab_pin.sym} 1270 7680 3 0 {name=l413 lab=xb11}
C {devices/lab_pin.sym} 1270 7650 0 1 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 7650 0 0 {name=Mrxb12 w=2.4u l=3u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1490 7620 1 0 {name=l415 lab=xb11}
C {devices/lab_pin.sym} 1450 7650 0 0 {name=l416 lab=vb}
C {devices/lab_pin.sym} 1490 7680 3 0 {name=l417 lab=vss}
C {devices/lab_pin.sym} 1490 7650 0 1 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 8080 0 0 {name=Mlcsn w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 8050 1 0 {name=l419 lab=vcp}
C {devices/lab_pin.sym} 350 8080 0 0 {name=l420 lab=on}
C {devices/lab_pin.sym} 390 8110 3 0 {name=l421 lab=lcs}
C {devices/lab_pin.sym} 390 8080 0 1 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 8080 0 0 {name=Mlcsp w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 8110 3 0 {name=l423 lab=lcs}
C {devices/lab_pin.sym} 570 8080 0 0 {name=l424 lab=off}
C {devices/lab_pin.sym} 610 8050 1 0 {name=l425 lab=vcp}
C {devices/lab_pin.sym} 610 8080 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 6620 0 0 {name=Ma3p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 6650 3 0 {name=l423 lab=acq_n}
C {devices/lab_pin.sym} 1230 6620 0 0 {name=l424 lab=prech_n}
C {devices/lab_pin.sym} 1270 6590 1 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 1270 6620 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 6620 0 0 {name=Ma3n w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1490 6590 1 0 {name=l427 lab=a2}
C {devices/lab_pin.sym} 1450 6620 0 0 {name=l428 lab=prech_n}
C {devices/lab_pin.sym} 1490 6650 3 0 {name=l429 lab=vss}
C {devices/lab_pin.sym} 1490 6620 0 1 {name=l430 lab=vss}
T {timer logic wire-load estimates, which also keep the simulator's steps finite at the timer edges} 300 6000 0 0 0.35 0.35 {}
C {devices/capa.sym} 320 6110 0 0 {name=Cwire_done_n value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 320 6080 1 0 {name=l901 lab=done_n}
C {devices/lab_pin.sym} 320 6140 3 0 {name=l902 lab=vss}
C {devices/capa.sym} 450 6110 0 0 {name=Cwire_done value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 450 6080 1 0 {name=l903 lab=done}
C {devices/lab_pin.sym} 450 6140 3 0 {name=l904 lab=vss}
C {devices/capa.sym} 580 6110 0 0 {name=Cwire_h1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 580 6080 1 0 {name=l905 lab=h1}
C {devices/lab_pin.sym} 580 6140 3 0 {name=l906 lab=vss}
C {devices/capa.sym} 710 6110 0 0 {name=Cwire_p1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 710 6080 1 0 {name=l907 lab=p1}
C {devices/lab_pin.sym} 710 6140 3 0 {name=l908 lab=vss}
C {devices/capa.sym} 840 6110 0 0 {name=Cwire_end_n value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 840 6080 1 0 {name=l909 lab=end_n}
C {devices/lab_pin.sym} 840 6140 3 0 {name=l910 lab=vss}
C {devices/capa.sym} 970 6110 0 0 {name=Cwire_a1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 970 6080 1 0 {name=l911 lab=a1}
C {devices/lab_pin.sym} 970 6140 3 0 {name=l912 lab=vss}
C {devices/capa.sym} 1100 6110 0 0 {name=Cwire_a2 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 1100 6080 1 0 {name=l913 lab=a2}
C {devices/lab_pin.sym} 1100 6140 3 0 {name=l914 lab=vss}
C {devices/capa.sym} 1230 6110 0 0 {name=Cwire_acq_n value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 1230 6080 1 0 {name=l915 lab=acq_n}
C {devices/lab_pin.sym} 1230 6140 3 0 {name=l916 lab=vss}
T {vbk follower, 0.4 uA, so the tail diode gate no longer charges at 35 nA} 300 8250 0 0 0.35 0.35 {}
T {only; bkg is the loop node, Ckc its compensation} 300 8270 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 8360 0 0 {name=Mqks w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
T {cuts bkg from qs while gated,\nbecause qs floats low} 120 8420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 390 8390 3 0 {name=l1001 lab=bkg}
C {devices/lab_pin.sym} 350 8360 0 0 {name=l1002 lab=off}
C {devices/lab_pin.sym} 390 8330 1 0 {name=l1003 lab=bkq}
C {devices/lab_pin.sym} 390 8360 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 8360 0 0 {name=Mkf w=4u l=0.3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 8330 1 0 {name=l1005 lab=kfd}
C {devices/lab_pin.sym} 570 8360 0 0 {name=l1006 lab=bkg}
C {devices/lab_pin.sym} 610 8390 3 0 {name=l1007 lab=kg}
C {devices/lab_pin.sym} 610 8360 0 1 {name=l1008 lab=vss}
T {near weak inversion at 0.4 uA} 520 8420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 8360 0 0 {name=Mkfs w=0.3u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 8390 3 0 {name=l1009 lab=kfd}
C {devices/lab_pin.sym} 790 8360 0 0 {name=l1010 lab=off}
C {devices/lab_pin.sym} 830 8330 1 0 {name=l1011 lab=kfm}
C {devices/lab_pin.sym} 830 8360 0 1 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 8360 0 0 {name=Mkfs2 w=0.3u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 8390 3 0 {name=l1013 lab=kfm}
C {devices/lab_pin.sym} 1010 8360 0 0 {name=l1014 lab=off}
C {devices/lab_pin.sym} 1050 8330 1 0 {name=l1015 lab=vdd}
C {devices/lab_pin.sym} 1050 8360 0 1 {name=l1016 lab=vdd}
T {stacked long switches keep kg
from drifting while gated} 810 8420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 8580 0 0 {name=Mkb w=5u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 8550 1 0 {name=l1017 lab=kbs}
C {devices/lab_pin.sym} 350 8580 0 0 {name=l1018 lab=rd}
C {devices/lab_pin.sym} 390 8610 3 0 {name=l1019 lab=vss}
C {devices/lab_pin.sym} 390 8580 0 1 {name=l1020 lab=vss}
T {about 0.4 uA follower bias; short, so\nlittle gate area leaks while gated} 300 8640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 8580 0 0 {name=Mkbs w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 8550 1 0 {name=l1021 lab=kg}
C {devices/lab_pin.sym} 570 8580 0 0 {name=l1022 lab=on}
C {devices/lab_pin.sym} 610 8610 3 0 {name=l1023 lab=kbs}
C {devices/lab_pin.sym} 610 8580 0 1 {name=l1024 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 810 8580 0 0 {name=Ckc w=5u l=5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 810 8550 1 0 {name=l1025 lab=bkg}
C {devices/lab_pin.sym} 810 8610 3 0 {name=l1026 lab=vss}
T {sets the loop crossing below
the follower pole with the line} 760 8640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1030 8580 0 0 {name=Rk w=0.5u l=40u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1030 8550 1 0 {name=l1027 lab=kg}
C {devices/lab_pin.sym} 1030 8610 3 0 {name=l1028 lab=kr}
T {isolates the line capacitance
from the follower loop} 1000 8640 0 0 0.25 0.25 {}
T {vbk6 follower, the same loop in PMOS; d6 is the loop node} 300 8750 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 8860 0 0 {name=M6f w=4u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 8890 3 0 {name=l1029 lab=f6d}
C {devices/lab_pin.sym} 350 8860 0 0 {name=l1030 lab=d6}
C {devices/lab_pin.sym} 390 8830 1 0 {name=l1031 lab=g6}
C {devices/lab_pin.sym} 390 8860 0 1 {name=l1032 lab=g6}
T {body on its source, so d6 stays
above the cascoded sink at slow_cold} 300 8920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 8860 0 0 {name=M6fs w=0.3u l=0.3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 8830 1 0 {name=l1033 lab=f6d}
C {devices/lab_pin.sym} 570 8860 0 0 {name=l1034 lab=on}
C {devices/lab_pin.sym} 610 8890 3 0 {name=l1035 lab=f6m}
C {devices/lab_pin.sym} 610 8860 0 1 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 8860 0 0 {name=M6fs2 w=0.3u l=0.3u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 8830 1 0 {name=l1037 lab=f6m}
C {devices/lab_pin.sym} 790 8860 0 0 {name=l1038 lab=on}
C {devices/lab_pin.sym} 830 8890 3 0 {name=l1039 lab=vss}
C {devices/lab_pin.sym} 830 8860 0 1 {name=l1040 lab=vss}
T {stacked long switches} 560 8920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 8860 0 0 {name=Mqf w=5u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 8890 3 0 {name=l1041 lab=qf}
C {devices/lab_pin.sym} 1010 8860 0 0 {name=l1042 lab=pg}
C {devices/lab_pin.sym} 1050 8830 1 0 {name=l1043 lab=qs}
C {devices/lab_pin.sym} 1050 8860 0 1 {name=l1044 lab=vdd}
T {about 0.4 uA follower bias; short, so\nlittle gate area leaks while gated} 1000 8920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 9080 0 0 {name=Mqfs w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 9110 3 0 {name=l1045 lab=g6}
C {devices/lab_pin.sym} 350 9080 0 0 {name=l1046 lab=off}
C {devices/lab_pin.sym} 390 9050 1 0 {name=l1047 lab=qf}
C {devices/lab_pin.sym} 390 9080 0 1 {name=l1048 lab=vdd}
T {cut while gated, because qs
floats and would drain g6} 300 9140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 590 9080 0 0 {name=C6c w=4u l=4u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 590 9050 1 0 {name=l1049 lab=d6}
C {devices/lab_pin.sym} 590 9110 3 0 {name=l1050 lab=vdd}
T {to vdd, so d6 starts high after
a supply ramp and falls onto
its operating point} 540 9140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 810 9080 0 0 {name=R6 w=0.5u l=40u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 810 9050 1 0 {name=l1051 lab=g6}
C {devices/lab_pin.sym} 810 9110 3 0 {name=l1052 lab=g6r}
T {stacked halves of the reference and supply switches, which halve their} 300 9300 0 0 0.35 0.35 {}
T {off-leakage at fast_hot while the bias DAC still drives ibias} 300 9320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 9410 0 0 {name=Mrsw2 w=2u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 9380 1 0 {name=l1101 lab=rsm}
C {devices/lab_pin.sym} 350 9410 0 0 {name=l1102 lab=on}
C {devices/lab_pin.sym} 390 9440 3 0 {name=l1103 lab=rt}
C {devices/lab_pin.sym} 390 9410 0 1 {name=l1104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 9410 0 0 {name=Mrsp2 w=8u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 610 9440 3 0 {name=l1105 lab=rt}
C {devices/lab_pin.sym} 570 9410 0 0 {name=l1106 lab=off}
C {devices/lab_pin.sym} 610 9380 1 0 {name=l1107 lab=rsm}
C {devices/lab_pin.sym} 610 9410 0 1 {name=l1108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 9410 0 0 {name=Mqsw2 w=2u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 9440 3 0 {name=l1109 lab=qsm}
C {devices/lab_pin.sym} 790 9410 0 0 {name=l1110 lab=off}
C {devices/lab_pin.sym} 830 9380 1 0 {name=l1111 lab=vdd}
C {devices/lab_pin.sym} 830 9410 0 1 {name=l1112 lab=vdd}
