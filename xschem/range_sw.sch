v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {range_sw.sch    Feedback capacitor range switch and reset} 0 -80 0 0 0.6 0.6 {}
T {fixed unit, 1.95 um square gives 6 fF
with its perimeter} 840 30 0 0 0.25 0.25 {}
T {low-gain units, 12 fF} 300 190 0 0 0.35 0.35 {}
T {T-switch, long channels keep a low threshold at slow_cold, Ron x 12 fF under 0.5 ns} 300 410 0 0 0.35 0.35 {}
T {shunts ground the off units in high gain} 300 630 0 0 0.35 0.35 {}
T {reset, small so that its channel charge
moves out by little at release} 500 880 0 0 0.25 0.25 {}
T {half-size dummy on in takes back the
share of that charge left on in} 1050 880 0 0 0.25 0.25 {}
T {out clamp while gated} 490 1080 0 0 0.25 0.25 {}
T {decode, low gain only for low_gain=1 and low_gain_n=0, minimum devices} 300 1240 0 0 0.35 0.35 {}
T {lg held low while gated: the T-switch gates leak some 7 nA at fast_hot with in below vss} 1300 1440 0 0 0.25 0.25 {}
T {wire-load estimates} 300 1680 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=low_gain}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=low_gain_n}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=hold}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=hold_n}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=off}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=lg}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=lg_n}
C {sg13g2_pr/cap_cmim.sym} 720 60 0 0 {name=Cf0 w=1.95u l=1.95u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 30 1 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 720 90 3 0 {name=l2 lab=out}
C {sg13g2_pr/cap_cmim.sym} 720 280 0 0 {name=Cf1 w=1.95u l=1.95u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 250 1 0 {name=l3 lab=cap}
C {devices/lab_pin.sym} 720 310 3 0 {name=l4 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1280 280 0 0 {name=Cf2 w=1.95u l=1.95u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 1 0 {name=l5 lab=cap}
C {devices/lab_pin.sym} 1280 310 3 0 {name=l6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=Ms1 w=1u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 470 1 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 340 500 0 0 {name=l8 lab=lg}
C {devices/lab_pin.sym} 380 530 3 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 380 500 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=Ms2 w=1u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 470 1 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 540 500 0 0 {name=l12 lab=lg}
C {devices/lab_pin.sym} 580 530 3 0 {name=l13 lab=cap}
C {devices/lab_pin.sym} 580 500 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=Mg1 w=0.3u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 690 1 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 360 720 0 0 {name=l16 lab=lg_n}
C {devices/lab_pin.sym} 400 750 3 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 400 720 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=Mg2 w=0.3u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 690 1 0 {name=l19 lab=cap}
C {devices/lab_pin.sym} 580 720 0 0 {name=l20 lab=lg_n}
C {devices/lab_pin.sym} 620 750 3 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 720 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 910 0 0 {name=Mrst w=0.3u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 880 1 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 360 910 0 0 {name=l24 lab=hold}
C {devices/lab_pin.sym} 400 940 3 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 400 910 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 910 0 0 {name=Mrsd w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 950 880 1 0 {name=l27 lab=in}
C {devices/lab_pin.sym} 910 910 0 0 {name=l28 lab=hold_n}
C {devices/lab_pin.sym} 950 940 3 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 950 910 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 1110 0 0 {name=Mclp w=0.3u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 390 1080 1 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 350 1110 0 0 {name=l32 lab=off}
C {devices/lab_pin.sym} 390 1140 3 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 390 1110 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1330 0 0 {name=Mi1p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1360 3 0 {name=l35 lab=lgb}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l36 lab=low_gain}
C {devices/lab_pin.sym} 440 1300 1 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1330 0 0 {name=Mi1n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1300 1 0 {name=l39 lab=lgb}
C {devices/lab_pin.sym} 660 1330 0 0 {name=l40 lab=low_gain}
C {devices/lab_pin.sym} 700 1360 3 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1330 0 0 {name=Mo1p w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 1360 3 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 870 1330 0 0 {name=l44 lab=lgb}
C {devices/lab_pin.sym} 910 1300 1 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 910 1330 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1330 0 0 {name=Mo2p w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1190 1360 3 0 {name=l47 lab=n2}
C {devices/lab_pin.sym} 1150 1330 0 0 {name=l48 lab=low_gain_n}
C {devices/lab_pin.sym} 1190 1300 1 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 1190 1330 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1330 0 0 {name=Mo1n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1300 1 0 {name=l51 lab=lg}
C {devices/lab_pin.sym} 1360 1330 0 0 {name=l52 lab=lgb}
C {devices/lab_pin.sym} 1400 1360 3 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1540 0 0 {name=Mo2n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1510 1 0 {name=l55 lab=lg}
C {devices/lab_pin.sym} 420 1540 0 0 {name=l56 lab=low_gain_n}
C {devices/lab_pin.sym} 460 1570 3 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 460 1540 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1540 0 0 {name=Mi2p w=0.3u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 3 0 {name=l59 lab=lg_n}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l60 lab=lg}
C {devices/lab_pin.sym} 660 1510 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=Mi2n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 1 0 {name=l63 lab=lg_n}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l64 lab=lg}
C {devices/lab_pin.sym} 860 1570 3 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 320 1770 0 0 {name=Cwire_cap value=1f lvs_ignore=true}
C {devices/lab_pin.sym} 320 1740 1 0 {name=l67 lab=cap}
C {devices/lab_pin.sym} 320 1800 3 0 {name=l68 lab=vss}
C {devices/capa.sym} 450 1770 0 0 {name=Cwire_mid value=0.5f lvs_ignore=true}
C {devices/lab_pin.sym} 450 1740 1 0 {name=l69 lab=mid}
C {devices/lab_pin.sym} 450 1800 3 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1540 0 0 {name=Mo3p w=0.6u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 3 0 {name=l71 lab=lg}
C {devices/lab_pin.sym} 1360 1540 0 0 {name=l72 lab=off}
C {devices/lab_pin.sym} 1400 1510 1 0 {name=l73 lab=n2}
C {devices/lab_pin.sym} 1400 1540 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1540 0 0 {name=Mo3n w=0.15u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 1510 1 0 {name=l75 lab=lg}
C {devices/lab_pin.sym} 1560 1540 0 0 {name=l76 lab=off}
C {devices/lab_pin.sym} 1600 1570 3 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1600 1540 0 1 {name=l78 lab=vss}
