v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -480 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -460 0 0 {name=p3 lab=out}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=ib}
C {iopin.sym} -800 -420 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -400 0 0 {name=p6 lab=vss}
T {input pair on the tank} -800 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=M1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -200 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -780 -230 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -780 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -780 -200 0 0 {name=l4 lab=vss}
T {takes the 20 ua} -780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -200 0 0 {name=M2 l=0.25u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -200 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -520 -230 0 0 {name=l6 lab=tail}
C {lab_pin.sym} -520 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -520 -200 0 0 {name=l8 lab=vss}
T {1.2 ma} -520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -200 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -200 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -260 -230 0 0 {name=l10 lab=first}
C {lab_pin.sym} -260 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -260 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -200 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 0 -230 0 0 {name=l14 lab=first_b}
C {lab_pin.sym} 0 -170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 0 -200 0 0 {name=l16 lab=vss}
T {about 14 ff on each tank node} -260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -200 0 0 {name=R1 w=4u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 240 -170 0 0 {name=l18 lab=first}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=R2 w=4u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 440 -170 0 0 {name=l20 lab=first_b}
T {330 ohm, 0.33 v peak to peak at ss_hot} 260 -260 0 0 0.2 0.2 {}
T {push-pull stages} -800 -60 0 0 0.25 0.25 {}
T {each stage is ac-coupled, its nmos gate held at its own drain level and its pmos at a mirrored current} -800 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M5 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 100 0 0 {name=l21 lab=ib}
C {lab_pin.sym} -780 70 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} -780 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -780 100 0 0 {name=l24 lab=vss}
T {100 ua} -780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 100 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} -520 130 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} -520 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -520 100 0 0 {name=l28 lab=vdd}
T {reference for every stage pmos} -520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 300 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -800 270 0 0 {name=l29 lab=first}
C {lab_pin.sym} -800 330 0 0 {name=l30 lab=gate_n1}
C {sg13g2_pr/cap_cmim.sym} -600 300 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -600 270 0 0 {name=l31 lab=first}
C {lab_pin.sym} -600 330 0 0 {name=l32 lab=gate_p1}
T {75 ff} -780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=R3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l33 lab=second}
C {lab_pin.sym} -400 330 0 0 {name=l34 lab=gate_n1}
C {sg13g2_pr/rppd.sym} -200 300 0 0 {name=R4 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} -200 330 0 0 {name=l36 lab=gate_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 0 {name=M7 l=0.13u w=8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l37 lab=gate_n1}
C {lab_pin.sym} 60 270 0 0 {name=l38 lab=second}
C {lab_pin.sym} 60 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 60 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l41 lab=gate_p1}
C {lab_pin.sym} 320 330 0 0 {name=l42 lab=second}
C {lab_pin.sym} 320 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l44 lab=vdd}
T {0.6 ma quiescent} 320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 500 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -800 470 0 0 {name=l45 lab=second}
C {lab_pin.sym} -800 530 0 0 {name=l46 lab=gate_n2}
C {sg13g2_pr/cap_cmim.sym} -600 500 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -600 470 0 0 {name=l47 lab=second}
C {lab_pin.sym} -600 530 0 0 {name=l48 lab=gate_p2}
T {150 ff} -780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 500 0 0 {name=R5 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 470 0 0 {name=l49 lab=third}
C {lab_pin.sym} -400 530 0 0 {name=l50 lab=gate_n2}
C {sg13g2_pr/rppd.sym} -200 500 0 0 {name=R6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 470 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} -200 530 0 0 {name=l52 lab=gate_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 500 0 0 {name=M9 l=0.13u w=16u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 0 {name=l53 lab=gate_n2}
C {lab_pin.sym} 60 470 0 0 {name=l54 lab=third}
C {lab_pin.sym} 60 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 60 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M10 l=0.13u w=24u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l57 lab=gate_p2}
C {lab_pin.sym} 320 530 0 0 {name=l58 lab=third}
C {lab_pin.sym} 320 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l60 lab=vdd}
T {1.2 ma quiescent} 320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 700 0 0 {name=C5 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -800 670 0 0 {name=l61 lab=third}
C {lab_pin.sym} -800 730 0 0 {name=l62 lab=gate_n3}
C {sg13g2_pr/cap_cmim.sym} -600 700 0 0 {name=C6 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -600 670 0 0 {name=l63 lab=third}
C {lab_pin.sym} -600 730 0 0 {name=l64 lab=gate_p3}
T {290 ff} -780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 700 0 0 {name=R7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 670 0 0 {name=l65 lab=out}
C {lab_pin.sym} -400 730 0 0 {name=l66 lab=gate_n3}
C {sg13g2_pr/rppd.sym} -200 700 0 0 {name=R8 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} -200 730 0 0 {name=l68 lab=gate_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=M11 l=0.13u w=36u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l69 lab=gate_n3}
C {lab_pin.sym} 60 670 0 0 {name=l70 lab=out}
C {lab_pin.sym} 60 730 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 60 700 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M12 l=0.13u w=54u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l73 lab=gate_p3}
C {lab_pin.sym} 320 730 0 0 {name=l74 lab=out}
C {lab_pin.sym} 320 670 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l76 lab=vdd}
T {2.7 ma quiescent, drives the final inverter} 320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 900 0 0 {name=C7 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} -800 870 0 0 {name=l77 lab=out}
C {lab_pin.sym} -800 930 0 0 {name=l78 lab=vss}
T {wire load, 15 ff} -780 890 0 0 0.2 0.2 {}
