v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {csa_core.sch    Telescopic-cascode CSA core} 0 -80 0 0 0.6 0.6 {}
T {input, 6 uA in weak inversion for gm
near 140 uS; 6 x 0.25 um, so less gate
on the input node than 10 x 0.2 um
for the charge gain, with VGS still
above the Krummenacher tail} 480 40 0 0 0.25 0.25 {}
T {NMOS cascode, long for gm ro near 20,
wide for a low saturation voltage under
the baseline at fast_hot} 1000 40 0 0 0.25 0.25 {}
T {PMOS cascode} 490 240 0 0 0.25 0.25 {}
T {load, 7 uA, moderate inversion so two
PMOS fit under 0.3 V at slow_cold} 1010 240 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=vcp}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 70 0 0 {name=M1 w=6u l=0.25u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 40 1 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 340 70 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 380 100 3 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 380 70 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 70 0 0 {name=M2 w=16u l=2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 40 1 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 860 70 0 0 {name=l6 lab=vcn}
C {devices/lab_pin.sym} 900 100 3 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 900 70 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 270 0 0 {name=M3 w=8u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 390 300 3 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 350 270 0 0 {name=l10 lab=vcp}
C {devices/lab_pin.sym} 390 240 1 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 390 270 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 270 0 0 {name=M5 w=14u l=1u ng=7 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 300 3 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 870 270 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 910 240 1 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 910 270 0 1 {name=l16 lab=vdd}
