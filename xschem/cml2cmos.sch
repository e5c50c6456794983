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
C {sg13g2_pr/cap_cmim.sym} -700 -100 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -700 -130 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -700 -70 0 0 {name=l7 lab=g1}
T {54 ff, five times the gate it drives} -680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=l8 lab=inn}
C {lab_pin.sym} -400 -70 0 0 {name=l9 lab=g2}
C {sg13g2_pr/rppd.sym} -700 100 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 70 0 0 {name=l10 lab=g1}
C {lab_pin.sym} -700 130 0 0 {name=l11 lab=dn}
T {bias from own drain, 0.6 ns} -680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l12 lab=g2}
C {lab_pin.sym} -400 130 0 0 {name=l13 lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 0 {name=l14 lab=dn}
C {lab_pin.sym} -720 300 0 0 {name=l15 lab=g1}
C {lab_pin.sym} -680 330 0 0 {name=l16 lab=tail}
C {lab_pin.sym} -680 300 0 0 {name=l17 lab=vss}
T {fully switched by the tank} -660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l18 lab=dp}
C {lab_pin.sym} -420 300 0 0 {name=l19 lab=g2}
C {lab_pin.sym} -380 330 0 0 {name=l20 lab=tail}
C {lab_pin.sym} -380 300 0 0 {name=l21 lab=vss}
C {sg13g2_pr/rppd.sym} -650 500 0 0 {name=R3 w=2u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 470 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -650 530 0 0 {name=l23 lab=dn}
T {about 0.75 v swing at tt} -630 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 500 0 0 {name=R4 w=2u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 470 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -350 530 0 0 {name=l25 lab=dp}
C {sg13g2_pr/rppd.sym} -500 700 0 0 {name=R5 w=4u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 670 0 0 {name=l26 lab=tail}
C {lab_pin.sym} -500 730 0 0 {name=l27 lab=vss}
T {low tail keeps the drains low} -480 690 0 0 0.2 0.2 {}
T {first self-biased inverter} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l28 lab=dp}
C {lab_pin.sym} 0 -70 0 0 {name=l29 lab=in_a}
T {54 ff against about 9 ff of gate} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R6 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l30 lab=a}
C {lab_pin.sym} 0 130 0 0 {name=l31 lab=in_a}
T {holds in_a at the trip point} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l32 lab=a}
C {lab_pin.sym} 180 -100 0 0 {name=l33 lab=in_a}
C {lab_pin.sym} 220 -130 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l35 lab=vdd}
T {wide against its load for swing} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l36 lab=a}
C {lab_pin.sym} 180 100 0 0 {name=l37 lab=in_a}
C {lab_pin.sym} 220 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l40 lab=b}
C {lab_pin.sym} 580 -100 0 0 {name=l41 lab=a}
C {lab_pin.sym} 620 -130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l43 lab=vdd}
T {fanout of one half} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l44 lab=b}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=a}
C {lab_pin.sym} 620 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l47 lab=vss}
T {second self-biased inverter} 1000 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l48 lab=b}
C {lab_pin.sym} 1000 -70 0 0 {name=l49 lab=in_c}
T {96 ff} 1020 -110 0 0 0.2 0.2 {}
T {the second coupling recentres the signal on the next trip point} 1000 -200 0 0 0.2 0.2 {}
T {so the duty error of the first stages does not reach the output} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R7 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l50 lab=c}
C {lab_pin.sym} 1000 130 0 0 {name=l51 lab=in_c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l52 lab=c}
C {lab_pin.sym} 1180 -100 0 0 {name=l53 lab=in_c}
C {lab_pin.sym} 1220 -130 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l56 lab=c}
C {lab_pin.sym} 1180 100 0 0 {name=l57 lab=in_c}
C {lab_pin.sym} 1220 130 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l59 lab=vss}
T {output} 1600 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l60 lab=d}
C {lab_pin.sym} 1580 -100 0 0 {name=l61 lab=c}
C {lab_pin.sym} 1620 -130 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l63 lab=vdd}
T {fanout under one for swing} 1640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l64 lab=d}
C {lab_pin.sym} 1580 100 0 0 {name=l65 lab=c}
C {lab_pin.sym} 1620 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M11 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1980 -100 0 0 {name=l69 lab=d}
C {lab_pin.sym} 2020 -130 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2020 -100 0 0 {name=l71 lab=vdd}
T {drives 15 ff wire and 20 ff of clock gate} 2040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M12 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l72 lab=out}
C {lab_pin.sym} 1980 100 0 0 {name=l73 lab=d}
C {lab_pin.sym} 2020 130 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C5 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l76 lab=out}
C {lab_pin.sym} 2400 30 0 0 {name=l77 lab=vss}
T {wire load, 15 ff} 2420 -10 0 0 0.2 0.2 {}
