v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -500 0 0 {name=p1 lab=in}
C {opin.sym} -800 -480 0 0 {name=p2 lab=out}
C {iopin.sym} -800 -460 0 0 {name=p3 lab=vdd}
C {iopin.sym} -800 -440 0 0 {name=p4 lab=vss}
T {final inverter} -800 -400 0 0 0.25 0.25 {}
T {the pmos gate sits near 0.31 vdd and the loop trims the nmos gate} -800 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -200 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -800 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -800 -170 0 0 {name=l2 lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} -600 -200 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -600 -230 0 0 {name=l3 lab=in}
C {lab_pin.sym} -600 -170 0 0 {name=l4 lab=gate_p}
T {1 pf each} -780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=R1 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 0 {name=l5 lab=bias_n}
C {lab_pin.sym} -400 -170 0 0 {name=l6 lab=gate_n}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=R2 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l7 lab=bias_p}
C {lab_pin.sym} -200 -170 0 0 {name=l8 lab=gate_p}
T {2 kohm, 2 ns with the coupling} -380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=M1 l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 60 -230 0 0 {name=l10 lab=out}
C {lab_pin.sym} 60 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 60 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=0.13u w=75u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 320 -170 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
T {0.33 v at the gates gives 88 % of vdd at ss_hot} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=C3 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=l17 lab=out}
C {lab_pin.sym} 560 -170 0 0 {name=l18 lab=vss}
T {wire load, 15 ff} 580 -210 0 0 0.2 0.2 {}
T {references} -800 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -800 100 0 0 {name=R3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -800 130 0 0 {name=l20 lab=reference}
C {sg13g2_pr/rppd.sym} -600 100 0 0 {name=R4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 70 0 0 {name=l21 lab=reference}
C {lab_pin.sym} -600 130 0 0 {name=l22 lab=bias_p}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R5 w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l23 lab=bias_p}
C {lab_pin.sym} -400 130 0 0 {name=l24 lab=vss}
T {vdd/2 and 0.31 vdd} -780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l25 lab=reference}
C {lab_pin.sym} -200 130 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l27 lab=bias_p}
C {lab_pin.sym} 0 130 0 0 {name=l28 lab=vss}
T {duty-cycle loop} -800 240 0 0 0.25 0.25 {}
T {the integrator on bias_n is the dominant pole, the output average (1 ns) is the next} -800 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 400 0 0 {name=R6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} -800 430 0 0 {name=l30 lab=average}
C {sg13g2_pr/cap_cmim.sym} -600 400 0 0 {name=C6 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -600 370 0 0 {name=l31 lab=average}
C {lab_pin.sym} -600 430 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 400 0 0 {name=l33 lab=average}
C {lab_pin.sym} -380 370 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} -380 430 0 0 {name=l35 lab=ota_tail}
C {lab_pin.sym} -380 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 400 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 400 0 0 {name=l37 lab=reference}
C {lab_pin.sym} -120 370 0 0 {name=l38 lab=bias_n}
C {lab_pin.sym} -120 430 0 0 {name=l39 lab=ota_tail}
C {lab_pin.sym} -120 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 400 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 400 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 140 430 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 140 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 140 400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 400 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 400 0 0 {name=l45 lab=mirror}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=R7 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 570 0 0 {name=l49 lab=ota_tail}
C {lab_pin.sym} -400 630 0 0 {name=l50 lab=vss}
T {4 kohm, slews the coupling capacitor in about 30 ns} -380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 600 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -140 570 0 0 {name=l51 lab=bias_n}
C {lab_pin.sym} -140 630 0 0 {name=l52 lab=vss}
