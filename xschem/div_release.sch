v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=clk_half}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=div_rst_n}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=pfd_clr}
C {opin.sym} -400 -220 0 0 {name=p5 lab=div_clr_n}
C {opin.sym} -400 -200 0 0 {name=p6 lab=pfd_clear}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mref1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=div_rst_n}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stacka_ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {takes div_rst_n on a ref edge} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Mref2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=stacka_ref}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=x_ref}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mref3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=div_rst_n}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=x_ref}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mref4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=y_ref}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mref5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=x_ref}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=y_ref}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=stackb_ref}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mref6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=stackb_ref}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mref7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=y_ref}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=qb_ref}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=Mref8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 280 190 0 0 {name=l30 lab=qb_ref}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=stackc_ref}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Mref9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=y_ref}
C {lab_pin.sym} 540 190 0 0 {name=l34 lab=stackc_ref}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=stackd_ref}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=Mref10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=div_rst_n}
C {lab_pin.sym} 800 190 0 0 {name=l38 lab=stackd_ref}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {clear foot} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=Mref11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=div_rst_n}
C {lab_pin.sym} 1060 190 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=qb_ref}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {q low while div_rst_n is low} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=Mref12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l45 lab=qb_ref}
C {lab_pin.sym} 1320 190 0 0 {name=l46 lab=q_ref}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
T {drives the nand and the first retiming flop} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mref13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=qb_ref}
C {lab_pin.sym} 20 410 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=q_ref}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=Mclk1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=clk_half}
C {lab_pin.sym} 280 410 0 0 {name=l54 lab=clk_b}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
T {retiming flops clocked on the falling edge of clk_half} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=Mclk2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l57 lab=clk_half}
C {lab_pin.sym} 540 410 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=clk_b}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=Mlate1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l61 lab=q_ref}
C {lab_pin.sym} 800 410 0 0 {name=l62 lab=ref_drive}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
T {rc delay ahead of the retiming flops, set for the least first-edge error over the corners} 820 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=Mlate2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l65 lab=q_ref}
C {lab_pin.sym} 1060 410 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=ref_drive}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=Clate model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l69 lab=ref_mid}
C {lab_pin.sym} 1300 470 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mlate3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l71 lab=ref_mid}
C {lab_pin.sym} 20 630 0 0 {name=l72 lab=q_late}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=Mlate4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l75 lab=ref_mid}
C {lab_pin.sym} 280 630 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 280 690 0 0 {name=l77 lab=q_late}
C {lab_pin.sym} 280 660 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=Mfirst1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l79 lab=q_late}
C {lab_pin.sym} 540 630 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l81 lab=stacka_first}
C {lab_pin.sym} 540 660 0 0 {name=l82 lab=vdd}
T {first retiming flop} 560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=Mfirst2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l83 lab=clk_b}
C {lab_pin.sym} 800 630 0 0 {name=l84 lab=stacka_first}
C {lab_pin.sym} 800 690 0 0 {name=l85 lab=x_first}
C {lab_pin.sym} 800 660 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=Mfirst3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l87 lab=q_late}
C {lab_pin.sym} 1060 630 0 0 {name=l88 lab=x_first}
C {lab_pin.sym} 1060 690 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=Mfirst4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l91 lab=clk_b}
C {lab_pin.sym} 1320 630 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l93 lab=y_first}
C {lab_pin.sym} 1320 660 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mfirst5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l95 lab=x_first}
C {lab_pin.sym} 20 850 0 0 {name=l96 lab=y_first}
C {lab_pin.sym} 20 910 0 0 {name=l97 lab=stackb_first}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=Mfirst6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l99 lab=clk_b}
C {lab_pin.sym} 280 850 0 0 {name=l100 lab=stackb_first}
C {lab_pin.sym} 280 910 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=Mfirst7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l103 lab=y_first}
C {lab_pin.sym} 540 850 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 540 910 0 0 {name=l105 lab=qb_first}
C {lab_pin.sym} 540 880 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=Mfirst8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l107 lab=clk_b}
C {lab_pin.sym} 800 850 0 0 {name=l108 lab=qb_first}
C {lab_pin.sym} 800 910 0 0 {name=l109 lab=stackc_first}
C {lab_pin.sym} 800 880 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=Mfirst9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l111 lab=y_first}
C {lab_pin.sym} 1060 850 0 0 {name=l112 lab=stackc_first}
C {lab_pin.sym} 1060 910 0 0 {name=l113 lab=stackd_first}
C {lab_pin.sym} 1060 880 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=Mfirst10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 0 {name=l115 lab=div_rst_n}
C {lab_pin.sym} 1320 850 0 0 {name=l116 lab=stackd_first}
C {lab_pin.sym} 1320 910 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mfirst11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l119 lab=div_rst_n}
C {lab_pin.sym} 20 1070 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l121 lab=qb_first}
C {lab_pin.sym} 20 1100 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=Mfirst12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l123 lab=qb_first}
C {lab_pin.sym} 280 1070 0 0 {name=l124 lab=q_first}
C {lab_pin.sym} 280 1130 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=Mfirst13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l127 lab=qb_first}
C {lab_pin.sym} 540 1070 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 540 1130 0 0 {name=l129 lab=q_first}
C {lab_pin.sym} 540 1100 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=Msecond1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l131 lab=q_first}
C {lab_pin.sym} 800 1070 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 800 1130 0 0 {name=l133 lab=stacka_second}
C {lab_pin.sym} 800 1100 0 0 {name=l134 lab=vdd}
T {second retiming flop} 820 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=Msecond2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l135 lab=clk_b}
C {lab_pin.sym} 1060 1070 0 0 {name=l136 lab=stacka_second}
C {lab_pin.sym} 1060 1130 0 0 {name=l137 lab=x_second}
C {lab_pin.sym} 1060 1100 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=Msecond3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 0 {name=l139 lab=q_first}
C {lab_pin.sym} 1320 1070 0 0 {name=l140 lab=x_second}
C {lab_pin.sym} 1320 1130 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Msecond4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l143 lab=clk_b}
C {lab_pin.sym} 20 1290 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l145 lab=y_second}
C {lab_pin.sym} 20 1320 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=Msecond5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l147 lab=x_second}
C {lab_pin.sym} 280 1290 0 0 {name=l148 lab=y_second}
C {lab_pin.sym} 280 1350 0 0 {name=l149 lab=stackb_second}
C {lab_pin.sym} 280 1320 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=Msecond6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l151 lab=clk_b}
C {lab_pin.sym} 540 1290 0 0 {name=l152 lab=stackb_second}
C {lab_pin.sym} 540 1350 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=Msecond7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1320 0 0 {name=l155 lab=y_second}
C {lab_pin.sym} 800 1290 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 800 1350 0 0 {name=l157 lab=qb_second}
C {lab_pin.sym} 800 1320 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=Msecond8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l159 lab=clk_b}
C {lab_pin.sym} 1060 1290 0 0 {name=l160 lab=qb_second}
C {lab_pin.sym} 1060 1350 0 0 {name=l161 lab=stackc_second}
C {lab_pin.sym} 1060 1320 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=Msecond9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=l163 lab=y_second}
C {lab_pin.sym} 1320 1290 0 0 {name=l164 lab=stackc_second}
C {lab_pin.sym} 1320 1350 0 0 {name=l165 lab=stackd_second}
C {lab_pin.sym} 1320 1320 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=Msecond10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l167 lab=div_rst_n}
C {lab_pin.sym} 20 1510 0 0 {name=l168 lab=stackd_second}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l170 lab=vss}
T {wide qb stack, so div_clr_n rises well before the next falling clk_half edge} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=Msecond11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1540 0 0 {name=l171 lab=div_rst_n}
C {lab_pin.sym} 280 1510 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 280 1570 0 0 {name=l173 lab=qb_second}
C {lab_pin.sym} 280 1540 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=Mbuf1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1540 0 0 {name=l175 lab=qb_second}
C {lab_pin.sym} 540 1510 0 0 {name=l176 lab=div_clr_n}
C {lab_pin.sym} 540 1570 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 540 1540 0 0 {name=l178 lab=vss}
T {one driver for all four reset feet of div16} 560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1540 0 0 {name=Mbuf2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l179 lab=qb_second}
C {lab_pin.sym} 800 1510 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 800 1570 0 0 {name=l181 lab=div_clr_n}
C {lab_pin.sym} 800 1540 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=Cclr model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l183 lab=div_clr_n}
C {lab_pin.sym} 1040 1570 0 0 {name=l184 lab=vss}
T {wire load estimate, 5 fF} 1080 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=Mrun1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1540 0 0 {name=l185 lab=pfd_clr}
C {lab_pin.sym} 1320 1510 0 0 {name=l186 lab=run}
C {lab_pin.sym} 1320 1570 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1320 1540 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=Mrun2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l189 lab=pfd_clr}
C {lab_pin.sym} 20 1730 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 20 1790 0 0 {name=l191 lab=run}
C {lab_pin.sym} 20 1760 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=Mnand1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1760 0 0 {name=l193 lab=q_ref}
C {lab_pin.sym} 280 1730 0 0 {name=l194 lab=pfd_clear}
C {lab_pin.sym} 280 1790 0 0 {name=l195 lab=nand_stack}
C {lab_pin.sym} 280 1760 0 0 {name=l196 lab=vss}
T {pfd held clear until q_ref rises after the releasing edge} 300 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=Mnand2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1760 0 0 {name=l197 lab=run}
C {lab_pin.sym} 540 1730 0 0 {name=l198 lab=nand_stack}
C {lab_pin.sym} 540 1790 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=Mnand3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1760 0 0 {name=l201 lab=q_ref}
C {lab_pin.sym} 800 1730 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 800 1790 0 0 {name=l203 lab=pfd_clear}
C {lab_pin.sym} 800 1760 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=Mnand4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1760 0 0 {name=l205 lab=run}
C {lab_pin.sym} 1060 1730 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1060 1790 0 0 {name=l207 lab=pfd_clear}
C {lab_pin.sym} 1060 1760 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 1760 0 0 {name=Cpfd model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 0 {name=l209 lab=pfd_clear}
C {lab_pin.sym} 1300 1790 0 0 {name=l210 lab=vss}
T {wire load estimate, 5 fF} 1340 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=Rlate w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l900 lab=ref_drive}
C {lab_pin.sym} 1560 470 0 0 {name=l901 lab=ref_mid}
T {3.5 kohm} 1600 380 0 0 0.2 0.2 {}
