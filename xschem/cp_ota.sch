v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -1000 -580 0 0 {name=p2 lab=out}
C {ipin.sym} -1000 -560 0 0 {name=p3 lab=ib}
C {iopin.sym} -1000 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1000 -520 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -400 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -680 -430 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -680 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -680 -400 0 0 {name=l4 lab=vss}
T {10 ua diode} -655 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -400 0 0 {name=MTN l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -400 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -420 -430 0 0 {name=l6 lab=tail_n}
C {lab_pin.sym} -420 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -420 -400 0 0 {name=l8 lab=vss}
T {80 ua tail} -395 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -400 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -160 -430 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} -160 -370 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -160 -400 0 0 {name=l12 lab=vss}
T {10 ua into the pmos diode} -135 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MBPD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -400 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 100 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 100 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -400 0 0 {name=MTP l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 360 -430 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 360 -370 0 0 {name=l19 lab=tail_p}
C {lab_pin.sym} 360 -400 0 0 {name=l20 lab=vdd}
T {80 ua tail} 385 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MIN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 620 -430 0 0 {name=l22 lab=mirror_n}
C {lab_pin.sym} 620 -370 0 0 {name=l23 lab=tail_n}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=vss}
T {nmos pair, upper part of the window} 645 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MIN2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l25 lab=out}
C {lab_pin.sym} -680 -230 0 0 {name=l26 lab=out}
C {lab_pin.sym} -680 -170 0 0 {name=l27 lab=tail_n}
C {lab_pin.sym} -680 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -200 0 0 {name=MLP1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -200 0 0 {name=l29 lab=mirror_n}
C {lab_pin.sym} -420 -230 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -420 -170 0 0 {name=l31 lab=mirror_n}
C {lab_pin.sym} -420 -200 0 0 {name=l32 lab=vdd}
T {long loads for gain} -395 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -200 0 0 {name=MLP2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l33 lab=mirror_n}
C {lab_pin.sym} -160 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -160 -170 0 0 {name=l35 lab=out}
C {lab_pin.sym} -160 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MIP1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -200 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 100 -230 0 0 {name=l38 lab=tail_p}
C {lab_pin.sym} 100 -170 0 0 {name=l39 lab=mirror_p}
C {lab_pin.sym} 100 -200 0 0 {name=l40 lab=vdd}
T {pmos pair, lower part of the window} 125 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MIP2 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l41 lab=out}
C {lab_pin.sym} 360 -230 0 0 {name=l42 lab=tail_p}
C {lab_pin.sym} 360 -170 0 0 {name=l43 lab=out}
C {lab_pin.sym} 360 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MLN1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=mirror_p}
C {lab_pin.sym} 620 -230 0 0 {name=l46 lab=mirror_p}
C {lab_pin.sym} 620 -170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MLN2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 0 0 0 {name=l49 lab=mirror_p}
C {lab_pin.sym} -680 -30 0 0 {name=l50 lab=out}
C {lab_pin.sym} -680 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -680 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -440 0 0 0 {name=CL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -440 -30 0 0 {name=l53 lab=out}
C {lab_pin.sym} -440 30 0 0 {name=l54 lab=vss}
T {1 pf holds dum while the pump switches} -395 -60 0 0 0.2 0.2 {}
