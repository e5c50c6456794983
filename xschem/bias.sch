v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=vco_en}
C {ipin.sym} -900 -580 0 0 {name=p2 lab=outp}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=outn}
C {opin.sym} -900 -540 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -900 -520 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -900 -500 0 0 {name=p6 lab=ib_div}
C {opin.sym} -900 -480 0 0 {name=p7 lab=ib_conv}
C {opin.sym} -900 -460 0 0 {name=p8 lab=ib_out}
C {opin.sym} -900 -440 0 0 {name=p9 lab=vbdeg}
C {opin.sym} -900 -420 0 0 {name=p10 lab=vbv1}
C {opin.sym} -900 -400 0 0 {name=p11 lab=vbv2}
C {opin.sym} -900 -380 0 0 {name=p12 lab=vbv3}
C {opin.sym} -900 -360 0 0 {name=p13 lab=vbv4}
C {opin.sym} -900 -340 0 0 {name=p14 lab=vbv5}
C {opin.sym} -900 -320 0 0 {name=p15 lab=vmid}
C {iopin.sym} -900 -300 0 0 {name=p16 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p17 lab=vss}
T {enable} -800 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -300 0 0 {name=l1 lab=vco_en}
C {lab_pin.sym} -780 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -270 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} -780 -300 0 0 {name=l4 lab=vdd}
T {logic inverter} -750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -50 0 0 {name=l5 lab=vco_en}
C {lab_pin.sym} -780 -80 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} -780 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -50 0 0 {name=l8 lab=vss}
T {logic inverter} -750 -70 0 0 0.2 0.2 {}
T {threshold reference, always on, gates the switched mirrors} -100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -80 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -80 -270 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} -80 -300 0 0 {name=l12 lab=vdd}
T {low vsg at 1.14 v, short to keep pbias fast} -50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -50 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} -80 -80 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -80 -20 0 0 {name=l15 lab=follow}
C {lab_pin.sym} -80 -50 0 0 {name=l16 lab=vdd}
T {same as the diode} -50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l17 lab=follow}
C {lab_pin.sym} -80 170 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} -80 230 0 0 {name=l19 lab=vref}
C {lab_pin.sym} -80 200 0 0 {name=l20 lab=vss}
T {weak inversion keeps follow low} -50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 450 0 0 {name=l21 lab=vref}
C {lab_pin.sym} -80 420 0 0 {name=l22 lab=follow}
C {lab_pin.sym} -80 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -80 450 0 0 {name=l24 lab=vss}
T {zero-tc vgs of 0.45 v at 20 ua} -50 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1 w=0.5u l=44.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 400 -270 0 0 {name=l26 lab=vss}
T {22.7 kohm, 20 ua at the zero-tc vgs} 450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 420 -20 0 0 {name=l29 lab=startup}
C {lab_pin.sym} 420 -50 0 0 {name=l30 lab=vdd}
T {about 2 ua pull-up} 450 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 420 170 0 0 {name=l32 lab=startup}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
T {overrides the pull-up once vref is up} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l35 lab=startup}
C {lab_pin.sym} 420 420 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 420 480 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 420 450 0 0 {name=l38 lab=vss}
T {kick into r1, fades as vref rises} 450 430 0 0 0.2 0.2 {}
T {switched gate line} 1800 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l45 lab=vco_en}
C {lab_pin.sym} 1820 -330 0 0 {name=l46 lab=pout}
C {lab_pin.sym} 1820 -270 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1820 -300 0 0 {name=l48 lab=vss}
T {pass gate, no dc current} 1850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -50 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 0 {name=l49 lab=en_n}
C {lab_pin.sym} 1820 -80 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1820 -20 0 0 {name=l51 lab=pout}
C {lab_pin.sym} 1820 -50 0 0 {name=l52 lab=vdd}
T {pass gate} 1850 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l53 lab=vco_en}
C {lab_pin.sym} 1820 170 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=pout}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vdd}
T {mirrors off in standby} 1850 180 0 0 0.2 0.2 {}
T {current outputs} 2500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=M13 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -300 0 0 {name=l57 lab=pout}
C {lab_pin.sym} 2520 -330 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2520 -270 0 0 {name=l59 lab=ib_cp}
C {lab_pin.sym} 2520 -300 0 0 {name=l60 lab=vdd}
T {same as the diode, 20 ua} 2550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -50 0 0 {name=M14 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -50 0 0 {name=l61 lab=pout}
C {lab_pin.sym} 2520 -80 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2520 -20 0 0 {name=l63 lab=ib_ota}
C {lab_pin.sym} 2520 -50 0 0 {name=l64 lab=vdd}
T {half the diode, 10 ua} 2550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=M32 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l65 lab=pout}
C {lab_pin.sym} 2520 170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2520 230 0 0 {name=l67 lab=ib_div}
C {lab_pin.sym} 2520 200 0 0 {name=l68 lab=vdd}
T {20 ua} 2550 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 450 0 0 {name=M33 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 450 0 0 {name=l69 lab=pout}
C {lab_pin.sym} 2520 420 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2520 480 0 0 {name=l71 lab=ib_conv}
C {lab_pin.sym} 2520 450 0 0 {name=l72 lab=vdd}
T {20 ua} 2550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M34 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l73 lab=pout}
C {lab_pin.sym} 3020 -330 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3020 -270 0 0 {name=l75 lab=ib_out}
C {lab_pin.sym} 3020 -300 0 0 {name=l76 lab=vdd}
T {20 ua} 3050 -320 0 0 0.2 0.2 {}
T {varactor bias ladder} 3700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=M15 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -300 0 0 {name=l77 lab=en_n}
C {lab_pin.sym} 3720 -330 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 3720 -270 0 0 {name=l79 lab=vbv5}
C {lab_pin.sym} 3720 -300 0 0 {name=l80 lab=vdd}
T {about 50 ohm, 5 mv at the ladder current} 3750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 -50 0 0 {name=R4 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -80 0 0 {name=l81 lab=vbv5}
C {lab_pin.sym} 3700 -20 0 0 {name=l82 lab=vbv4}
T {2 kohm a step, 100 ua. The taps carry no decoupling, because the ladder is switched with vco_en and must settle well inside the 50 ns wake} 3750 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 200 0 0 {name=R5 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 170 0 0 {name=l83 lab=vbv4}
C {lab_pin.sym} 3700 230 0 0 {name=l84 lab=vbv3}
C {sg13g2_pr/rppd.sym} 3700 450 0 0 {name=R6 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 420 0 0 {name=l85 lab=vbv3}
C {lab_pin.sym} 3700 480 0 0 {name=l86 lab=vbv2}
C {sg13g2_pr/rppd.sym} 4200 -300 0 0 {name=R7 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -330 0 0 {name=l87 lab=vbv2}
C {lab_pin.sym} 4200 -270 0 0 {name=l88 lab=vbv1}
C {sg13g2_pr/rppd.sym} 4200 -50 0 0 {name=R8 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -80 0 0 {name=l89 lab=vbv1}
C {lab_pin.sym} 4200 -20 0 0 {name=l90 lab=ladder_low}
C {sg13g2_pr/rppd.sym} 4200 200 0 0 {name=R9 w=2u l=15.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 170 0 0 {name=l91 lab=ladder_low}
C {lab_pin.sym} 4200 230 0 0 {name=l92 lab=vss}
T {sink bias} 4900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -300 0 0 {name=M16 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=l93 lab=pout}
C {lab_pin.sym} 4920 -330 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 4920 -270 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 4920 -300 0 0 {name=l96 lab=vdd}
T {10 ua} 4950 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -50 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -50 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 4920 -80 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 4920 -20 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 4920 -50 0 0 {name=l100 lab=vss}
T {sink diode} 4950 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 200 0 0 {name=l101 lab=en_n}
C {lab_pin.sym} 4920 170 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 4920 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4920 200 0 0 {name=l104 lab=vss}
T {cleared in standby} 4950 180 0 0 0.2 0.2 {}
T {tank peak detector} 5600 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -300 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -300 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 5620 -330 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 5620 -270 0 0 {name=l107 lab=peak}
C {lab_pin.sym} 5620 -300 0 0 {name=l108 lab=vss}
T {conducts near the crest, 3 ff on the tank} 5650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -50 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -50 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 5620 -80 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 5620 -20 0 0 {name=l111 lab=peak}
C {lab_pin.sym} 5620 -50 0 0 {name=l112 lab=vss}
T {conducts near the crest} 5650 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 200 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 170 0 0 {name=l113 lab=peak}
C {lab_pin.sym} 5600 230 0 0 {name=l114 lab=vss}
T {0.3 pf hold, droops 5 mv a cycle} 5650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 450 0 0 {name=R11 w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 420 0 0 {name=l115 lab=peak}
C {lab_pin.sym} 5600 480 0 0 {name=l116 lab=peak_mid}
T {amplitude reference, 16 kohm at 10 ua} 5650 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6100 -300 0 0 {name=R12 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6100 -330 0 0 {name=l117 lab=peak_mid}
C {lab_pin.sym} 6100 -270 0 0 {name=l118 lab=peak_low}
T {level shift for the pmos pair} 6150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -50 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 -50 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 6120 -80 0 0 {name=l120 lab=peak_low}
C {lab_pin.sym} 6120 -20 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 6120 -50 0 0 {name=l122 lab=vss}
T {10 ua} 6150 -70 0 0 0.2 0.2 {}
T {common-mode replica} 6800 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6800 -300 0 0 {name=R13 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6800 -330 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 6800 -270 0 0 {name=l124 lab=common}
T {21 kohm, 2 % of the tank loss} 6850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6800 -50 0 0 {name=R14 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6800 -80 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 6800 -20 0 0 {name=l126 lab=common}
C {sg13g2_pr/cap_cmim.sym} 6800 200 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 6800 170 0 0 {name=l127 lab=common}
C {lab_pin.sym} 6800 230 0 0 {name=l128 lab=vss}
T {filters the second harmonic} 6850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 450 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 450 0 0 {name=l129 lab=common}
C {lab_pin.sym} 6820 420 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 6820 480 0 0 {name=l131 lab=level}
C {lab_pin.sym} 6820 450 0 0 {name=l132 lab=vss}
T {two copies of one detector device} 6850 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -300 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -300 0 0 {name=l133 lab=common}
C {lab_pin.sym} 7320 -330 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 7320 -270 0 0 {name=l135 lab=level}
C {lab_pin.sym} 7320 -300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 7300 -50 0 0 {name=R15 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7300 -80 0 0 {name=l137 lab=level}
C {lab_pin.sym} 7300 -20 0 0 {name=l138 lab=level_low}
T {same shift as the detector} 7350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 200 0 0 {name=M37 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 200 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} 7320 170 0 0 {name=l140 lab=level_low}
C {lab_pin.sym} 7320 230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 7320 200 0 0 {name=l142 lab=vss}
T {10 ua} 7350 180 0 0 0.2 0.2 {}
T {amplitude amplifier} 8000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -300 0 0 {name=M22 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 -300 0 0 {name=l143 lab=pout}
C {lab_pin.sym} 8020 -330 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 8020 -270 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 8020 -300 0 0 {name=l146 lab=vdd}
T {20 ua tail} 8050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -50 0 0 {name=M23 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 -50 0 0 {name=l147 lab=peak_low}
C {lab_pin.sym} 8020 -80 0 0 {name=l148 lab=tail}
C {lab_pin.sym} 8020 -20 0 0 {name=l149 lab=mirror}
C {lab_pin.sym} 8020 -50 0 0 {name=l150 lab=tail}
T {pmos pair for inputs near 0.4 v} 8050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 200 0 0 {name=M24 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 200 0 0 {name=l151 lab=level_low}
C {lab_pin.sym} 8020 170 0 0 {name=l152 lab=tail}
C {lab_pin.sym} 8020 230 0 0 {name=l153 lab=amp_out}
C {lab_pin.sym} 8020 200 0 0 {name=l154 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 450 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7980 450 0 0 {name=l155 lab=mirror}
C {lab_pin.sym} 8020 420 0 0 {name=l156 lab=mirror}
C {lab_pin.sym} 8020 480 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 8020 450 0 0 {name=l158 lab=vss}
T {small, keeps the mirror pole high} 8050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 -300 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8480 -300 0 0 {name=l159 lab=mirror}
C {lab_pin.sym} 8520 -330 0 0 {name=l160 lab=amp_out}
C {lab_pin.sym} 8520 -270 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 8520 -300 0 0 {name=l162 lab=vss}
T {same as the diode} 8550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 -50 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8480 -50 0 0 {name=l163 lab=en_n}
C {lab_pin.sym} 8520 -80 0 0 {name=l164 lab=amp_out}
C {lab_pin.sym} 8520 -20 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 8520 -50 0 0 {name=l166 lab=vss}
T {cleared in standby} 8550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 200 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8480 200 0 0 {name=l167 lab=pout}
C {lab_pin.sym} 8520 170 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 8520 230 0 0 {name=l169 lab=vbdeg}
C {lab_pin.sym} 8520 200 0 0 {name=l170 lab=vdd}
T {20 ua second stage, pulls vbdeg up at rest} 8550 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 450 0 0 {name=M29 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8480 450 0 0 {name=l171 lab=amp_out}
C {lab_pin.sym} 8520 420 0 0 {name=l172 lab=vbdeg}
C {lab_pin.sym} 8520 480 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 8520 450 0 0 {name=l174 lab=vss}
T {density of the mirror} 8550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 9000 -300 0 0 {name=R10 w=0.5u l=9.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9000 -330 0 0 {name=l175 lab=vbdeg}
C {lab_pin.sym} 9000 -270 0 0 {name=l176 lab=miller}
T {about 1/gm of the second stage} 9050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9000 -50 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9000 -80 0 0 {name=l177 lab=miller}
C {lab_pin.sym} 9000 -20 0 0 {name=l178 lab=amp_out}
T {1 pf miller, a smaller one lets the loop relax} 9050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9000 200 0 0 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9000 170 0 0 {name=l179 lab=vbdeg}
C {lab_pin.sym} 9000 230 0 0 {name=l180 lab=vss}
T {0.2 pf against tank feedthrough} 9050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 450 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8980 450 0 0 {name=l181 lab=en_n}
C {lab_pin.sym} 9020 420 0 0 {name=l182 lab=vbdeg}
C {lab_pin.sym} 9020 480 0 0 {name=l183 lab=pmid}
C {lab_pin.sym} 9020 450 0 0 {name=l184 lab=vss}
T {holds vbdeg at pmid in standby, near its working level, so the core starts at once on wake. 1u for 0.5 v of drive at 0.7 v} 9050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 700 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 700 0 0 {name=l185 lab=vco_en}
C {lab_pin.sym} 9020 670 0 0 {name=l186 lab=pmid}
C {lab_pin.sym} 9020 730 0 0 {name=l187 lab=vbdeg}
C {lab_pin.sym} 9020 700 0 0 {name=l188 lab=vdd}
T {other half of the hold switch, twice the nmos for its mobility} 9050 680 0 0 0.2 0.2 {}
T {copy of the threshold reference for the vmid replica alone. On wake the mirrors' gate line lifts pbias by 0.2 v for about 50 ns, which would pull vmid and the preset filter down} 10000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -300 0 0 {name=M39 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9980 -300 0 0 {name=l189 lab=pmid}
C {lab_pin.sym} 10020 -330 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 10020 -270 0 0 {name=l191 lab=pmid}
C {lab_pin.sym} 10020 -300 0 0 {name=l192 lab=vdd}
T {same as m3, so pmid mirrors give the pump's 20 ua} 10050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -50 0 0 {name=M40 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9980 -50 0 0 {name=l193 lab=pmid}
C {lab_pin.sym} 10020 -80 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 10020 -20 0 0 {name=l195 lab=follow_mid}
C {lab_pin.sym} 10020 -50 0 0 {name=l196 lab=vdd}
T {same as m4} 10050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 200 0 0 {name=M41 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 200 0 0 {name=l197 lab=follow_mid}
C {lab_pin.sym} 10020 170 0 0 {name=l198 lab=pmid}
C {lab_pin.sym} 10020 230 0 0 {name=l199 lab=vref_mid}
C {lab_pin.sym} 10020 200 0 0 {name=l200 lab=vss}
T {same as m5} 10050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 450 0 0 {name=M42 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 450 0 0 {name=l201 lab=vref_mid}
C {lab_pin.sym} 10020 420 0 0 {name=l202 lab=follow_mid}
C {lab_pin.sym} 10020 480 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 10020 450 0 0 {name=l204 lab=vss}
T {same as m6} 10050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 10400 -300 0 0 {name=R16 w=0.5u l=44.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10400 -330 0 0 {name=l205 lab=vref_mid}
C {lab_pin.sym} 10400 -270 0 0 {name=l206 lab=vss}
T {same as r1} 10450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 -50 0 0 {name=M43 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 -50 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 10420 -80 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 10420 -20 0 0 {name=l209 lab=startup_mid}
C {lab_pin.sym} 10420 -50 0 0 {name=l210 lab=vdd}
T {start-up as m9, m10 and m12} 10450 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 200 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10380 200 0 0 {name=l211 lab=vref_mid}
C {lab_pin.sym} 10420 170 0 0 {name=l212 lab=startup_mid}
C {lab_pin.sym} 10420 230 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 10420 200 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 450 0 0 {name=M45 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10380 450 0 0 {name=l215 lab=startup_mid}
C {lab_pin.sym} 10420 420 0 0 {name=l216 lab=pmid}
C {lab_pin.sym} 10420 480 0 0 {name=l217 lab=vref_mid}
C {lab_pin.sym} 10420 450 0 0 {name=l218 lab=vss}
T {vmid from a replica of the pump's output stack, always on. Each edge node carries a 1/18 slice of the up source and of the down sink and settles where the two differ by a fixed share of the current. vmid is the mean of the two edge levels} 11000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 -300 0 0 {name=M46 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10980 -300 0 0 {name=l219 lab=pmid}
C {lab_pin.sym} 11020 -330 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 11020 -270 0 0 {name=l221 lab=ib_replica}
C {lab_pin.sym} 11020 -300 0 0 {name=l222 lab=vdd}
T {20 ua, as ib_cp} 11050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 -50 0 0 {name=M47 l=2u w=19.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10980 -50 0 0 {name=l223 lab=ib_replica}
C {lab_pin.sym} 11020 -80 0 0 {name=l224 lab=ib_replica}
C {lab_pin.sym} 11020 -20 0 0 {name=l225 lab=replica_reference_degen}
C {lab_pin.sym} 11020 -50 0 0 {name=l226 lab=vss}
T {copy of mbd} 11050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11000 200 0 0 {name=R17 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11000 170 0 0 {name=l227 lab=replica_reference_degen}
C {lab_pin.sym} 11000 230 0 0 {name=l228 lab=vss}
T {copy of rbd} 11050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 450 0 0 {name=M48 l=2u w=19.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10980 450 0 0 {name=l229 lab=ib_replica}
C {lab_pin.sym} 11020 420 0 0 {name=l230 lab=source_bias_replica}
C {lab_pin.sym} 11020 480 0 0 {name=l231 lab=replica_mirror_degen}
C {lab_pin.sym} 11020 450 0 0 {name=l232 lab=vss}
T {one finger of mbm} 11050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11500 -300 0 0 {name=R18 w=1u l=16.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11500 -330 0 0 {name=l233 lab=replica_mirror_degen}
C {lab_pin.sym} 11500 -270 0 0 {name=l234 lab=vss}
T {five times rbm. The replica resistors are 1 um wide and their lengths are set for the ratio, which holds within 0.7 % over the corners} 11550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11500 -50 0 0 {name=M49 l=0.8u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11480 -50 0 0 {name=l235 lab=source_bias_replica}
C {lab_pin.sym} 11520 -80 0 0 {name=l236 lab=replica_source_degen}
C {lab_pin.sym} 11520 -20 0 0 {name=l237 lab=source_bias_replica}
C {lab_pin.sym} 11520 -50 0 0 {name=l238 lab=vdd}
T {one finger of mbp} 11550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11500 200 0 0 {name=R19 w=1u l=12.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11500 170 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 11500 230 0 0 {name=l240 lab=replica_source_degen}
T {five times rbp} 11550 180 0 0 0.2 0.2 {}
T {low edge} 12000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 12000 -300 0 0 {name=M50 l=0.8u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11980 -300 0 0 {name=l241 lab=source_bias_replica}
C {lab_pin.sym} 12020 -330 0 0 {name=l242 lab=low_source_degen}
C {lab_pin.sym} 12020 -270 0 0 {name=l243 lab=up_low}
C {lab_pin.sym} 12020 -300 0 0 {name=l244 lab=vdd}
T {one finger of msc} 12050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 12000 -50 0 0 {name=R20 w=1u l=12.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 12000 -80 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 12000 -20 0 0 {name=l246 lab=low_source_degen}
T {18 times rsc} 12050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 12000 200 0 0 {name=M51 l=0.13u w=1.11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11980 200 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 12020 170 0 0 {name=l248 lab=up_low}
C {lab_pin.sym} 12020 230 0 0 {name=l249 lab=edge_low}
C {lab_pin.sym} 12020 200 0 0 {name=l250 lab=vdd}
T {mwu at 1/18} 12050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12000 450 0 0 {name=M52 l=0.16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11980 450 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 12020 420 0 0 {name=l252 lab=edge_low}
C {lab_pin.sym} 12020 480 0 0 {name=l253 lab=down_low}
C {lab_pin.sym} 12020 450 0 0 {name=l254 lab=vss}
T {stands for mwd at 1/18. A 0.44 um finger at minimum length carried 0.6 to 4.3 % less than 1/18 of the pump's sink through the narrow-width effect, and this size holds within 0.4 % over the corners} 12050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12500 -300 0 0 {name=M53 l=2u w=19.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12480 -300 0 0 {name=l255 lab=ib_replica}
C {lab_pin.sym} 12520 -330 0 0 {name=l256 lab=down_low}
C {lab_pin.sym} 12520 -270 0 0 {name=l257 lab=low_sink_degen}
C {lab_pin.sym} 12520 -300 0 0 {name=l258 lab=vss}
T {one finger of msk} 12550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 12500 -50 0 0 {name=R21 w=1u l=16.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 12500 -80 0 0 {name=l259 lab=low_sink_degen}
C {lab_pin.sym} 12500 -20 0 0 {name=l260 lab=vss}
T {18 times rsk} 12550 -70 0 0 0.2 0.2 {}
T {high edge} 13000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13000 -300 0 0 {name=M54 l=0.8u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12980 -300 0 0 {name=l261 lab=source_bias_replica}
C {lab_pin.sym} 13020 -330 0 0 {name=l262 lab=high_source_degen}
C {lab_pin.sym} 13020 -270 0 0 {name=l263 lab=up_high}
C {lab_pin.sym} 13020 -300 0 0 {name=l264 lab=vdd}
T {as m50} 13050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 13000 -50 0 0 {name=R22 w=1u l=12.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 13000 -80 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 13000 -20 0 0 {name=l266 lab=high_source_degen}
T {as r20} 13050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13000 200 0 0 {name=M55 l=0.13u w=1.11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12980 200 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 13020 170 0 0 {name=l268 lab=up_high}
C {lab_pin.sym} 13020 230 0 0 {name=l269 lab=edge_high}
C {lab_pin.sym} 13020 200 0 0 {name=l270 lab=vdd}
T {as m51} 13050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13000 450 0 0 {name=M56 l=0.16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12980 450 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 13020 420 0 0 {name=l272 lab=edge_high}
C {lab_pin.sym} 13020 480 0 0 {name=l273 lab=down_high}
C {lab_pin.sym} 13020 450 0 0 {name=l274 lab=vss}
T {as m52} 13050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13500 -300 0 0 {name=M57 l=2u w=19.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13480 -300 0 0 {name=l275 lab=ib_replica}
C {lab_pin.sym} 13520 -330 0 0 {name=l276 lab=down_high}
C {lab_pin.sym} 13520 -270 0 0 {name=l277 lab=high_sink_degen}
C {lab_pin.sym} 13520 -300 0 0 {name=l278 lab=vss}
T {as m53} 13550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 13500 -50 0 0 {name=R23 w=1u l=16.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 13500 -80 0 0 {name=l279 lab=high_sink_degen}
C {lab_pin.sym} 13500 -20 0 0 {name=l280 lab=vss}
T {as r21} 13550 -70 0 0 0.2 0.2 {}
T {edge currents, whole fingers for the ratios} 14000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14000 -300 0 0 {name=M58 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13980 -300 0 0 {name=l281 lab=pmid}
C {lab_pin.sym} 14020 -330 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 14020 -270 0 0 {name=l283 lab=sink_reference}
C {lab_pin.sym} 14020 -300 0 0 {name=l284 lab=vdd}
T {one finger of m39, 5 ua} 14050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14000 -50 0 0 {name=M59 l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13980 -50 0 0 {name=l285 lab=sink_reference}
C {lab_pin.sym} 14020 -80 0 0 {name=l286 lab=sink_reference}
C {lab_pin.sym} 14020 -20 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 14020 -50 0 0 {name=l288 lab=vss}
T {0.5 ua a finger} 14050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14000 200 0 0 {name=M60 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13980 200 0 0 {name=l289 lab=sink_reference}
C {lab_pin.sym} 14020 170 0 0 {name=l290 lab=edge_low}
C {lab_pin.sym} 14020 230 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 14020 200 0 0 {name=l292 lab=vss}
T {1 ua, 1/20 of the replica current. The pump's window ends where up exceeds down by 3.7 to 5 %} 14050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14000 450 0 0 {name=M61 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13980 450 0 0 {name=l293 lab=sink_reference}
C {lab_pin.sym} 14020 420 0 0 {name=l294 lab=source_delta}
C {lab_pin.sym} 14020 480 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 14020 450 0 0 {name=l296 lab=vss}
T {2 ua} 14050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14500 -300 0 0 {name=M62 l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14480 -300 0 0 {name=l297 lab=source_delta}
C {lab_pin.sym} 14520 -330 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 14520 -270 0 0 {name=l299 lab=source_delta}
C {lab_pin.sym} 14520 -300 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 14500 -50 0 0 {name=M63 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14480 -50 0 0 {name=l301 lab=source_delta}
C {lab_pin.sym} 14520 -80 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 14520 -20 0 0 {name=l303 lab=edge_high}
C {lab_pin.sym} 14520 -50 0 0 {name=l304 lab=vdd}
T {0.67 ua into the high edge, 1/30. The window's top is where down exceeds up by 2.1 to 3.3 %} 14550 -70 0 0 0.2 0.2 {}
T {low edge buffer, pmos input for 0.2 to 0.4 v} 15000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 -300 0 0 {name=M64 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14980 -300 0 0 {name=l305 lab=pmid}
C {lab_pin.sym} 15020 -330 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 15020 -270 0 0 {name=l307 lab=tail_low}
C {lab_pin.sym} 15020 -300 0 0 {name=l308 lab=vdd}
T {5 ua} 15050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 -50 0 0 {name=M65 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14980 -50 0 0 {name=l309 lab=edge_low}
C {lab_pin.sym} 15020 -80 0 0 {name=l310 lab=tail_low}
C {lab_pin.sym} 15020 -20 0 0 {name=l311 lab=first_low}
C {lab_pin.sym} 15020 -50 0 0 {name=l312 lab=tail_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 200 0 0 {name=M66 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14980 200 0 0 {name=l313 lab=out_low}
C {lab_pin.sym} 15020 170 0 0 {name=l314 lab=tail_low}
C {lab_pin.sym} 15020 230 0 0 {name=l315 lab=mirror_low}
C {lab_pin.sym} 15020 200 0 0 {name=l316 lab=tail_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 15000 450 0 0 {name=M67 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 14980 450 0 0 {name=l317 lab=mirror_low}
C {lab_pin.sym} 15020 420 0 0 {name=l318 lab=mirror_low}
C {lab_pin.sym} 15020 480 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 15020 450 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 15500 -300 0 0 {name=M68 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 15480 -300 0 0 {name=l321 lab=mirror_low}
C {lab_pin.sym} 15520 -330 0 0 {name=l322 lab=first_low}
C {lab_pin.sym} 15520 -270 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 15520 -300 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 15500 -50 0 0 {name=M69 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 15480 -50 0 0 {name=l325 lab=first_low}
C {lab_pin.sym} 15520 -80 0 0 {name=l326 lab=out_low}
C {lab_pin.sym} 15520 -20 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 15520 -50 0 0 {name=l328 lab=vss}
T {sinks the averaging current} 15550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15500 200 0 0 {name=M70 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 15480 200 0 0 {name=l329 lab=pmid}
C {lab_pin.sym} 15520 170 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 15520 230 0 0 {name=l331 lab=out_low}
C {lab_pin.sym} 15520 200 0 0 {name=l332 lab=vdd}
T {5 ua} 15550 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 15500 450 0 0 {name=R24 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 15500 420 0 0 {name=l333 lab=first_low}
C {lab_pin.sym} 15500 480 0 0 {name=l334 lab=zero_low}
T {5 kohm, above 1/gm of m69} 15550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 16000 -300 0 0 {name=C5 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 16000 -330 0 0 {name=l335 lab=zero_low}
C {lab_pin.sym} 16000 -270 0 0 {name=l336 lab=out_low}
T {0.5 pf} 16050 -320 0 0 0.2 0.2 {}
T {high edge buffer, nmos input for 0.55 to 1 v} 16500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 16500 -300 0 0 {name=M71 l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16480 -300 0 0 {name=l337 lab=sink_reference}
C {lab_pin.sym} 16520 -330 0 0 {name=l338 lab=tail_high}
C {lab_pin.sym} 16520 -270 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 16520 -300 0 0 {name=l340 lab=vss}
T {5 ua} 16550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 16500 -50 0 0 {name=M72 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16480 -50 0 0 {name=l341 lab=edge_high}
C {lab_pin.sym} 16520 -80 0 0 {name=l342 lab=first_high}
C {lab_pin.sym} 16520 -20 0 0 {name=l343 lab=tail_high}
C {lab_pin.sym} 16520 -50 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 16500 200 0 0 {name=M73 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16480 200 0 0 {name=l345 lab=out_high}
C {lab_pin.sym} 16520 170 0 0 {name=l346 lab=mirror_high}
C {lab_pin.sym} 16520 230 0 0 {name=l347 lab=tail_high}
C {lab_pin.sym} 16520 200 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 16500 450 0 0 {name=M74 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 16480 450 0 0 {name=l349 lab=mirror_high}
C {lab_pin.sym} 16520 420 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} 16520 480 0 0 {name=l351 lab=mirror_high}
C {lab_pin.sym} 16520 450 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 17000 -300 0 0 {name=M75 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 16980 -300 0 0 {name=l353 lab=mirror_high}
C {lab_pin.sym} 17020 -330 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 17020 -270 0 0 {name=l355 lab=first_high}
C {lab_pin.sym} 17020 -300 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 17000 -50 0 0 {name=M76 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 16980 -50 0 0 {name=l357 lab=first_high}
C {lab_pin.sym} 17020 -80 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 17020 -20 0 0 {name=l359 lab=out_high}
C {lab_pin.sym} 17020 -50 0 0 {name=l360 lab=vdd}
T {sources the averaging current} 17050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 17000 200 0 0 {name=M77 l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16980 200 0 0 {name=l361 lab=sink_reference}
C {lab_pin.sym} 17020 170 0 0 {name=l362 lab=out_high}
C {lab_pin.sym} 17020 230 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 17020 200 0 0 {name=l364 lab=vss}
T {5 ua} 17050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 17000 450 0 0 {name=R25 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 17000 420 0 0 {name=l365 lab=first_high}
C {lab_pin.sym} 17000 480 0 0 {name=l366 lab=zero_high}
T {as r24} 17050 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 17500 -300 0 0 {name=C6 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 17500 -330 0 0 {name=l367 lab=zero_high}
C {lab_pin.sym} 17500 -270 0 0 {name=l368 lab=out_high}
T {0.5 pf} 17550 -320 0 0 0.2 0.2 {}
T {mean of the two edges} 18000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 18000 -300 0 0 {name=R26 w=0.5u l=59.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 18000 -330 0 0 {name=l369 lab=out_low}
C {lab_pin.sym} 18000 -270 0 0 {name=l370 lab=vmid}
T {30 kohm, so vmid has 15 kohm of source resistance} 18050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 18000 -50 0 0 {name=R27 w=0.5u l=59.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 18000 -80 0 0 {name=l371 lab=out_high}
C {lab_pin.sym} 18000 -20 0 0 {name=l372 lab=vmid}
