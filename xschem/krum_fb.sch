v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {krum_fb.sch    Krummenacher feedback with held leakage compensation} 0 -80 0 0 0.6 0.6 {}
T {One pair for both ranges: its tail and its M6 take units 2 and 3 in low gain, so no pair is ever off with a floating tail} 300 0 0 0 0.35 0.35 {}
T {pair, 1 um long for matching, with the VGS of any length from 1 to 3 um, and free of the DIBL offset of short devices} 300 20 0 0 0.35 0.35 {}
T {series switches keep the pair off while held, minimum size so their gate} 300 220 0 0 0.35 0.35 {}
T {charge does not lift the tail node at
release} 520 270 0 0 0.25 0.25 {}
T {5 nA tail, 10 um2 for matching} 490 450 0 0 0.25 0.25 {}
T {M6, IK/2 into the hold node} 300 610 0 0 0.35 0.35 {}
T {Tails and M6 of units 2 and 3, low gain only; minimum tail switches, whose off-current at fast_hot is tens of pA (a 1 x 0.5 um NMOS passes about 1 nA)} 300 830 0 0 0.35 0.35 {}
T {Compensation device and hold node} 300 1440 0 0 0.35 0.35 {}
T {M4 in strong inversion for low gm, so a
full-scale hit moves its current little} 510 1500 0 0 0.25 0.25 {}
T {PMOS hold switch, so the held node leaks only towards vdd} 300 1650 0 0 0.35 0.35 {}
T {Pre-charge clamps on the hold node} 300 1890 0 0 0.35 0.35 {}
T {lower clamp: M4 replica against 0.8 IK/2, pulls the node down only} 300 1910 0 0 0.35 0.35 {}
T {replica of seven M4 fingers (a single wide finger has a lower threshold and lifts the clamp level above 0.8 IK/2 at fast_hot)} 300 1930 0 0 0.25 0.25 {}
T {and sink seven times 0.8 IK/2, so nc settles within pre-charge at slow_cold} 300 1950 0 0 0.25 0.25 {}
T {replica fingers 2 to 7, each as wide and long as M4} 1680 1930 0 0 0.25 0.25 {}
T {Sense-node keeper} 300 2350 0 0 0.35 0.35 {}
T {While held, hs sits on an M4 replica at 10 nA, so closing the hold switch} 300 2370 0 0 0.35 0.35 {}
T {shares almost no charge with the held node.} 300 2390 0 0 0.35 0.35 {}
T {keeper sink on only in pre-charge, when the sense node must be set} 300 2600 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=sense}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=vbk}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=vbk6}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=lg}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=lg_n}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=hold}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=hold_n}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=prech}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=acq}
C {devices/ipin.sym} 0 520 0 0 {name=p14 lab=acq_n}
C {devices/ipin.sym} 0 560 0 0 {name=p15 lab=on}
C {devices/ipin.sym} 0 600 0 0 {name=p16 lab=off}
C {devices/iopin.sym} 0 640 0 0 {name=p17 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=Ma1 w=0.3u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 70 1 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 360 100 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} 400 130 3 0 {name=l3 lab=t1}
C {devices/lab_pin.sym} 400 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 100 0 0 {name=Mb1 w=0.3u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 70 1 0 {name=l5 lab=hs}
C {devices/lab_pin.sym} 590 100 0 0 {name=l6 lab=sense}
C {devices/lab_pin.sym} 630 130 3 0 {name=l7 lab=t1}
C {devices/lab_pin.sym} 630 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mt1 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 1 0 {name=l9 lab=t1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l10 lab=hold_n}
C {devices/lab_pin.sym} 420 330 3 0 {name=l11 lab=k1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 480 0 0 {name=Mk1 w=2u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 450 1 0 {name=l13 lab=k1}
C {devices/lab_pin.sym} 350 480 0 0 {name=l14 lab=vbk}
C {devices/lab_pin.sym} 390 510 3 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 390 480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 700 0 0 {name=M61 w=2u l=5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 730 3 0 {name=l17 lab=hs}
C {devices/lab_pin.sym} 360 700 0 0 {name=l18 lab=vbk6}
C {devices/lab_pin.sym} 400 670 1 0 {name=l19 lab=s61}
C {devices/lab_pin.sym} 400 700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Me61 w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 730 3 0 {name=l21 lab=s61}
C {devices/lab_pin.sym} 580 700 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 620 670 1 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 910 0 0 {name=Mt2 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 880 1 0 {name=l33 lab=t1}
C {devices/lab_pin.sym} 790 910 0 0 {name=l34 lab=lg}
C {devices/lab_pin.sym} 830 940 3 0 {name=l35 lab=j2}
C {devices/lab_pin.sym} 830 910 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 910 0 0 {name=Mh2 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 880 1 0 {name=l37 lab=j2}
C {devices/lab_pin.sym} 1030 910 0 0 {name=l38 lab=hold_n}
C {devices/lab_pin.sym} 1070 940 3 0 {name=l39 lab=k2}
C {devices/lab_pin.sym} 1070 910 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=Mk2 w=2u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 880 1 0 {name=l41 lab=k2}
C {devices/lab_pin.sym} 1240 910 0 0 {name=l42 lab=vbk}
C {devices/lab_pin.sym} 1280 940 3 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 1110 0 0 {name=Mt3 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 610 1080 1 0 {name=l53 lab=t1}
C {devices/lab_pin.sym} 570 1110 0 0 {name=l54 lab=lg}
C {devices/lab_pin.sym} 610 1140 3 0 {name=l55 lab=j3}
C {devices/lab_pin.sym} 610 1110 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 1110 0 0 {name=Mh3 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 1080 1 0 {name=l57 lab=j3}
C {devices/lab_pin.sym} 810 1110 0 0 {name=l58 lab=hold_n}
C {devices/lab_pin.sym} 850 1140 3 0 {name=l59 lab=k3}
C {devices/lab_pin.sym} 850 1110 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1110 0 0 {name=Mk3 w=2u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1080 1 0 {name=l61 lab=k3}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l62 lab=vbk}
C {devices/lab_pin.sym} 1060 1140 3 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1060 1110 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1110 0 0 {name=M62 w=2u l=5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1140 3 0 {name=l65 lab=hs}
C {devices/lab_pin.sym} 1240 1110 0 0 {name=l66 lab=vbk6}
C {devices/lab_pin.sym} 1280 1080 1 0 {name=l67 lab=s62}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1110 0 0 {name=Me62 w=0.15u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1140 3 0 {name=l69 lab=s62}
C {devices/lab_pin.sym} 1460 1110 0 0 {name=l70 lab=lg_n}
C {devices/lab_pin.sym} 1500 1080 1 0 {name=l71 lab=r62}
C {devices/lab_pin.sym} 1500 1110 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1310 0 0 {name=Mf62 w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1340 3 0 {name=l73 lab=r62}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l74 lab=hold}
C {devices/lab_pin.sym} 400 1280 1 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 400 1310 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1310 0 0 {name=M63 w=2u l=5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1340 3 0 {name=l77 lab=hs}
C {devices/lab_pin.sym} 580 1310 0 0 {name=l78 lab=vbk6}
C {devices/lab_pin.sym} 620 1280 1 0 {name=l79 lab=s63}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1310 0 0 {name=Me63 w=0.15u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1340 3 0 {name=l81 lab=s63}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l82 lab=lg_n}
C {devices/lab_pin.sym} 840 1280 1 0 {name=l83 lab=r63}
C {devices/lab_pin.sym} 840 1310 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1310 0 0 {name=Mf63 w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1340 3 0 {name=l85 lab=r63}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l86 lab=hold}
C {devices/lab_pin.sym} 1060 1280 1 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 1530 0 0 {name=M4 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 410 1560 3 0 {name=l89 lab=in}
C {devices/lab_pin.sym} 370 1530 0 0 {name=l90 lab=hnode}
C {devices/lab_pin.sym} 410 1500 1 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 410 1530 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1760 0 0 {name=Mhs w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1790 3 0 {name=l93 lab=hs}
C {devices/lab_pin.sym} 360 1760 0 0 {name=l94 lab=hold}
C {devices/lab_pin.sym} 400 1730 1 0 {name=l95 lab=hnode}
C {devices/lab_pin.sym} 400 1760 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 940 1760 0 0 {name=Chold w=18.2u l=18.2u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 940 1730 1 0 {name=l97 lab=hc}
C {devices/lab_pin.sym} 940 1790 3 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 2000 0 0 {name=M4r1 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 410 2030 3 0 {name=l99 lab=nc}
C {devices/lab_pin.sym} 370 2000 0 0 {name=l100 lab=hnode}
C {devices/lab_pin.sym} 410 1970 1 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 410 2000 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2000 0 0 {name=Mce w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1970 1 0 {name=l103 lab=nc}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l104 lab=prech}
C {devices/lab_pin.sym} 640 2030 3 0 {name=l105 lab=c1}
C {devices/lab_pin.sym} 640 2000 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 2000 0 0 {name=Mcs w=5.6u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 1970 1 0 {name=l107 lab=c1}
C {devices/lab_pin.sym} 810 2000 0 0 {name=l108 lab=vbk}
C {devices/lab_pin.sym} 850 2030 3 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 850 2000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2000 0 0 {name=Mce2 w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1970 1 0 {name=l111 lab=nc}
C {devices/lab_pin.sym} 1040 2000 0 0 {name=l112 lab=prech}
C {devices/lab_pin.sym} 1080 2030 3 0 {name=l113 lab=c2}
C {devices/lab_pin.sym} 1080 2000 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2000 0 0 {name=Mcg2 w=0.5u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 1 0 {name=l115 lab=c2}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l116 lab=lg}
C {devices/lab_pin.sym} 1280 2030 3 0 {name=l117 lab=c3}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 2000 0 0 {name=Mcs2 w=11.2u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1490 1970 1 0 {name=l119 lab=c3}
C {devices/lab_pin.sym} 1450 2000 0 0 {name=l120 lab=vbk}
C {devices/lab_pin.sym} 1490 2030 3 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1490 2000 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2220 0 0 {name=Mpd w=0.3u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2250 3 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 340 2220 0 0 {name=l124 lab=nc}
C {devices/lab_pin.sym} 380 2190 1 0 {name=l125 lab=hnode}
C {devices/lab_pin.sym} 380 2220 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2480 0 0 {name=Mkd w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2510 3 0 {name=l127 lab=kr}
C {devices/lab_pin.sym} 340 2480 0 0 {name=l128 lab=kr}
C {devices/lab_pin.sym} 380 2450 1 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 2480 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 2480 0 0 {name=Mks w=4u l=5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 590 2450 1 0 {name=l131 lab=kr}
C {devices/lab_pin.sym} 550 2480 0 0 {name=l132 lab=vbk}
C {devices/lab_pin.sym} 590 2510 3 0 {name=l133 lab=kq}
C {devices/lab_pin.sym} 590 2480 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 2680 0 0 {name=Mkq w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 410 2650 1 0 {name=l135 lab=kq}
C {devices/lab_pin.sym} 370 2680 0 0 {name=l136 lab=prech}
C {devices/lab_pin.sym} 410 2710 3 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 410 2680 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 2680 0 0 {name=Mkw w=0.15u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 650 2710 3 0 {name=l139 lab=kr}
C {devices/lab_pin.sym} 610 2680 0 0 {name=l140 lab=hold_n}
C {devices/lab_pin.sym} 650 2650 1 0 {name=l141 lab=hs}
C {devices/lab_pin.sym} 650 2680 0 1 {name=l142 lab=vdd}
T {series rhigh, 0.18 Mohm, puts a zero near 0.1 us into the hold loop} 1200 1650 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 1760 0 0 {name=Rz w=0.5u l=60u model=rhigh body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1200 1730 1 0 {name=l201 lab=hnode}
C {devices/lab_pin.sym} 1200 1790 3 0 {name=l202 lab=hc}
T {Acquisition boost} 300 3050 0 0 0.35 0.35 {}
T {ten units in one pair, fingers of the unit pair, vref side returned to out} 300 3070 0 0 0.35 0.35 {}
T {so that both drains sit where the unit drains do and the boost settles on the unit null} 300 3090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3180 0 0 {name=Mba w=3u l=1u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 3150 1 0 {name=l203 lab=sense}
C {devices/lab_pin.sym} 360 3180 0 0 {name=l204 lab=vref}
C {devices/lab_pin.sym} 400 3210 3 0 {name=l205 lab=tb}
C {devices/lab_pin.sym} 400 3180 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 3180 0 0 {name=Mbb w=3u l=1u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 3150 1 0 {name=l207 lab=hb}
C {devices/lab_pin.sym} 590 3180 0 0 {name=l208 lab=sense}
C {devices/lab_pin.sym} 630 3210 3 0 {name=l209 lab=tb}
C {devices/lab_pin.sym} 630 3180 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 3180 0 0 {name=Mbs w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 3150 1 0 {name=l211 lab=tb}
C {devices/lab_pin.sym} 810 3180 0 0 {name=l212 lab=on}
C {devices/lab_pin.sym} 850 3210 3 0 {name=l213 lab=kb}
C {devices/lab_pin.sym} 850 3180 0 1 {name=l214 lab=vss}
T {ten tails and ten M6, 2 um fingers as in the units} 960 3150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3180 0 0 {name=Mbk w=20u l=5u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 3150 1 0 {name=l215 lab=kb}
C {devices/lab_pin.sym} 1040 3180 0 0 {name=l216 lab=vbk}
C {devices/lab_pin.sym} 1080 3210 3 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1080 3180 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3180 0 0 {name=M6b w=20u l=5u ng=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 3210 3 0 {name=l219 lab=hb}
C {devices/lab_pin.sym} 1260 3180 0 0 {name=l220 lab=vbk6}
C {devices/lab_pin.sym} 1300 3150 1 0 {name=l221 lab=s6b}
C {devices/lab_pin.sym} 1300 3180 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3180 0 0 {name=M6bs w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3210 3 0 {name=l223 lab=s6b}
C {devices/lab_pin.sym} 1480 3180 0 0 {name=l224 lab=off}
C {devices/lab_pin.sym} 1520 3150 1 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1520 3180 0 1 {name=l226 lab=vdd}
T {boost output steered onto the hold node during acquisition, parked otherwise} 300 3300 0 0 0.35 0.35 {}
T {transmission gate with a half-size PMOS dummy and a double-size NMOS dummy: the drawn acq wiring couples about 0.5 fF more to the node than acq_n, and with a full-size NMOS dummy the release left the drawn cell's node 0.5 to 0.6 mV low} 300 3320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3410 0 0 {name=Msb w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 3440 3 0 {name=l227 lab=hnode}
C {devices/lab_pin.sym} 360 3410 0 0 {name=l228 lab=acq_n}
C {devices/lab_pin.sym} 400 3380 1 0 {name=l229 lab=hb}
C {devices/lab_pin.sym} 400 3410 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 3410 0 0 {name=Msbn w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 3380 1 0 {name=l231 lab=hb}
C {devices/lab_pin.sym} 590 3410 0 0 {name=l232 lab=acq}
C {devices/lab_pin.sym} 630 3440 3 0 {name=l233 lab=hnode}
C {devices/lab_pin.sym} 630 3410 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 3410 0 0 {name=Msdp w=0.15u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 850 3440 3 0 {name=l235 lab=hnode}
C {devices/lab_pin.sym} 810 3410 0 0 {name=l236 lab=acq}
C {devices/lab_pin.sym} 850 3380 1 0 {name=l237 lab=hnode}
C {devices/lab_pin.sym} 850 3410 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3410 0 0 {name=Msdn w=0.6u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 3380 1 0 {name=l239 lab=hnode}
C {devices/lab_pin.sym} 1040 3410 0 0 {name=l240 lab=acq_n}
C {devices/lab_pin.sym} 1080 3440 3 0 {name=l241 lab=hnode}
C {devices/lab_pin.sym} 1080 3410 0 1 {name=l242 lab=vss}
T {parking node, an M4 replica at two units, near the hold voltage so the switch-on kick is small} 300 3490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3590 0 0 {name=Mbp w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 3620 3 0 {name=l243 lab=kd}
C {devices/lab_pin.sym} 360 3590 0 0 {name=l244 lab=acq}
C {devices/lab_pin.sym} 400 3560 1 0 {name=l245 lab=hb}
C {devices/lab_pin.sym} 400 3590 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 3590 0 0 {name=Mdd w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 3620 3 0 {name=l247 lab=kd}
C {devices/lab_pin.sym} 590 3590 0 0 {name=l248 lab=kd}
C {devices/lab_pin.sym} 630 3560 1 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 630 3590 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 3590 0 0 {name=Mds w=4u l=5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 3560 1 0 {name=l251 lab=kd}
C {devices/lab_pin.sym} 810 3590 0 0 {name=l252 lab=vbk}
C {devices/lab_pin.sym} 850 3620 3 0 {name=l253 lab=ks}
C {devices/lab_pin.sym} 850 3590 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3590 0 0 {name=Mdq w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 3560 1 0 {name=l255 lab=ks}
C {devices/lab_pin.sym} 1040 3590 0 0 {name=l256 lab=on}
C {devices/lab_pin.sym} 1080 3620 3 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1080 3590 0 1 {name=l258 lab=vss}
T {Feedback clamp, acquisition only, on its own out pin: the Krummenacher sense input carries only the pairs} 300 3720 0 0 0.35 0.35 {}
T {diodes between out and in carry a large leakage error, so in stays near its operating point; short diodes, whose higher threshold passes almost nothing at the 20 to 25 mV between in and out at fast_hot (0.5 um diodes passed enough there to put the hold node 1 mV low at the end of acquisition)} 300 3740 0 0 0.25 0.25 {}
T {and the boost does not wind up; half-size dummy on in} 300 3760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3850 0 0 {name=Mcu w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 3820 1 0 {name=l259 lab=out}
C {devices/lab_pin.sym} 360 3850 0 0 {name=l260 lab=out}
C {devices/lab_pin.sym} 400 3880 3 0 {name=l261 lab=cu}
C {devices/lab_pin.sym} 400 3850 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 3850 0 0 {name=Mcus w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 3820 1 0 {name=l263 lab=cu}
C {devices/lab_pin.sym} 590 3850 0 0 {name=l264 lab=acq}
C {devices/lab_pin.sym} 630 3880 3 0 {name=l265 lab=in}
C {devices/lab_pin.sym} 630 3850 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 3850 0 0 {name=Mcd w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 3820 1 0 {name=l267 lab=in}
C {devices/lab_pin.sym} 810 3850 0 0 {name=l268 lab=in}
C {devices/lab_pin.sym} 850 3880 3 0 {name=l269 lab=cd}
C {devices/lab_pin.sym} 850 3850 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3850 0 0 {name=Mcds w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 3820 1 0 {name=l271 lab=cd}
C {devices/lab_pin.sym} 1040 3850 0 0 {name=l272 lab=acq}
C {devices/lab_pin.sym} 1080 3880 3 0 {name=l273 lab=out}
C {devices/lab_pin.sym} 1080 3850 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3850 0 0 {name=Mcdi w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 3820 1 0 {name=l275 lab=in}
C {devices/lab_pin.sym} 1260 3850 0 0 {name=l276 lab=acq_n}
C {devices/lab_pin.sym} 1300 3880 3 0 {name=l277 lab=in}
C {devices/lab_pin.sym} 1300 3850 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2000 0 0 {name=M4r2 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2030 3 0 {name=l400 lab=nc}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l401 lab=hnode}
C {devices/lab_pin.sym} 1720 1970 1 0 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l403 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2000 0 0 {name=M4r3 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2030 3 0 {name=l404 lab=nc}
C {devices/lab_pin.sym} 1880 2000 0 0 {name=l405 lab=hnode}
C {devices/lab_pin.sym} 1920 1970 1 0 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 1920 2000 0 1 {name=l407 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=M4r4 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2030 3 0 {name=l408 lab=nc}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l409 lab=hnode}
C {devices/lab_pin.sym} 2120 1970 1 0 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l411 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2000 0 0 {name=M4r5 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2030 3 0 {name=l412 lab=nc}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l413 lab=hnode}
C {devices/lab_pin.sym} 2320 1970 1 0 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 2320 2000 0 1 {name=l415 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=M4r6 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2030 3 0 {name=l416 lab=nc}
C {devices/lab_pin.sym} 2480 2000 0 0 {name=l417 lab=hnode}
C {devices/lab_pin.sym} 2520 1970 1 0 {name=l418 lab=vdd}
C {devices/lab_pin.sym} 2520 2000 0 1 {name=l419 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2000 0 0 {name=M4r7 w=0.15u l=10u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2030 3 0 {name=l420 lab=nc}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l421 lab=hnode}
C {devices/lab_pin.sym} 2720 1970 1 0 {name=l422 lab=vdd}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l423 lab=vdd}
