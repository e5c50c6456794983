v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -1000 -580 0 0 {name=p2 lab=fb}
C {ipin.sym} -1000 -560 0 0 {name=p3 lab=clr}
C {opin.sym} -1000 -540 0 0 {name=p4 lab=up}
C {opin.sym} -1000 -520 0 0 {name=p5 lab=upb}
C {opin.sym} -1000 -500 0 0 {name=p6 lab=dn}
C {opin.sym} -1000 -480 0 0 {name=p7 lab=dnb}
C {iopin.sym} -1000 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1000 -440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -400 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -680 -430 0 0 {name=l2 lab=ref_n}
C {lab_pin.sym} -680 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -680 -400 0 0 {name=l4 lab=vss}
T {small input inverter, same on fb, so the divider output sees a light load} -655 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -400 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -400 0 0 {name=l5 lab=ref}
C {lab_pin.sym} -420 -430 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -420 -370 0 0 {name=l7 lab=ref_n}
C {lab_pin.sym} -420 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=MFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -400 0 0 {name=l9 lab=fb}
C {lab_pin.sym} -160 -430 0 0 {name=l10 lab=fb_n}
C {lab_pin.sym} -160 -370 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -160 -400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -400 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 100 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l15 lab=fb_n}
C {lab_pin.sym} 100 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=MUS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=l17 lab=ref_n}
C {lab_pin.sym} 360 -430 0 0 {name=l18 lab=up_set}
C {lab_pin.sym} 360 -370 0 0 {name=l19 lab=up_set_stack}
C {lab_pin.sym} 360 -400 0 0 {name=l20 lab=vss}
T {up_set = nand(ref_n, up_n)} 385 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MUS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l21 lab=up_n}
C {lab_pin.sym} 620 -430 0 0 {name=l22 lab=up_set_stack}
C {lab_pin.sym} 620 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MUS3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l25 lab=ref_n}
C {lab_pin.sym} -680 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -680 -170 0 0 {name=l27 lab=up_set}
C {lab_pin.sym} -680 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -200 0 0 {name=MUS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -200 0 0 {name=l29 lab=up_n}
C {lab_pin.sym} -420 -230 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -420 -170 0 0 {name=l31 lab=up_set}
C {lab_pin.sym} -420 -200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 0 {name=MUH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l33 lab=up_set}
C {lab_pin.sym} -160 -230 0 0 {name=l34 lab=up_hold}
C {lab_pin.sym} -160 -170 0 0 {name=l35 lab=up_hold_stack}
C {lab_pin.sym} -160 -200 0 0 {name=l36 lab=vss}
T {up_hold = nand(up_set, up_clear)} -135 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=MUH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -200 0 0 {name=l37 lab=up_clear}
C {lab_pin.sym} 100 -230 0 0 {name=l38 lab=up_hold_stack}
C {lab_pin.sym} 100 -170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 100 -200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MUH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l41 lab=up_set}
C {lab_pin.sym} 360 -230 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 360 -170 0 0 {name=l43 lab=up_hold}
C {lab_pin.sym} 360 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MUH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=up_clear}
C {lab_pin.sym} 620 -230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l47 lab=up_hold}
C {lab_pin.sym} 620 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MUC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 0 0 0 {name=l49 lab=up_hold}
C {lab_pin.sym} -680 -30 0 0 {name=l50 lab=up_clear}
C {lab_pin.sym} -680 30 0 0 {name=l51 lab=up_clear_stack}
C {lab_pin.sym} -680 0 0 0 {name=l52 lab=vss}
T {up_clear = nand(up_hold, reset_n)} -655 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 0 0 0 {name=MUC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 0 0 0 {name=l53 lab=reset_n}
C {lab_pin.sym} -420 -30 0 0 {name=l54 lab=up_clear_stack}
C {lab_pin.sym} -420 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 0 0 0 {name=MUC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 0 0 0 {name=l57 lab=up_hold}
C {lab_pin.sym} -160 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -160 30 0 0 {name=l59 lab=up_clear}
C {lab_pin.sym} -160 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MUC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l61 lab=reset_n}
C {lab_pin.sym} 100 -30 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l63 lab=up_clear}
C {lab_pin.sym} 100 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MUO1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l65 lab=up_set}
C {lab_pin.sym} 360 -30 0 0 {name=l66 lab=up_n}
C {lab_pin.sym} 360 30 0 0 {name=l67 lab=up_out_stack1}
C {lab_pin.sym} 360 0 0 0 {name=l68 lab=vss}
T {up_n = nand(up_set, up_hold, reset_n)} 385 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MUO2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l69 lab=up_hold}
C {lab_pin.sym} 620 -30 0 0 {name=l70 lab=up_out_stack1}
C {lab_pin.sym} 620 30 0 0 {name=l71 lab=up_out_stack2}
C {lab_pin.sym} 620 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 200 0 0 {name=MUO3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 200 0 0 {name=l73 lab=reset_n}
C {lab_pin.sym} -680 170 0 0 {name=l74 lab=up_out_stack2}
C {lab_pin.sym} -680 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -680 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 200 0 0 {name=MUO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 200 0 0 {name=l77 lab=up_set}
C {lab_pin.sym} -420 170 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -420 230 0 0 {name=l79 lab=up_n}
C {lab_pin.sym} -420 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 200 0 0 {name=MUO5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 200 0 0 {name=l81 lab=up_hold}
C {lab_pin.sym} -160 170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -160 230 0 0 {name=l83 lab=up_n}
C {lab_pin.sym} -160 200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MUO6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l85 lab=reset_n}
C {lab_pin.sym} 100 170 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 100 230 0 0 {name=l87 lab=up_n}
C {lab_pin.sym} 100 200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MDS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 200 0 0 {name=l89 lab=fb_n}
C {lab_pin.sym} 360 170 0 0 {name=l90 lab=dn_set}
C {lab_pin.sym} 360 230 0 0 {name=l91 lab=dn_set_stack}
C {lab_pin.sym} 360 200 0 0 {name=l92 lab=vss}
T {dn side mirrors the up side} 385 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l93 lab=dn_n}
C {lab_pin.sym} 620 170 0 0 {name=l94 lab=dn_set_stack}
C {lab_pin.sym} 620 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 400 0 0 {name=MDS3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 400 0 0 {name=l97 lab=fb_n}
C {lab_pin.sym} -680 370 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} -680 430 0 0 {name=l99 lab=dn_set}
C {lab_pin.sym} -680 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 400 0 0 {name=MDS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 400 0 0 {name=l101 lab=dn_n}
C {lab_pin.sym} -420 370 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} -420 430 0 0 {name=l103 lab=dn_set}
C {lab_pin.sym} -420 400 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 400 0 0 {name=MDH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 400 0 0 {name=l105 lab=dn_set}
C {lab_pin.sym} -160 370 0 0 {name=l106 lab=dn_hold}
C {lab_pin.sym} -160 430 0 0 {name=l107 lab=dn_hold_stack}
C {lab_pin.sym} -160 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MDH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 400 0 0 {name=l109 lab=dn_clear}
C {lab_pin.sym} 100 370 0 0 {name=l110 lab=dn_hold_stack}
C {lab_pin.sym} 100 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MDH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=l113 lab=dn_set}
C {lab_pin.sym} 360 370 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 360 430 0 0 {name=l115 lab=dn_hold}
C {lab_pin.sym} 360 400 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MDH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l117 lab=dn_clear}
C {lab_pin.sym} 620 370 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l119 lab=dn_hold}
C {lab_pin.sym} 620 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=MDC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 600 0 0 {name=l121 lab=dn_hold}
C {lab_pin.sym} -680 570 0 0 {name=l122 lab=dn_clear}
C {lab_pin.sym} -680 630 0 0 {name=l123 lab=dn_clear_stack}
C {lab_pin.sym} -680 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 600 0 0 {name=MDC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 600 0 0 {name=l125 lab=reset_n}
C {lab_pin.sym} -420 570 0 0 {name=l126 lab=dn_clear_stack}
C {lab_pin.sym} -420 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 0 {name=MDC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 600 0 0 {name=l129 lab=dn_hold}
C {lab_pin.sym} -160 570 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} -160 630 0 0 {name=l131 lab=dn_clear}
C {lab_pin.sym} -160 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 600 0 0 {name=MDC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 600 0 0 {name=l133 lab=reset_n}
C {lab_pin.sym} 100 570 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 100 630 0 0 {name=l135 lab=dn_clear}
C {lab_pin.sym} 100 600 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=MDO1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 0 {name=l137 lab=dn_set}
C {lab_pin.sym} 360 570 0 0 {name=l138 lab=dn_n}
C {lab_pin.sym} 360 630 0 0 {name=l139 lab=dn_out_stack1}
C {lab_pin.sym} 360 600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDO2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l141 lab=dn_hold}
C {lab_pin.sym} 620 570 0 0 {name=l142 lab=dn_out_stack1}
C {lab_pin.sym} 620 630 0 0 {name=l143 lab=dn_out_stack2}
C {lab_pin.sym} 620 600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 800 0 0 {name=MDO3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 800 0 0 {name=l145 lab=reset_n}
C {lab_pin.sym} -680 770 0 0 {name=l146 lab=dn_out_stack2}
C {lab_pin.sym} -680 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 800 0 0 {name=MDO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 800 0 0 {name=l149 lab=dn_set}
C {lab_pin.sym} -420 770 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} -420 830 0 0 {name=l151 lab=dn_n}
C {lab_pin.sym} -420 800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 800 0 0 {name=MDO5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 800 0 0 {name=l153 lab=dn_hold}
C {lab_pin.sym} -160 770 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -160 830 0 0 {name=l155 lab=dn_n}
C {lab_pin.sym} -160 800 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 800 0 0 {name=MDO6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 800 0 0 {name=l157 lab=reset_n}
C {lab_pin.sym} 100 770 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 100 830 0 0 {name=l159 lab=dn_n}
C {lab_pin.sym} 100 800 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MRS1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 800 0 0 {name=l161 lab=up_sense}
C {lab_pin.sym} 360 770 0 0 {name=l162 lab=reset_n}
C {lab_pin.sym} 360 830 0 0 {name=l163 lab=reset_stack}
C {lab_pin.sym} 360 800 0 0 {name=l164 lab=vss}
T {reset_n = not(up_sense and dn_sense or clr)} 385 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MRS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l165 lab=dn_sense}
C {lab_pin.sym} 620 770 0 0 {name=l166 lab=reset_stack}
C {lab_pin.sym} 620 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1000 0 0 {name=MRS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1000 0 0 {name=l169 lab=clr}
C {lab_pin.sym} -680 970 0 0 {name=l170 lab=reset_n}
C {lab_pin.sym} -680 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -680 1000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1000 0 0 {name=MRS4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1000 0 0 {name=l173 lab=clr}
C {lab_pin.sym} -420 970 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} -420 1030 0 0 {name=l175 lab=reset_clear}
C {lab_pin.sym} -420 1000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1000 0 0 {name=MRS5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 1000 0 0 {name=l177 lab=up_sense}
C {lab_pin.sym} -160 970 0 0 {name=l178 lab=reset_clear}
C {lab_pin.sym} -160 1030 0 0 {name=l179 lab=reset_n}
C {lab_pin.sym} -160 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1000 0 0 {name=MRS6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1000 0 0 {name=l181 lab=dn_sense}
C {lab_pin.sym} 100 970 0 0 {name=l182 lab=reset_clear}
C {lab_pin.sym} 100 1030 0 0 {name=l183 lab=reset_n}
C {lab_pin.sym} 100 1000 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1200 0 0 {name=MUB7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1200 0 0 {name=l193 lab=up_n}
C {lab_pin.sym} -680 1170 0 0 {name=l194 lab=up_drive}
C {lab_pin.sym} -680 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -680 1200 0 0 {name=l196 lab=vss}
T {three inverters for up} -655 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1200 0 0 {name=MUB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1200 0 0 {name=l197 lab=up_n}
C {lab_pin.sym} -420 1170 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} -420 1230 0 0 {name=l199 lab=up_drive}
C {lab_pin.sym} -420 1200 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1200 0 0 {name=MUB3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1200 0 0 {name=l201 lab=up_pass}
C {lab_pin.sym} -160 1170 0 0 {name=l202 lab=upb_mid}
C {lab_pin.sym} -160 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} -160 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1200 0 0 {name=MUB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1200 0 0 {name=l205 lab=up_pass}
C {lab_pin.sym} 100 1170 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 100 1230 0 0 {name=l207 lab=upb_mid}
C {lab_pin.sym} 100 1200 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1200 0 0 {name=MUT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1200 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 360 1170 0 0 {name=l210 lab=up_n}
C {lab_pin.sym} 360 1230 0 0 {name=l211 lab=up_pass}
C {lab_pin.sym} 360 1200 0 0 {name=l212 lab=vss}
T {pass gate matches one inverter delay, so up and upb cross together} 385 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MUT2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 620 1170 0 0 {name=l214 lab=up_pass}
C {lab_pin.sym} 620 1230 0 0 {name=l215 lab=up_n}
C {lab_pin.sym} 620 1200 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1400 0 0 {name=MUB5 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1400 0 0 {name=l217 lab=up_mid}
C {lab_pin.sym} -680 1370 0 0 {name=l218 lab=up}
C {lab_pin.sym} -680 1430 0 0 {name=l219 lab=vss}
C {lab_pin.sym} -680 1400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1400 0 0 {name=MUB6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1400 0 0 {name=l221 lab=up_mid}
C {lab_pin.sym} -420 1370 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} -420 1430 0 0 {name=l223 lab=up}
C {lab_pin.sym} -420 1400 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1400 0 0 {name=MDB7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1400 0 0 {name=l233 lab=dn_n}
C {lab_pin.sym} 360 1370 0 0 {name=l234 lab=dn_drive}
C {lab_pin.sym} 360 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 360 1400 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MDB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l237 lab=dn_n}
C {lab_pin.sym} 620 1370 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l239 lab=dn_drive}
C {lab_pin.sym} 620 1400 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1600 0 0 {name=MDB3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1600 0 0 {name=l241 lab=dn_pass}
C {lab_pin.sym} -680 1570 0 0 {name=l242 lab=dnb_mid}
C {lab_pin.sym} -680 1630 0 0 {name=l243 lab=vss}
C {lab_pin.sym} -680 1600 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1600 0 0 {name=MDB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1600 0 0 {name=l245 lab=dn_pass}
C {lab_pin.sym} -420 1570 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} -420 1630 0 0 {name=l247 lab=dnb_mid}
C {lab_pin.sym} -420 1600 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1600 0 0 {name=MDT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1600 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -160 1570 0 0 {name=l250 lab=dn_n}
C {lab_pin.sym} -160 1630 0 0 {name=l251 lab=dn_pass}
C {lab_pin.sym} -160 1600 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1600 0 0 {name=MDT2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1600 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 100 1570 0 0 {name=l254 lab=dn_pass}
C {lab_pin.sym} 100 1630 0 0 {name=l255 lab=dn_n}
C {lab_pin.sym} 100 1600 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1600 0 0 {name=MDB5 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1600 0 0 {name=l257 lab=dn_mid}
C {lab_pin.sym} 360 1570 0 0 {name=l258 lab=dn}
C {lab_pin.sym} 360 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 360 1600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MDB6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l261 lab=dn_mid}
C {lab_pin.sym} 620 1570 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 620 1630 0 0 {name=l263 lab=dn}
C {lab_pin.sym} 620 1600 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -700 1800 0 0 {name=CWU model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1770 0 0 {name=l265 lab=up}
C {lab_pin.sym} -700 1830 0 0 {name=l266 lab=vss}
T {wire load 10 fF} -655 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -440 1800 0 0 {name=CWUB model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} -440 1770 0 0 {name=l267 lab=upb}
C {lab_pin.sym} -440 1830 0 0 {name=l268 lab=vss}
T {wire load 10 fF} -395 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -180 1800 0 0 {name=CWD model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} -180 1770 0 0 {name=l269 lab=dn}
C {lab_pin.sym} -180 1830 0 0 {name=l270 lab=vss}
T {wire load 10 fF} -135 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 1800 0 0 {name=CWDB model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1770 0 0 {name=l271 lab=dnb}
C {lab_pin.sym} 80 1830 0 0 {name=l272 lab=vss}
T {wire load 10 fF} 125 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 2000 0 0 {name=MUBM1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 2000 0 0 {name=l1002 lab=up_drive}
C {lab_pin.sym} -680 1970 0 0 {name=l1003 lab=up_mid}
C {lab_pin.sym} -680 2030 0 0 {name=l1004 lab=vss}
C {lab_pin.sym} -680 2000 0 0 {name=l1005 lab=vss}
T {strong towards the reset edge, weak towards the set edge, to shorten the reset overlap} -655 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 2000 0 0 {name=MUBM2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2000 0 0 {name=l1007 lab=up_drive}
C {lab_pin.sym} -420 1970 0 0 {name=l1008 lab=vdd}
C {lab_pin.sym} -420 2030 0 0 {name=l1009 lab=up_mid}
C {lab_pin.sym} -420 2000 0 0 {name=l1010 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 2000 0 0 {name=MUBF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 2000 0 0 {name=l1012 lab=upb_mid}
C {lab_pin.sym} -160 1970 0 0 {name=l1013 lab=upb}
C {lab_pin.sym} -160 2030 0 0 {name=l1014 lab=vss}
C {lab_pin.sym} -160 2000 0 0 {name=l1015 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2000 0 0 {name=MUBF2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2000 0 0 {name=l1017 lab=upb_mid}
C {lab_pin.sym} 100 1970 0 0 {name=l1018 lab=vdd}
C {lab_pin.sym} 100 2030 0 0 {name=l1019 lab=upb}
C {lab_pin.sym} 100 2000 0 0 {name=l1020 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2000 0 0 {name=MDBM1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2000 0 0 {name=l1022 lab=dn_drive}
C {lab_pin.sym} 360 1970 0 0 {name=l1023 lab=dn_mid}
C {lab_pin.sym} 360 2030 0 0 {name=l1024 lab=vss}
C {lab_pin.sym} 360 2000 0 0 {name=l1025 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MDBM2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l1027 lab=dn_drive}
C {lab_pin.sym} 620 1970 0 0 {name=l1028 lab=vdd}
C {lab_pin.sym} 620 2030 0 0 {name=l1029 lab=dn_mid}
C {lab_pin.sym} 620 2000 0 0 {name=l1030 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 2200 0 0 {name=MDBF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 2200 0 0 {name=l1032 lab=dnb_mid}
C {lab_pin.sym} -680 2170 0 0 {name=l1033 lab=dnb}
C {lab_pin.sym} -680 2230 0 0 {name=l1034 lab=vss}
C {lab_pin.sym} -680 2200 0 0 {name=l1035 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 2200 0 0 {name=MDBF2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2200 0 0 {name=l1037 lab=dnb_mid}
C {lab_pin.sym} -420 2170 0 0 {name=l1038 lab=vdd}
C {lab_pin.sym} -420 2230 0 0 {name=l1039 lab=dnb}
C {lab_pin.sym} -420 2200 0 0 {name=l1040 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 2200 0 0 {name=MUR1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 2200 0 0 {name=l3000 lab=up_mid}
C {lab_pin.sym} -160 2170 0 0 {name=l3001 lab=up_sense}
C {lab_pin.sym} -160 2230 0 0 {name=l3002 lab=vss}
C {lab_pin.sym} -160 2200 0 0 {name=l3003 lab=vss}
T {reset sense, apart from the outputs so that its switching does not load them} -135 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2200 0 0 {name=MUR2 l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2200 0 0 {name=l3004 lab=up_mid}
C {lab_pin.sym} 100 2230 0 0 {name=l3005 lab=up_sense}
C {lab_pin.sym} 100 2170 0 0 {name=l3006 lab=vdd}
C {lab_pin.sym} 100 2200 0 0 {name=l3007 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2200 0 0 {name=MDR1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2200 0 0 {name=l3008 lab=dn_mid}
C {lab_pin.sym} 360 2170 0 0 {name=l3009 lab=dn_sense}
C {lab_pin.sym} 360 2230 0 0 {name=l3010 lab=vss}
C {lab_pin.sym} 360 2200 0 0 {name=l3011 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MDR2 l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2200 0 0 {name=l3012 lab=dn_mid}
C {lab_pin.sym} 620 2230 0 0 {name=l3013 lab=dn_sense}
C {lab_pin.sym} 620 2170 0 0 {name=l3014 lab=vdd}
C {lab_pin.sym} 620 2200 0 0 {name=l3015 lab=vdd}
