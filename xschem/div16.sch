v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=rst_n}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
T {every stage is a tspc toggle flop. Reset holds qb1 to qb3 high and qb4 low, so qb4 first falls on the 9th clock edge after the release. A flop on ck2 retimes qb4, so out follows the clock edge two later and the ripple of stages 2 to 4 drops out of its timing} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=qb1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stacka1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {a quarter of the width of div2_tspc} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=stacka1}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=qb1}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.35u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=y1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=y1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=stackb1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=stackb1}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=0.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=qb1}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=0.13u w=0.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 280 190 0 0 {name=l30 lab=qb1}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=stackc1}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=0.13u w=0.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 540 190 0 0 {name=l34 lab=stackc1}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=stackd1}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M10 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 800 190 0 0 {name=l38 lab=stackd1}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {reset foot} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 1060 190 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=qb1}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {holds qb high in reset} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l45 lab=qb1}
C {lab_pin.sym} 1320 190 0 0 {name=l46 lab=ck2}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
T {drives stage 2 and the retiming flop} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=qb1}
C {lab_pin.sym} 20 410 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=ck2}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=qb2}
C {lab_pin.sym} 280 410 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=stacka2}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
T {small, 1.83 GHz and below} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l57 lab=ck2}
C {lab_pin.sym} 540 410 0 0 {name=l58 lab=stacka2}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=x2}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l61 lab=qb2}
C {lab_pin.sym} 800 410 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l65 lab=ck2}
C {lab_pin.sym} 1060 410 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=y2}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M18 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 1320 410 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 1320 470 0 0 {name=l71 lab=stackb2}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=ck2}
C {lab_pin.sym} 20 630 0 0 {name=l74 lab=stackb2}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 280 630 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 280 690 0 0 {name=l79 lab=qb2}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l81 lab=ck2}
C {lab_pin.sym} 540 630 0 0 {name=l82 lab=qb2}
C {lab_pin.sym} 540 690 0 0 {name=l83 lab=stackc2}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l85 lab=y2}
C {lab_pin.sym} 800 630 0 0 {name=l86 lab=stackc2}
C {lab_pin.sym} 800 690 0 0 {name=l87 lab=stackd2}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l89 lab=rst_n}
C {lab_pin.sym} 1060 630 0 0 {name=l90 lab=stackd2}
C {lab_pin.sym} 1060 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l93 lab=rst_n}
C {lab_pin.sym} 1320 630 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l95 lab=qb2}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
T {holds qb2 high in reset} 1340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=qb2}
C {lab_pin.sym} 20 850 0 0 {name=l98 lab=ck3}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M26 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l101 lab=qb2}
C {lab_pin.sym} 280 850 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 280 910 0 0 {name=l103 lab=ck3}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l105 lab=qb3}
C {lab_pin.sym} 540 850 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 540 910 0 0 {name=l107 lab=stacka3}
C {lab_pin.sym} 540 880 0 0 {name=l108 lab=vdd}
T {0.9 GHz and below, widened for the ripple delay of the first out edge} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l109 lab=ck3}
C {lab_pin.sym} 800 850 0 0 {name=l110 lab=stacka3}
C {lab_pin.sym} 800 910 0 0 {name=l111 lab=x3}
C {lab_pin.sym} 800 880 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l113 lab=qb3}
C {lab_pin.sym} 1060 850 0 0 {name=l114 lab=x3}
C {lab_pin.sym} 1060 910 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 0 {name=l117 lab=ck3}
C {lab_pin.sym} 1320 850 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1320 910 0 0 {name=l119 lab=y3}
C {lab_pin.sym} 1320 880 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l121 lab=x3}
C {lab_pin.sym} 20 1070 0 0 {name=l122 lab=y3}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=stackb3}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M32 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l125 lab=ck3}
C {lab_pin.sym} 280 1070 0 0 {name=l126 lab=stackb3}
C {lab_pin.sym} 280 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l129 lab=y3}
C {lab_pin.sym} 540 1070 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 540 1130 0 0 {name=l131 lab=qb3}
C {lab_pin.sym} 540 1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l133 lab=ck3}
C {lab_pin.sym} 800 1070 0 0 {name=l134 lab=qb3}
C {lab_pin.sym} 800 1130 0 0 {name=l135 lab=stackc3}
C {lab_pin.sym} 800 1100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l137 lab=y3}
C {lab_pin.sym} 1060 1070 0 0 {name=l138 lab=stackc3}
C {lab_pin.sym} 1060 1130 0 0 {name=l139 lab=stackd3}
C {lab_pin.sym} 1060 1100 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 0 {name=l141 lab=rst_n}
C {lab_pin.sym} 1320 1070 0 0 {name=l142 lab=stackd3}
C {lab_pin.sym} 1320 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l145 lab=rst_n}
C {lab_pin.sym} 20 1290 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=qb3}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vdd}
T {holds qb3 high in reset} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M38 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l149 lab=qb3}
C {lab_pin.sym} 280 1290 0 0 {name=l150 lab=ck4}
C {lab_pin.sym} 280 1350 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 1320 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M39 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l153 lab=qb3}
C {lab_pin.sym} 540 1290 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 540 1350 0 0 {name=l155 lab=ck4}
C {lab_pin.sym} 540 1320 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1320 0 0 {name=l157 lab=qb4}
C {lab_pin.sym} 800 1290 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 800 1350 0 0 {name=l159 lab=stacka4}
C {lab_pin.sym} 800 1320 0 0 {name=l160 lab=vdd}
T {460 MHz and below, output stacks widened for the ripple delay} 820 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l161 lab=ck4}
C {lab_pin.sym} 1060 1290 0 0 {name=l162 lab=stacka4}
C {lab_pin.sym} 1060 1350 0 0 {name=l163 lab=x4}
C {lab_pin.sym} 1060 1320 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=l165 lab=qb4}
C {lab_pin.sym} 1320 1290 0 0 {name=l166 lab=x4}
C {lab_pin.sym} 1320 1350 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1320 1320 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l169 lab=ck4}
C {lab_pin.sym} 20 1510 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1570 0 0 {name=l171 lab=y4}
C {lab_pin.sym} 20 1540 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1540 0 0 {name=l173 lab=x4}
C {lab_pin.sym} 280 1510 0 0 {name=l174 lab=y4}
C {lab_pin.sym} 280 1570 0 0 {name=l175 lab=stackb4}
C {lab_pin.sym} 280 1540 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1540 0 0 {name=l177 lab=ck4}
C {lab_pin.sym} 540 1510 0 0 {name=l178 lab=stackb4}
C {lab_pin.sym} 540 1570 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 540 1540 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1540 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l181 lab=y4}
C {lab_pin.sym} 800 1510 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 800 1570 0 0 {name=l183 lab=qb4}
C {lab_pin.sym} 800 1540 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=M47 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1540 0 0 {name=l185 lab=ck4}
C {lab_pin.sym} 1060 1510 0 0 {name=l186 lab=qb4}
C {lab_pin.sym} 1060 1570 0 0 {name=l187 lab=stackc4}
C {lab_pin.sym} 1060 1540 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=M48 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1540 0 0 {name=l189 lab=y4}
C {lab_pin.sym} 1320 1510 0 0 {name=l190 lab=stackc4}
C {lab_pin.sym} 1320 1570 0 0 {name=l191 lab=stackd4}
C {lab_pin.sym} 1320 1540 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M49 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l193 lab=rst_n}
C {lab_pin.sym} 20 1730 0 0 {name=l194 lab=stackd4}
C {lab_pin.sym} 20 1790 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1760 0 0 {name=l197 lab=rst_b}
C {lab_pin.sym} 280 1730 0 0 {name=l198 lab=qb4}
C {lab_pin.sym} 280 1790 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 280 1760 0 0 {name=l200 lab=vss}
T {holds qb4 low in reset} 300 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1760 0 0 {name=l201 lab=qb5}
C {lab_pin.sym} 540 1730 0 0 {name=l202 lab=qb_buf}
C {lab_pin.sym} 540 1790 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l204 lab=vss}
T {keeps qb5 light} 560 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=M52 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1760 0 0 {name=l205 lab=qb5}
C {lab_pin.sym} 800 1730 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 800 1790 0 0 {name=l207 lab=qb_buf}
C {lab_pin.sym} 800 1760 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1760 0 0 {name=l209 lab=qb_buf}
C {lab_pin.sym} 1060 1730 0 0 {name=l210 lab=out}
C {lab_pin.sym} 1060 1790 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1060 1760 0 0 {name=l212 lab=vss}
T {drives fb wire, pfd and counter} 1080 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1760 0 0 {name=l213 lab=qb_buf}
C {lab_pin.sym} 1320 1730 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1320 1790 0 0 {name=l215 lab=out}
C {lab_pin.sym} 1320 1760 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=C55 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l217 lab=out}
C {lab_pin.sym} 0 2010 0 0 {name=l218 lab=vss}
T {wire load estimate, 10 fF} 40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1980 0 0 {name=l219 lab=rst_n}
C {lab_pin.sym} 280 1950 0 0 {name=l220 lab=rst_b}
C {lab_pin.sym} 280 2010 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 280 1980 0 0 {name=l222 lab=vss}
T {reset for the stages held low} 300 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=M57 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1980 0 0 {name=l223 lab=rst_n}
C {lab_pin.sym} 540 1950 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 540 2010 0 0 {name=l225 lab=rst_b}
C {lab_pin.sym} 540 1980 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l231 lab=qb4}
C {lab_pin.sym} 20 2170 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l233 lab=stacka5}
C {lab_pin.sym} 20 2200 0 0 {name=l234 lab=vdd}
T {retiming flop, samples qb4 on ck2 two clock edges after stage 4 toggles, when the ripple has settled at every corner} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2200 0 0 {name=l235 lab=ck2}
C {lab_pin.sym} 280 2170 0 0 {name=l236 lab=stacka5}
C {lab_pin.sym} 280 2230 0 0 {name=l237 lab=x5}
C {lab_pin.sym} 280 2200 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2200 0 0 {name=l239 lab=qb4}
C {lab_pin.sym} 540 2170 0 0 {name=l240 lab=x5}
C {lab_pin.sym} 540 2230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 540 2200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2200 0 0 {name=l243 lab=ck2}
C {lab_pin.sym} 800 2170 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 800 2230 0 0 {name=l245 lab=y5}
C {lab_pin.sym} 800 2200 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=M63 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2200 0 0 {name=l247 lab=x5}
C {lab_pin.sym} 1060 2170 0 0 {name=l248 lab=y5}
C {lab_pin.sym} 1060 2230 0 0 {name=l249 lab=stackb5}
C {lab_pin.sym} 1060 2200 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=M64 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2200 0 0 {name=l251 lab=ck2}
C {lab_pin.sym} 1320 2170 0 0 {name=l252 lab=stackb5}
C {lab_pin.sym} 1320 2230 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1320 2200 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2420 0 0 {name=l255 lab=y5}
C {lab_pin.sym} 20 2390 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 20 2450 0 0 {name=l257 lab=qb5}
C {lab_pin.sym} 20 2420 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2420 0 0 {name=l259 lab=ck2}
C {lab_pin.sym} 280 2390 0 0 {name=l260 lab=qb5}
C {lab_pin.sym} 280 2450 0 0 {name=l261 lab=stackc5}
C {lab_pin.sym} 280 2420 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2420 0 0 {name=l263 lab=y5}
C {lab_pin.sym} 540 2390 0 0 {name=l264 lab=stackc5}
C {lab_pin.sym} 540 2450 0 0 {name=l265 lab=stackd5}
C {lab_pin.sym} 540 2420 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2420 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2420 0 0 {name=l267 lab=rst_n}
C {lab_pin.sym} 800 2390 0 0 {name=l268 lab=stackd5}
C {lab_pin.sym} 800 2450 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 800 2420 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2420 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 0 {name=l271 lab=rst_n}
C {lab_pin.sym} 1060 2390 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1060 2450 0 0 {name=l273 lab=qb5}
C {lab_pin.sym} 1060 2420 0 0 {name=l274 lab=vdd}
T {holds qb5 high in reset} 1080 2360 0 0 0.2 0.2 {}
