v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=outp}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=outn}
C {iopin.sym} -900 -560 0 0 {name=p3 lab=ct}
C {ipin.sym} -900 -540 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -900 -520 0 0 {name=p5 lab=en}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=vbdeg}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=vbv1}
C {ipin.sym} -900 -460 0 0 {name=p8 lab=vbv2}
C {ipin.sym} -900 -440 0 0 {name=p9 lab=vbv3}
C {ipin.sym} -900 -420 0 0 {name=p10 lab=vbv4}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=vbv5}
C {iopin.sym} -900 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=vss}
T {gm for start-up in band 15} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=vss}
T {gm for start-up in band 15} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=vss}
T {sets core current with vbdeg} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l29 lab=vss}
T {sets core current with vbdeg} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=CF1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 150 230 0 0 {name=l31 lab=vss}
T {shorts 2f0 at the sources} 180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 200 0 0 {name=CF2 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 170 0 0 {name=l32 lab=sn}
C {lab_pin.sym} 550 230 0 0 {name=l33 lab=vss}
T {shorts 2f0 at the sources} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 350 0 0 {name=CG1 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 320 0 0 {name=l34 lab=outp}
C {lab_pin.sym} -150 380 0 0 {name=l35 lab=gp}
T {about 0.4 of the swing, keeps the current steady} -120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 350 0 0 {name=CG2 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 320 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 250 380 0 0 {name=l37 lab=gn}
T {about 0.4 of the swing, keeps the current steady} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 500 0 0 {name=RG1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 470 0 0 {name=l38 lab=gp}
C {lab_pin.sym} -150 530 0 0 {name=l39 lab=vbdeg}
T {about 30k, light load on tank} -120 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RG2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 470 0 0 {name=l40 lab=gn}
C {lab_pin.sym} 250 530 0 0 {name=l41 lab=vbdeg}
T {about 30k, light load on tank} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CX model=cap_cmim w=6.70e-6 l=6.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l42 lab=outp}
C {lab_pin.sym} -300 -170 0 0 {name=l43 lab=outn}
T {sets the top band with the drawn tank wiring} -270 -250 0 0 0.2 0.2 {}
T {standby header} 700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MH l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -350 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 820 -380 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -320 0 0 {name=l50 lab=ct}
C {lab_pin.sym} 820 -350 0 0 {name=l51 lab=vdd}
T {under 50 mV drop at 1.5 mA} 840 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1120 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 -370 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 1120 -400 0 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1120 -280 0 0 {name=l57 lab=en_n}
C {lab_pin.sym} 1120 -220 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1120 -250 0 0 {name=l59 lab=vss}
T {gate drive only} 1140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -150 0 0 {name=CT model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -180 0 0 {name=l60 lab=ct}
C {lab_pin.sym} 950 -120 0 0 {name=l61 lab=vss}
T {centre tap decoupling} 980 -200 0 0 0.2 0.2 {}
T {varactor slices} 700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CVP1 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 700 230 0 0 {name=l63 lab=vp1}
T {dc block, about 3x varactor} 730 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 300 0 0 {name=RVP1 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 270 0 0 {name=l64 lab=vp1}
C {lab_pin.sym} 850 330 0 0 {name=l65 lab=vbv1}
T {10 kohm gives a third of the noise power of 31 kohm for 8 % more tank loss} 880 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 400 0 0 {name=MVP1 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l66 lab=vp1}
C {lab_pin.sym} 720 370 0 0 {name=l67 lab=vctrl}
C {lab_pin.sym} 720 430 0 0 {name=l68 lab=vctrl}
C {lab_pin.sym} 720 400 0 0 {name=l69 lab=vss}
T {about 300 mhz/v near 6.4 ghz} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 650 0 0 {name=CVN1 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 620 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 700 680 0 0 {name=l71 lab=vn1}
T {dc block, about 3x varactor} 730 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 750 0 0 {name=RVN1 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 720 0 0 {name=l72 lab=vn1}
C {lab_pin.sym} 850 780 0 0 {name=l73 lab=vbv1}
T {10 kohm, as rvp1} 880 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 850 0 0 {name=MVN1 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 850 0 0 {name=l74 lab=vn1}
C {lab_pin.sym} 720 820 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 720 880 0 0 {name=l76 lab=vctrl}
C {lab_pin.sym} 720 850 0 0 {name=l77 lab=vss}
T {about 300 mhz/v near 6.4 ghz} 740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CVP2 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1000 230 0 0 {name=l79 lab=vp2}
C {sg13g2_pr/rppd.sym} 1150 300 0 0 {name=RVP2 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 270 0 0 {name=l80 lab=vp2}
C {lab_pin.sym} 1150 330 0 0 {name=l81 lab=vbv2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 400 0 0 {name=MVP2 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=vp2}
C {lab_pin.sym} 1020 370 0 0 {name=l83 lab=vctrl}
C {lab_pin.sym} 1020 430 0 0 {name=l84 lab=vctrl}
C {lab_pin.sym} 1020 400 0 0 {name=l85 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 650 0 0 {name=CVN2 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1000 680 0 0 {name=l87 lab=vn2}
C {sg13g2_pr/rppd.sym} 1150 750 0 0 {name=RVN2 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 720 0 0 {name=l88 lab=vn2}
C {lab_pin.sym} 1150 780 0 0 {name=l89 lab=vbv2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 850 0 0 {name=MVN2 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 0 {name=l90 lab=vn2}
C {lab_pin.sym} 1020 820 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 1020 880 0 0 {name=l92 lab=vctrl}
C {lab_pin.sym} 1020 850 0 0 {name=l93 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CVP3 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 1300 230 0 0 {name=l95 lab=vp3}
C {sg13g2_pr/rppd.sym} 1450 300 0 0 {name=RVP3 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 270 0 0 {name=l96 lab=vp3}
C {lab_pin.sym} 1450 330 0 0 {name=l97 lab=vbv3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 400 0 0 {name=MVP3 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l98 lab=vp3}
C {lab_pin.sym} 1320 370 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 1320 430 0 0 {name=l100 lab=vctrl}
C {lab_pin.sym} 1320 400 0 0 {name=l101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 650 0 0 {name=CVN3 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 1300 680 0 0 {name=l103 lab=vn3}
C {sg13g2_pr/rppd.sym} 1450 750 0 0 {name=RVN3 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 720 0 0 {name=l104 lab=vn3}
C {lab_pin.sym} 1450 780 0 0 {name=l105 lab=vbv3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 850 0 0 {name=MVN3 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l106 lab=vn3}
C {lab_pin.sym} 1320 820 0 0 {name=l107 lab=vctrl}
C {lab_pin.sym} 1320 880 0 0 {name=l108 lab=vctrl}
C {lab_pin.sym} 1320 850 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CVP4 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1600 230 0 0 {name=l111 lab=vp4}
C {sg13g2_pr/rppd.sym} 1750 300 0 0 {name=RVP4 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 270 0 0 {name=l112 lab=vp4}
C {lab_pin.sym} 1750 330 0 0 {name=l113 lab=vbv4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 400 0 0 {name=MVP4 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=vp4}
C {lab_pin.sym} 1620 370 0 0 {name=l115 lab=vctrl}
C {lab_pin.sym} 1620 430 0 0 {name=l116 lab=vctrl}
C {lab_pin.sym} 1620 400 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 650 0 0 {name=CVN4 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 620 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1600 680 0 0 {name=l119 lab=vn4}
C {sg13g2_pr/rppd.sym} 1750 750 0 0 {name=RVN4 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 720 0 0 {name=l120 lab=vn4}
C {lab_pin.sym} 1750 780 0 0 {name=l121 lab=vbv4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 850 0 0 {name=MVN4 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l122 lab=vn4}
C {lab_pin.sym} 1620 820 0 0 {name=l123 lab=vctrl}
C {lab_pin.sym} 1620 880 0 0 {name=l124 lab=vctrl}
C {lab_pin.sym} 1620 850 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=CVP5 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 1900 230 0 0 {name=l127 lab=vp5}
C {sg13g2_pr/rppd.sym} 2050 300 0 0 {name=RVP5 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 270 0 0 {name=l128 lab=vp5}
C {lab_pin.sym} 2050 330 0 0 {name=l129 lab=vbv5}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 400 0 0 {name=MVP5 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 400 0 0 {name=l130 lab=vp5}
C {lab_pin.sym} 1920 370 0 0 {name=l131 lab=vctrl}
C {lab_pin.sym} 1920 430 0 0 {name=l132 lab=vctrl}
C {lab_pin.sym} 1920 400 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 650 0 0 {name=CVN5 model=cap_cmim w=8.00e-6 l=8.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 620 0 0 {name=l134 lab=outn}
C {lab_pin.sym} 1900 680 0 0 {name=l135 lab=vn5}
C {sg13g2_pr/rppd.sym} 2050 750 0 0 {name=RVN5 w=0.5u l=19.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 720 0 0 {name=l136 lab=vn5}
C {lab_pin.sym} 2050 780 0 0 {name=l137 lab=vbv5}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 850 0 0 {name=MVN5 l=0.3u w=6.4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 850 0 0 {name=l138 lab=vn5}
C {lab_pin.sym} 1920 820 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 1920 880 0 0 {name=l140 lab=vctrl}
C {lab_pin.sym} 1920 850 0 0 {name=l141 lab=vss}
