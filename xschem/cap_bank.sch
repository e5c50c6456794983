v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=outp}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=outn}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=b0}
C {ipin.sym} -900 -540 0 0 {name=p4 lab=b1}
C {ipin.sym} -900 -520 0 0 {name=p5 lab=b2}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=b3}
C {iopin.sym} -900 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=b0}
C {lab_pin.sym} 20 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=b0_n}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 20 -180 0 0 {name=l14 lab=b0_n}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l16 lab=vss}
T {gate drive only} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP0 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=dp0}
T {about 0.7 % step, bits trimmed for even steps at ss_hot} 30 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CN0 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 200 30 0 0 {name=l20 lab=dn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MS0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l21 lab=b0}
C {lab_pin.sym} 120 120 0 0 {name=l22 lab=dp0}
C {lab_pin.sym} 120 180 0 0 {name=l23 lab=dn0}
C {lab_pin.sym} 120 150 0 0 {name=l24 lab=vss}
T {ron for bank q near 30} 140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=RP0 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 320 0 0 {name=l25 lab=dp0}
C {lab_pin.sym} 0 380 0 0 {name=l26 lab=b0_n}
T {off-state bias of switch nodes} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 350 0 0 {name=RN0 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 320 0 0 {name=l27 lab=dn0}
C {lab_pin.sym} 200 380 0 0 {name=l28 lab=b0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 520 -330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l31 lab=b1_n}
C {lab_pin.sym} 520 -300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 520 -180 0 0 {name=l34 lab=b1_n}
C {lab_pin.sym} 520 -120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CP1 model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 500 30 0 0 {name=l38 lab=dp1}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CN1 model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 700 30 0 0 {name=l40 lab=dn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MS1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 620 120 0 0 {name=l42 lab=dp1}
C {lab_pin.sym} 620 180 0 0 {name=l43 lab=dn1}
C {lab_pin.sym} 620 150 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 350 0 0 {name=RP1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 320 0 0 {name=l45 lab=dp1}
C {lab_pin.sym} 500 380 0 0 {name=l46 lab=b1_n}
C {sg13g2_pr/rppd.sym} 700 350 0 0 {name=RN1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 320 0 0 {name=l47 lab=dn1}
C {lab_pin.sym} 700 380 0 0 {name=l48 lab=b1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l49 lab=b2}
C {lab_pin.sym} 1020 -330 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l51 lab=b2_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 1020 -180 0 0 {name=l54 lab=b2_n}
C {lab_pin.sym} 1020 -120 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CP2 model=cap_cmim w=5.18e-6 l=5.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1000 30 0 0 {name=l58 lab=dp2}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CN2 model=cap_cmim w=5.18e-6 l=5.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1200 30 0 0 {name=l60 lab=dn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MS2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 1120 120 0 0 {name=l62 lab=dp2}
C {lab_pin.sym} 1120 180 0 0 {name=l63 lab=dn2}
C {lab_pin.sym} 1120 150 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 350 0 0 {name=RP2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 320 0 0 {name=l65 lab=dp2}
C {lab_pin.sym} 1000 380 0 0 {name=l66 lab=b2_n}
C {sg13g2_pr/rppd.sym} 1200 350 0 0 {name=RN2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 320 0 0 {name=l67 lab=dn2}
C {lab_pin.sym} 1200 380 0 0 {name=l68 lab=b2_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l69 lab=b3}
C {lab_pin.sym} 1520 -330 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 -270 0 0 {name=l71 lab=b3_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l73 lab=b3}
C {lab_pin.sym} 1520 -180 0 0 {name=l74 lab=b3_n}
C {lab_pin.sym} 1520 -120 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 -150 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CP3 model=cap_cmim w=7.30e-6 l=7.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l78 lab=dp3}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CN3 model=cap_cmim w=7.30e-6 l=7.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1700 30 0 0 {name=l80 lab=dn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MS3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l81 lab=b3}
C {lab_pin.sym} 1620 120 0 0 {name=l82 lab=dp3}
C {lab_pin.sym} 1620 180 0 0 {name=l83 lab=dn3}
C {lab_pin.sym} 1620 150 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 350 0 0 {name=RP3 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 320 0 0 {name=l85 lab=dp3}
C {lab_pin.sym} 1500 380 0 0 {name=l86 lab=b3_n}
C {sg13g2_pr/rppd.sym} 1700 350 0 0 {name=RN3 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 320 0 0 {name=l87 lab=dn3}
C {lab_pin.sym} 1700 380 0 0 {name=l88 lab=b3_n}
