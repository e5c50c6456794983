v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=clkp}
C {ipin.sym} -800 -380 0 0 {name=p2 lab=clkn}
C {opin.sym} -800 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -320 0 0 {name=p5 lab=ib}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -280 0 0 {name=p7 lab=vss}
T {bias and clock coupling} -800 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -800 -180 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -210 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -800 -150 0 0 {name=l2 lab=vb}
T {lifts the clock bias 0.3 v above vb} -780 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -180 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -180 0 0 {name=l3 lab=vb}
C {lab_pin.sym} -520 -210 0 0 {name=l4 lab=vb}
C {lab_pin.sym} -520 -150 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -520 -180 0 0 {name=l6 lab=vss}
T {takes the 20 ua, 1:28 to each tail} -500 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 -180 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -210 0 0 {name=l7 lab=clkp}
C {lab_pin.sym} -280 -150 0 0 {name=l8 lab=gp}
T {54 ff, four times the gates} -260 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -20 -180 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=gn}
C {sg13g2_pr/rppd.sym} 240 -180 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -210 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 240 -150 0 0 {name=l12 lab=gp}
T {clock gate bias, about 1.5 ns} 260 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -180 0 0 {name=R3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -210 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 500 -150 0 0 {name=l14 lab=gn}
T {the tank's common mode leaves no headroom for the stack, so the clock is ac-coupled} 2100 -240 0 0 0.2 0.2 {}
T {master latch, tracks while clkp is high} -800 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=M2 l=0.26u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 60 0 0 {name=l15 lab=vb}
C {lab_pin.sym} -780 30 0 0 {name=l16 lab=tail1}
C {lab_pin.sym} -780 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -780 60 0 0 {name=l18 lab=vss}
T {about 0.5 ma} -760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 60 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 60 0 0 {name=l19 lab=gp}
C {lab_pin.sym} -520 30 0 0 {name=l20 lab=track1}
C {lab_pin.sym} -520 90 0 0 {name=l21 lab=tail1}
C {lab_pin.sym} -520 60 0 0 {name=l22 lab=vss}
T {clock pair} -500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 60 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 60 0 0 {name=l23 lab=gn}
C {lab_pin.sym} -260 30 0 0 {name=l24 lab=hold1}
C {lab_pin.sym} -260 90 0 0 {name=l25 lab=tail1}
C {lab_pin.sym} -260 60 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 60 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 0 30 0 0 {name=l28 lab=q1n}
C {lab_pin.sym} 0 90 0 0 {name=l29 lab=track1}
C {lab_pin.sym} 0 60 0 0 {name=l30 lab=vss}
T {takes the slave inverted} 20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 260 30 0 0 {name=l32 lab=q1p}
C {lab_pin.sym} 260 90 0 0 {name=l33 lab=track1}
C {lab_pin.sym} 260 60 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l35 lab=q1p}
C {lab_pin.sym} 520 30 0 0 {name=l36 lab=q1n}
C {lab_pin.sym} 520 90 0 0 {name=l37 lab=hold1}
C {lab_pin.sym} 520 60 0 0 {name=l38 lab=vss}
T {hold pair as wide as the track pair} 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 60 0 0 {name=l39 lab=q1n}
C {lab_pin.sym} 780 30 0 0 {name=l40 lab=q1p}
C {lab_pin.sym} 780 90 0 0 {name=l41 lab=hold1}
C {lab_pin.sym} 780 60 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 60 0 0 {name=R4 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 90 0 0 {name=l44 lab=q1p}
T {about 0.45 v swing} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 60 0 0 {name=R5 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 90 0 0 {name=l46 lab=q1n}
T {slave latch, tracks while clkn is high} -800 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 300 0 0 {name=M9 l=0.26u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 300 0 0 {name=l47 lab=vb}
C {lab_pin.sym} -780 270 0 0 {name=l48 lab=tail2}
C {lab_pin.sym} -780 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -780 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 300 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 300 0 0 {name=l51 lab=gn}
C {lab_pin.sym} -520 270 0 0 {name=l52 lab=track2}
C {lab_pin.sym} -520 330 0 0 {name=l53 lab=tail2}
C {lab_pin.sym} -520 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 300 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 300 0 0 {name=l55 lab=gp}
C {lab_pin.sym} -260 270 0 0 {name=l56 lab=hold2}
C {lab_pin.sym} -260 330 0 0 {name=l57 lab=tail2}
C {lab_pin.sym} -260 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 300 0 0 {name=l59 lab=q1p}
C {lab_pin.sym} 0 270 0 0 {name=l60 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l61 lab=track2}
C {lab_pin.sym} 0 300 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l63 lab=q1n}
C {lab_pin.sym} 260 270 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 260 330 0 0 {name=l65 lab=track2}
C {lab_pin.sym} 260 300 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 520 270 0 0 {name=l68 lab=outn}
C {lab_pin.sym} 520 330 0 0 {name=l69 lab=hold2}
C {lab_pin.sym} 520 300 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 780 270 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 780 330 0 0 {name=l73 lab=hold2}
C {lab_pin.sym} 780 300 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 300 0 0 {name=R6 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l76 lab=outp}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=R7 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 330 0 0 {name=l78 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1540 300 0 0 {name=C3 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1540 330 0 0 {name=l80 lab=vss}
T {wire load, 15 ff} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C4 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1800 330 0 0 {name=l82 lab=vss}
