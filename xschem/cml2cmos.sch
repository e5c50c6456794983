v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -800 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=vss}
T {input pair} -800 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -100 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -700 -130 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -700 -70 0 0 {name=l7 lab=g1}
T {about 96 ff, keeps the tank swing on the gate} -680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=l8 lab=inn}
C {lab_pin.sym} -400 -70 0 0 {name=l9 lab=g2}
C {sg13g2_pr/rppd.sym} -700 100 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 70 0 0 {name=l10 lab=g1}
C {lab_pin.sym} -700 130 0 0 {name=l11 lab=dn}
T {gate bias from own drain} -680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l12 lab=g2}
C {lab_pin.sym} -400 130 0 0 {name=l13 lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 0 {name=l14 lab=dn}
C {lab_pin.sym} -720 300 0 0 {name=l15 lab=g1}
C {lab_pin.sym} -680 330 0 0 {name=l16 lab=tail}
C {lab_pin.sym} -680 300 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l18 lab=dp}
C {lab_pin.sym} -420 300 0 0 {name=l19 lab=g2}
C {lab_pin.sym} -380 330 0 0 {name=l20 lab=tail}
C {lab_pin.sym} -380 300 0 0 {name=l21 lab=vss}
C {sg13g2_pr/rppd.sym} -650 500 0 0 {name=R3 w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 470 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -650 530 0 0 {name=l23 lab=dn}
T {swing of about 0.7 v at tt} -630 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 500 0 0 {name=R4 w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 470 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -350 530 0 0 {name=l25 lab=dp}
C {sg13g2_pr/rppd.sym} -500 700 0 0 {name=R5 w=2u l=0.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 670 0 0 {name=l26 lab=tail}
C {lab_pin.sym} -500 730 0 0 {name=l27 lab=vss}
T {short tail, the gate bias sets the current} -480 690 0 0 0.2 0.2 {}
T {self-biased first inverter} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l28 lab=dn}
C {lab_pin.sym} 0 -70 0 0 {name=l29 lab=ga}
T {ac coupling, 24 ff} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R6 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 0 130 0 0 {name=l31 lab=ga}
T {holds ga at the trip point} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l32 lab=a1}
C {lab_pin.sym} 180 -100 0 0 {name=l33 lab=ga}
C {lab_pin.sym} 220 -130 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l35 lab=vdd}
T {large against its load for gain} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l36 lab=a1}
C {lab_pin.sym} 180 100 0 0 {name=l37 lab=ga}
C {lab_pin.sym} 220 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l39 lab=vss}
T {sharpening chain} 600 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l40 lab=a2}
C {lab_pin.sym} 580 -100 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 620 -130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l43 lab=vdd}
T {fanout under one} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l44 lab=a2}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 620 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l48 lab=a3}
C {lab_pin.sym} 980 -100 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1020 -130 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l52 lab=a3}
C {lab_pin.sym} 980 100 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 1020 130 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l56 lab=a4}
C {lab_pin.sym} 1380 -100 0 0 {name=l57 lab=a3}
C {lab_pin.sym} 1420 -130 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1420 -100 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l60 lab=a4}
C {lab_pin.sym} 1380 100 0 0 {name=l61 lab=a3}
C {lab_pin.sym} 1420 130 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l63 lab=vss}
T {output} 1800 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M11 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l64 lab=out}
C {lab_pin.sym} 1780 -100 0 0 {name=l65 lab=a4}
C {lab_pin.sym} 1820 -130 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l67 lab=vdd}
T {ratio trimmed for duty at tt} 1840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1780 100 0 0 {name=l69 lab=a4}
C {lab_pin.sym} 1820 130 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l71 lab=vss}
T {drives about 30 ff} 1840 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C4 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l72 lab=out}
C {lab_pin.sym} 2200 30 0 0 {name=l73 lab=vss}
T {wire load, 15 ff} 2220 -10 0 0 0.2 0.2 {}
