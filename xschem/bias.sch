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
T {mid-rail, kept on in standby for the preset, from its own reference} 1100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M7 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l39 lab=pmid}
C {lab_pin.sym} 1120 -330 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 1120 -300 0 0 {name=l42 lab=vdd}
T {40 ua, twice the diode} 1150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -50 0 0 {name=R2 w=0.5u l=27.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -80 0 0 {name=l43 lab=vmid}
C {lab_pin.sym} 1100 -20 0 0 {name=l44 lab=vss}
T {0.62 of r1, so vmid is 1.24 vref} 1150 -70 0 0 0.2 0.2 {}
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
T {copy of the threshold reference for vmid alone. On wake the mirrors' gate line lifts pbias by 0.2 v for about 50 ns, which would starve m7 and pull the preset filter down} 10000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -300 0 0 {name=M39 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9980 -300 0 0 {name=l189 lab=pmid}
C {lab_pin.sym} 10020 -330 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 10020 -270 0 0 {name=l191 lab=pmid}
C {lab_pin.sym} 10020 -300 0 0 {name=l192 lab=vdd}
T {same as m3, so vmid keeps its level} 10050 -320 0 0 0.2 0.2 {}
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
T {same as r1, so vmid stays 1.24 vref} 10450 -320 0 0 0.2 0.2 {}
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
