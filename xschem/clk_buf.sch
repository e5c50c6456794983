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
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l5 lab=in}
C {lab_pin.sym} -200 -70 0 0 {name=l6 lab=in_x}
T {54 ff} -180 -110 0 0 0.2 0.2 {}
T {the input is recentred on the first trip point because the taper} -200 -200 0 0 0.2 0.2 {}
T {turns a few percent of duty error at its input into ten or more} -200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -200 130 0 0 {name=l8 lab=in_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=in_x}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
T {taper of about 2.2} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=in_x}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 620 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M5 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l25 lab=x3}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 1020 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l28 lab=vdd}
T {nmos set for 50 % at tt} 1040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6 l=0.13u w=10.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l29 lab=x3}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 1020 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M7 l=0.13u w=53u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1380 -100 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 1420 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -100 0 0 {name=l36 lab=vdd}
T {p/n of 2.4 keeps the duty cycle near 50 %} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M8 l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 100 0 0 {name=l38 lab=x3}
C {lab_pin.sym} 1420 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1800 30 0 0 {name=l42 lab=vss}
T {wire load, 15 ff} 1820 -10 0 0 0.2 0.2 {}
