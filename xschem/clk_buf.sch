v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
T {close to the divider load} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
T {taper of about 2.5} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.13u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 820 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vdd}
T {wide pmos keeps x3 near 50 %} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l25 lab=x3}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 820 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M7 l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=x3}
C {lab_pin.sym} 1220 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l32 lab=vdd}
T {215 ff at 6.4 ghz, ratio trimmed for duty} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M8 l=0.13u w=16u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 1220 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=l38 lab=vss}
T {wire load, 15 ff} 1620 -10 0 0 0.2 0.2 {}
