v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -1000 -580 0 0 {name=p2 lab=upb}
C {ipin.sym} -1000 -560 0 0 {name=p3 lab=dn}
C {ipin.sym} -1000 -540 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1000 -520 0 0 {name=p5 lab=en}
C {ipin.sym} -1000 -500 0 0 {name=p6 lab=preset}
C {ipin.sym} -1000 -480 0 0 {name=p7 lab=vmid}
C {ipin.sym} -1000 -460 0 0 {name=p8 lab=ib}
C {iopin.sym} -1000 -440 0 0 {name=p9 lab=dum}
C {iopin.sym} -1000 -420 0 0 {name=p10 lab=out}
C {iopin.sym} -1000 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1000 -380 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -400 0 0 {name=MBD l=2u w=19.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -680 -430 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -680 -370 0 0 {name=l3 lab=reference_degen}
C {lab_pin.sym} -680 -400 0 0 {name=l4 lab=vss}
T {20 ua diode, long for output resistance} -655 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 -400 0 0 {name=RBD w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -430 0 0 {name=l5 lab=reference_degen}
C {lab_pin.sym} -440 -370 0 0 {name=l6 lab=vss}
T {18 times the sink resistor} -395 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=MSK l=2u w=345.6u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -400 0 0 {name=l7 lab=ib}
C {lab_pin.sym} -160 -430 0 0 {name=l8 lab=dn_common}
C {lab_pin.sym} -160 -370 0 0 {name=l9 lab=sink_degen}
C {lab_pin.sym} -160 -400 0 0 {name=l10 lab=vss}
T {360 ua sink, 18 fingers of the diode} -135 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -400 0 0 {name=RSK w=10u l=8.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -430 0 0 {name=l11 lab=sink_degen}
C {lab_pin.sym} 80 -370 0 0 {name=l12 lab=vss}
T {230 ohm degeneration raises the output resistance} 125 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=MBM l=2u w=96u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 360 -430 0 0 {name=l14 lab=source_bias}
C {lab_pin.sym} 360 -370 0 0 {name=l15 lab=mirror_degen}
C {lab_pin.sym} 360 -400 0 0 {name=l16 lab=vss}
T {100 ua into the pmos diode} 385 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RBM w=2u l=6.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l17 lab=mirror_degen}
C {lab_pin.sym} 600 -370 0 0 {name=l18 lab=vss}
T {length trims up against down at mid-window} 645 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MBP l=0.8u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l19 lab=source_bias}
C {lab_pin.sym} -680 -230 0 0 {name=l20 lab=source_reference_degen}
C {lab_pin.sym} -680 -170 0 0 {name=l21 lab=source_bias}
C {lab_pin.sym} -680 -200 0 0 {name=l22 lab=vdd}
T {pmos diode, 5 of the 18 source fingers} -655 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 -200 0 0 {name=RBP w=2u l=4.63u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -440 -170 0 0 {name=l24 lab=source_reference_degen}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -200 0 0 {name=MSC l=0.8u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l25 lab=source_bias}
C {lab_pin.sym} -160 -230 0 0 {name=l26 lab=source_degen}
C {lab_pin.sym} -160 -170 0 0 {name=l27 lab=up_common}
C {lab_pin.sym} -160 -200 0 0 {name=l28 lab=vdd}
T {360 ua up source} -135 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -200 0 0 {name=RSC w=10u l=6.53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 80 -170 0 0 {name=l30 lab=source_degen}
T {170 ohm, leaves headroom to 0.75 v at ss_hot} 125 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MWU l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l31 lab=up_gate}
C {lab_pin.sym} 360 -230 0 0 {name=l32 lab=up_common}
C {lab_pin.sym} 360 -170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 360 -200 0 0 {name=l34 lab=vdd}
T {wide so the source keeps its headroom} 385 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MWUD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l35 lab=up_dummy_gate}
C {lab_pin.sym} 620 -230 0 0 {name=l36 lab=up_common}
C {lab_pin.sym} 620 -170 0 0 {name=l37 lab=dum}
C {lab_pin.sym} 620 -200 0 0 {name=l38 lab=vdd}
T {dummy side matches the output side} 645 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MWD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 0 0 0 {name=l39 lab=dn_gate}
C {lab_pin.sym} -680 -30 0 0 {name=l40 lab=out}
C {lab_pin.sym} -680 30 0 0 {name=l41 lab=dn_common}
C {lab_pin.sym} -680 0 0 0 {name=l42 lab=vss}
T {also cascodes the sink at the top of the window} -655 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 0 0 0 {name=MWDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 0 0 0 {name=l43 lab=dn_dummy_gate}
C {lab_pin.sym} -420 -30 0 0 {name=l44 lab=dum}
C {lab_pin.sym} -420 30 0 0 {name=l45 lab=dn_common}
C {lab_pin.sym} -420 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 0 0 0 {name=l47 lab=preset}
C {lab_pin.sym} -160 -30 0 0 {name=l48 lab=preset_n}
C {lab_pin.sym} -160 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -160 0 0 0 {name=l50 lab=vss}
T {control logic} -135 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l51 lab=preset}
C {lab_pin.sym} 100 -30 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l53 lab=preset_n}
C {lab_pin.sym} 100 0 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l55 lab=en}
C {lab_pin.sym} 360 -30 0 0 {name=l56 lab=active_n}
C {lab_pin.sym} 360 30 0 0 {name=l57 lab=active_stack}
C {lab_pin.sym} 360 0 0 0 {name=l58 lab=vss}
T {active_n = nand(en, preset_n)} 385 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l59 lab=preset_n}
C {lab_pin.sym} 620 -30 0 0 {name=l60 lab=active_stack}
C {lab_pin.sym} 620 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 200 0 0 {name=MAN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 200 0 0 {name=l63 lab=en}
C {lab_pin.sym} -680 170 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -680 230 0 0 {name=l65 lab=active_n}
C {lab_pin.sym} -680 200 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 200 0 0 {name=MAN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 200 0 0 {name=l67 lab=preset_n}
C {lab_pin.sym} -420 170 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -420 230 0 0 {name=l69 lab=active_n}
C {lab_pin.sym} -420 200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 200 0 0 {name=MAI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 200 0 0 {name=l71 lab=active_n}
C {lab_pin.sym} -160 170 0 0 {name=l72 lab=active}
C {lab_pin.sym} -160 230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -160 200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l75 lab=active_n}
C {lab_pin.sym} 100 170 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 100 230 0 0 {name=l77 lab=active}
C {lab_pin.sym} 100 200 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MGU1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 200 0 0 {name=l79 lab=up}
C {lab_pin.sym} 360 170 0 0 {name=l80 lab=up_gate}
C {lab_pin.sym} 360 230 0 0 {name=l81 lab=up_gate_stack}
C {lab_pin.sym} 360 200 0 0 {name=l82 lab=vss}
T {up_gate = nand(up, active)} 385 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MGU2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l83 lab=active}
C {lab_pin.sym} 620 170 0 0 {name=l84 lab=up_gate_stack}
C {lab_pin.sym} 620 230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l86 lab=vss}
T {pull-down stronger than pull-up, so each switch turns on just before its partner turns off, and every edge settles within the shortest pulse} 645 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 400 0 0 {name=MGU3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 400 0 0 {name=l87 lab=up}
C {lab_pin.sym} -680 370 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} -680 430 0 0 {name=l89 lab=up_gate}
C {lab_pin.sym} -680 400 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 400 0 0 {name=MGU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 400 0 0 {name=l91 lab=active}
C {lab_pin.sym} -420 370 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} -420 430 0 0 {name=l93 lab=up_gate}
C {lab_pin.sym} -420 400 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 400 0 0 {name=MGUD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 400 0 0 {name=l95 lab=upb}
C {lab_pin.sym} -160 370 0 0 {name=l96 lab=up_dummy_gate}
C {lab_pin.sym} -160 430 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -160 400 0 0 {name=l98 lab=vss}
T {up_dummy_gate = nor(upb, active_n)} -135 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MGUD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 400 0 0 {name=l99 lab=active_n}
C {lab_pin.sym} 100 370 0 0 {name=l100 lab=up_dummy_gate}
C {lab_pin.sym} 100 430 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MGUD3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=l103 lab=active_n}
C {lab_pin.sym} 360 370 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 360 430 0 0 {name=l105 lab=up_dummy_stack}
C {lab_pin.sym} 360 400 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MGUD4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l107 lab=upb}
C {lab_pin.sym} 620 370 0 0 {name=l108 lab=up_dummy_stack}
C {lab_pin.sym} 620 430 0 0 {name=l109 lab=up_dummy_gate}
C {lab_pin.sym} 620 400 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=MGD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 600 0 0 {name=l111 lab=dnb}
C {lab_pin.sym} -680 570 0 0 {name=l112 lab=dn_gate}
C {lab_pin.sym} -680 630 0 0 {name=l113 lab=dn_gate_starve}
T {strong, so that MGDS alone limits the turn-off} -655 660 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 600 0 0 {name=l114 lab=vss}
T {dn_gate = nor(dnb, active_n)} -655 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 600 0 0 {name=MGD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 600 0 0 {name=l115 lab=active_n}
C {lab_pin.sym} -420 570 0 0 {name=l116 lab=dn_gate}
C {lab_pin.sym} -420 630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l118 lab=vss}
T {pull-up stronger than pull-down for the nmos switches} -395 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 0 {name=MGD3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 600 0 0 {name=l119 lab=active_n}
C {lab_pin.sym} -160 570 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} -160 630 0 0 {name=l121 lab=dn_gate_stack}
C {lab_pin.sym} -160 600 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 600 0 0 {name=MGD4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 600 0 0 {name=l123 lab=dnb}
C {lab_pin.sym} 100 570 0 0 {name=l124 lab=dn_gate_stack}
C {lab_pin.sym} 100 630 0 0 {name=l125 lab=dn_gate}
C {lab_pin.sym} 100 600 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=MGDD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 0 {name=l127 lab=dn_late}
C {lab_pin.sym} 360 570 0 0 {name=l128 lab=dn_dummy_gate}
C {lab_pin.sym} 360 630 0 0 {name=l129 lab=dn_dummy_lock}
C {lab_pin.sym} 360 600 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MGDD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l131 lab=active}
C {lab_pin.sym} 620 570 0 0 {name=l132 lab=dn_dummy_stack}
C {lab_pin.sym} 620 630 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 800 0 0 {name=MGDD3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 800 0 0 {name=l135 lab=dn}
C {lab_pin.sym} -680 770 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} -680 830 0 0 {name=l137 lab=dn_dummy_gate}
C {lab_pin.sym} -680 800 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 800 0 0 {name=MGDD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 800 0 0 {name=l139 lab=active}
C {lab_pin.sym} -420 770 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} -420 830 0 0 {name=l141 lab=dn_dummy_gate}
C {lab_pin.sym} -420 800 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 800 0 0 {name=MTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 800 0 0 {name=l143 lab=preset}
C {lab_pin.sym} -160 770 0 0 {name=l144 lab=out}
C {lab_pin.sym} -160 830 0 0 {name=l145 lab=vmid}
C {lab_pin.sym} -160 800 0 0 {name=l146 lab=vss}
T {preset gate to vmid} -135 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 800 0 0 {name=MTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 800 0 0 {name=l147 lab=preset_n}
C {lab_pin.sym} 100 770 0 0 {name=l148 lab=vmid}
C {lab_pin.sym} 100 830 0 0 {name=l149 lab=out}
C {lab_pin.sym} 100 800 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1000 0 0 {name=MGDD5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1000 0 0 {name=l3000 lab=dn}
C {lab_pin.sym} -680 970 0 0 {name=l3001 lab=dn_dummy_lock}
C {lab_pin.sym} -680 1030 0 0 {name=l3002 lab=dn_dummy_stack}
C {lab_pin.sym} -680 1000 0 0 {name=l3003 lab=vss}
T {dn_dummy_gate = nand(dn, dn_late, active)} -655 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1000 0 0 {name=MGDD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1000 0 0 {name=l3004 lab=dn_late}
C {lab_pin.sym} -420 1030 0 0 {name=l3005 lab=dn_dummy_gate}
C {lab_pin.sym} -420 970 0 0 {name=l3006 lab=vdd}
C {lab_pin.sym} -420 1000 0 0 {name=l3007 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1000 0 0 {name=MGDL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1000 0 0 {name=l3008 lab=dnb}
C {lab_pin.sym} -160 970 0 0 {name=l3009 lab=dn_late}
C {lab_pin.sym} -160 1030 0 0 {name=l3010 lab=vss}
C {lab_pin.sym} -160 1000 0 0 {name=l3011 lab=vss}
T {dn_late follows dn one stage later, so the dn switch is on before its dummy turns off} -135 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1000 0 0 {name=MGDL2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1000 0 0 {name=l3012 lab=dnb}
C {lab_pin.sym} 100 1030 0 0 {name=l3013 lab=dn_late}
C {lab_pin.sym} 100 970 0 0 {name=l3014 lab=vdd}
C {lab_pin.sym} 100 1000 0 0 {name=l3015 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=MGDS l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1000 0 0 {name=l3016 lab=ib}
C {lab_pin.sym} 360 970 0 0 {name=l3017 lab=dn_gate_starve}
C {lab_pin.sym} 360 1030 0 0 {name=l3018 lab=vss}
C {lab_pin.sym} 360 1000 0 0 {name=l3019 lab=vss}
T {dn turn-off current from the pump reference, steadier over the corners than a gate edge, and its width sets the offset} 385 940 0 0 0.2 0.2 {}
