v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -360 0 0 {name=p3 lab=out}
C {ipin.sym} -800 -340 0 0 {name=p4 lab=ib}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=vss}
T {input stage} -800 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -180 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -180 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -780 -210 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -780 -150 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -780 -180 0 0 {name=l4 lab=vss}
T {takes the 20 ua} -760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -180 0 0 {name=M2 l=0.26u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -180 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -520 -210 0 0 {name=l6 lab=tail}
C {lab_pin.sym} -520 -150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -520 -180 0 0 {name=l8 lab=vss}
T {200 ua} -500 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -180 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l9 lab=inn}
C {lab_pin.sym} -260 -210 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} -260 -150 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -260 -180 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -180 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 0 -210 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 0 -150 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 0 -180 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -180 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 260 -210 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 260 -150 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 260 -180 0 0 {name=l20 lab=vdd}
T {mirror load, single-ended out} 280 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -180 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 520 -210 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 520 -150 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} 520 -180 0 0 {name=l24 lab=vdd}
T {self-biased inverter} -800 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -800 60 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -800 30 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} -800 90 0 0 {name=l26 lab=gate2}
T {54 ff} -780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -540 60 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 30 0 0 {name=l27 lab=gate2}
C {lab_pin.sym} -540 90 0 0 {name=l28 lab=stage2}
T {holds gate2 at the trip point} -520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 60 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 60 0 0 {name=l29 lab=gate2}
C {lab_pin.sym} -260 30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -260 90 0 0 {name=l31 lab=stage2}
C {lab_pin.sym} -260 60 0 0 {name=l32 lab=vdd}
T {strong against its load for 50 % at ss_hot} -240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 60 0 0 {name=l33 lab=gate2}
C {lab_pin.sym} 0 30 0 0 {name=l34 lab=stage2}
C {lab_pin.sym} 0 90 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 0 60 0 0 {name=l36 lab=vss}
T {the coupling recentres the stage-1 swing on the inverter trip point} 2100 0 0 0 0.2 0.2 {}
T {output} -800 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 300 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} -780 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -780 330 0 0 {name=l39 lab=stage3}
C {lab_pin.sym} -780 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 300 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 300 0 0 {name=l41 lab=stage2}
C {lab_pin.sym} -520 270 0 0 {name=l42 lab=stage3}
C {lab_pin.sym} -520 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -520 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 300 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 300 0 0 {name=l45 lab=stage3}
C {lab_pin.sym} -260 270 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -260 330 0 0 {name=l47 lab=out}
C {lab_pin.sym} -260 300 0 0 {name=l48 lab=vdd}
T {drives div16 and the wire} -240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 300 0 0 {name=l49 lab=stage3}
C {lab_pin.sym} 0 270 0 0 {name=l50 lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 0 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=C2 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l53 lab=out}
C {lab_pin.sym} 240 330 0 0 {name=l54 lab=vss}
T {wire load, 15 ff} 260 290 0 0 0.2 0.2 {}
