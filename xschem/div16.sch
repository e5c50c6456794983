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
T {first stage is tspc because a static flop of these devices toggles only up to 3.1 GHz at ss_hot} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=stacka}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {a quarter of the width of div2_tspc} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=stacka}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.35u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=stackb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=stackb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M7 l=0.13u w=0.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M8 l=0.13u w=0.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=stackc}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M9 l=0.13u w=0.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l33 lab=y}
C {lab_pin.sym} 2100 -30 0 0 {name=l34 lab=stackc}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=stackd}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=M10 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 2360 -30 0 0 {name=l38 lab=stackd}
C {lab_pin.sym} 2360 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
T {reset foot} 2380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 2620 30 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=vdd}
T {holds qb high in reset} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 20 190 0 0 {name=l46 lab=ckb2}
C {lab_pin.sym} 20 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l48 lab=vss}
T {minimum load on qb} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 280 250 0 0 {name=l50 lab=ckb2}
C {lab_pin.sym} 280 190 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l53 lab=ckb2}
C {lab_pin.sym} 540 190 0 0 {name=l54 lab=ck2}
C {lab_pin.sym} 540 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l56 lab=vss}
T {clocks the second stage} 560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l57 lab=ckb2}
C {lab_pin.sym} 800 250 0 0 {name=l58 lab=ck2}
C {lab_pin.sym} 800 190 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 800 220 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l61 lab=ckb2}
C {lab_pin.sym} 1060 190 0 0 {name=l62 lab=q2}
C {lab_pin.sym} 1060 250 0 0 {name=l63 lab=m2}
C {lab_pin.sym} 1060 220 0 0 {name=l64 lab=vss}
T {master gate, open while ck is low} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l65 lab=ck2}
C {lab_pin.sym} 1320 250 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 1320 190 0 0 {name=l67 lab=m2}
C {lab_pin.sym} 1320 220 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 220 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 1580 190 0 0 {name=l70 lab=mb2}
C {lab_pin.sym} 1580 250 0 0 {name=l71 lab=nand2}
C {lab_pin.sym} 1580 220 0 0 {name=l72 lab=vss}
T {nand forces mb high in reset} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l73 lab=rst_n}
C {lab_pin.sym} 1840 190 0 0 {name=l74 lab=nand2}
C {lab_pin.sym} 1840 250 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1840 220 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 220 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 220 0 0 {name=l77 lab=m2}
C {lab_pin.sym} 2100 250 0 0 {name=l78 lab=mb2}
C {lab_pin.sym} 2100 190 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2100 220 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 220 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 0 {name=l81 lab=rst_n}
C {lab_pin.sym} 2360 250 0 0 {name=l82 lab=mb2}
C {lab_pin.sym} 2360 190 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2360 220 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 220 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 220 0 0 {name=l85 lab=mb2}
C {lab_pin.sym} 2620 250 0 0 {name=l86 lab=mkeep_p2}
C {lab_pin.sym} 2620 190 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2620 220 0 0 {name=l88 lab=vdd}
T {clocked keeper, minimum} 2640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l89 lab=ckb2}
C {lab_pin.sym} 20 470 0 0 {name=l90 lab=m2}
C {lab_pin.sym} 20 410 0 0 {name=l91 lab=mkeep_p2}
C {lab_pin.sym} 20 440 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l93 lab=ck2}
C {lab_pin.sym} 280 410 0 0 {name=l94 lab=m2}
C {lab_pin.sym} 280 470 0 0 {name=l95 lab=mkeep_n2}
C {lab_pin.sym} 280 440 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l97 lab=mb2}
C {lab_pin.sym} 540 410 0 0 {name=l98 lab=mkeep_n2}
C {lab_pin.sym} 540 470 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l101 lab=ck2}
C {lab_pin.sym} 800 410 0 0 {name=l102 lab=mb2}
C {lab_pin.sym} 800 470 0 0 {name=l103 lab=s2}
C {lab_pin.sym} 800 440 0 0 {name=l104 lab=vss}
T {slave gate, open while ck is high} 820 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l105 lab=ckb2}
C {lab_pin.sym} 1060 470 0 0 {name=l106 lab=mb2}
C {lab_pin.sym} 1060 410 0 0 {name=l107 lab=s2}
C {lab_pin.sym} 1060 440 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l109 lab=s2}
C {lab_pin.sym} 1320 410 0 0 {name=l110 lab=sb2}
C {lab_pin.sym} 1320 470 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l112 lab=vss}
T {small, s is a pass-gate node} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 440 0 0 {name=l113 lab=s2}
C {lab_pin.sym} 1580 470 0 0 {name=l114 lab=sb2}
C {lab_pin.sym} 1580 410 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 440 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 440 0 0 {name=l117 lab=sb2}
C {lab_pin.sym} 1840 470 0 0 {name=l118 lab=skeep_p2}
C {lab_pin.sym} 1840 410 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1840 440 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 440 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 440 0 0 {name=l121 lab=ck2}
C {lab_pin.sym} 2100 470 0 0 {name=l122 lab=s2}
C {lab_pin.sym} 2100 410 0 0 {name=l123 lab=skeep_p2}
C {lab_pin.sym} 2100 440 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 440 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 440 0 0 {name=l125 lab=ckb2}
C {lab_pin.sym} 2360 410 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 2360 470 0 0 {name=l127 lab=skeep_n2}
C {lab_pin.sym} 2360 440 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 440 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 440 0 0 {name=l129 lab=sb2}
C {lab_pin.sym} 2620 410 0 0 {name=l130 lab=skeep_n2}
C {lab_pin.sym} 2620 470 0 0 {name=l131 lab=skeep_r2}
C {lab_pin.sym} 2620 440 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l133 lab=rst_n}
C {lab_pin.sym} 20 630 0 0 {name=l134 lab=skeep_r2}
C {lab_pin.sym} 20 690 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l137 lab=rst_n}
C {lab_pin.sym} 280 690 0 0 {name=l138 lab=s2}
C {lab_pin.sym} 280 630 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l140 lab=vdd}
T {holds s high in reset} 300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l141 lab=sb2}
C {lab_pin.sym} 540 630 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 540 690 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l144 lab=vss}
T {q drives the next stage clock} 560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l145 lab=sb2}
C {lab_pin.sym} 800 690 0 0 {name=l146 lab=q2}
C {lab_pin.sym} 800 630 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 800 660 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l149 lab=sb2}
C {lab_pin.sym} 1060 630 0 0 {name=l150 lab=q3}
C {lab_pin.sym} 1060 690 0 0 {name=l151 lab=m3}
C {lab_pin.sym} 1060 660 0 0 {name=l152 lab=vss}
T {minimum, 0.9 GHz and below} 1080 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l153 lab=q2}
C {lab_pin.sym} 1320 690 0 0 {name=l154 lab=q3}
C {lab_pin.sym} 1320 630 0 0 {name=l155 lab=m3}
C {lab_pin.sym} 1320 660 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 660 0 0 {name=l157 lab=m3}
C {lab_pin.sym} 1580 630 0 0 {name=l158 lab=mb3}
C {lab_pin.sym} 1580 690 0 0 {name=l159 lab=nand3}
C {lab_pin.sym} 1580 660 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 660 0 0 {name=l161 lab=rst_n}
C {lab_pin.sym} 1840 630 0 0 {name=l162 lab=nand3}
C {lab_pin.sym} 1840 690 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1840 660 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 660 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 660 0 0 {name=l165 lab=m3}
C {lab_pin.sym} 2100 690 0 0 {name=l166 lab=mb3}
C {lab_pin.sym} 2100 630 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2100 660 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 660 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 660 0 0 {name=l169 lab=rst_n}
C {lab_pin.sym} 2360 690 0 0 {name=l170 lab=mb3}
C {lab_pin.sym} 2360 630 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2360 660 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 660 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 660 0 0 {name=l173 lab=mb3}
C {lab_pin.sym} 2620 690 0 0 {name=l174 lab=mkeep_p3}
C {lab_pin.sym} 2620 630 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2620 660 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l177 lab=sb2}
C {lab_pin.sym} 20 910 0 0 {name=l178 lab=m3}
C {lab_pin.sym} 20 850 0 0 {name=l179 lab=mkeep_p3}
C {lab_pin.sym} 20 880 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l181 lab=q2}
C {lab_pin.sym} 280 850 0 0 {name=l182 lab=m3}
C {lab_pin.sym} 280 910 0 0 {name=l183 lab=mkeep_n3}
C {lab_pin.sym} 280 880 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l185 lab=mb3}
C {lab_pin.sym} 540 850 0 0 {name=l186 lab=mkeep_n3}
C {lab_pin.sym} 540 910 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 800 850 0 0 {name=l190 lab=mb3}
C {lab_pin.sym} 800 910 0 0 {name=l191 lab=s3}
C {lab_pin.sym} 800 880 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l193 lab=sb2}
C {lab_pin.sym} 1060 910 0 0 {name=l194 lab=mb3}
C {lab_pin.sym} 1060 850 0 0 {name=l195 lab=s3}
C {lab_pin.sym} 1060 880 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 0 {name=l197 lab=s3}
C {lab_pin.sym} 1320 850 0 0 {name=l198 lab=sb3}
C {lab_pin.sym} 1320 910 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 880 0 0 {name=l201 lab=s3}
C {lab_pin.sym} 1580 910 0 0 {name=l202 lab=sb3}
C {lab_pin.sym} 1580 850 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1580 880 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 880 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 880 0 0 {name=l205 lab=sb3}
C {lab_pin.sym} 1840 910 0 0 {name=l206 lab=skeep_p3}
C {lab_pin.sym} 1840 850 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1840 880 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 880 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 880 0 0 {name=l209 lab=q2}
C {lab_pin.sym} 2100 910 0 0 {name=l210 lab=s3}
C {lab_pin.sym} 2100 850 0 0 {name=l211 lab=skeep_p3}
C {lab_pin.sym} 2100 880 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 880 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 880 0 0 {name=l213 lab=sb2}
C {lab_pin.sym} 2360 850 0 0 {name=l214 lab=s3}
C {lab_pin.sym} 2360 910 0 0 {name=l215 lab=skeep_n3}
C {lab_pin.sym} 2360 880 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 880 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 880 0 0 {name=l217 lab=sb3}
C {lab_pin.sym} 2620 850 0 0 {name=l218 lab=skeep_n3}
C {lab_pin.sym} 2620 910 0 0 {name=l219 lab=skeep_r3}
C {lab_pin.sym} 2620 880 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l221 lab=rst_n}
C {lab_pin.sym} 20 1070 0 0 {name=l222 lab=skeep_r3}
C {lab_pin.sym} 20 1130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l225 lab=rst_n}
C {lab_pin.sym} 280 1130 0 0 {name=l226 lab=s3}
C {lab_pin.sym} 280 1070 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l229 lab=sb3}
C {lab_pin.sym} 540 1070 0 0 {name=l230 lab=q3}
C {lab_pin.sym} 540 1130 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=M59 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l233 lab=sb3}
C {lab_pin.sym} 800 1130 0 0 {name=l234 lab=q3}
C {lab_pin.sym} 800 1070 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 800 1100 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l237 lab=sb3}
C {lab_pin.sym} 1060 1070 0 0 {name=l238 lab=out}
C {lab_pin.sym} 1060 1130 0 0 {name=l239 lab=m4}
C {lab_pin.sym} 1060 1100 0 0 {name=l240 lab=vss}
T {minimum, 460 MHz and below} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 0 {name=l241 lab=q3}
C {lab_pin.sym} 1320 1130 0 0 {name=l242 lab=out}
C {lab_pin.sym} 1320 1070 0 0 {name=l243 lab=m4}
C {lab_pin.sym} 1320 1100 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1100 0 0 {name=l245 lab=m4}
C {lab_pin.sym} 1580 1070 0 0 {name=l246 lab=mb4}
C {lab_pin.sym} 1580 1130 0 0 {name=l247 lab=nand4}
C {lab_pin.sym} 1580 1100 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1100 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1100 0 0 {name=l249 lab=rst_n}
C {lab_pin.sym} 1840 1070 0 0 {name=l250 lab=nand4}
C {lab_pin.sym} 1840 1130 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1840 1100 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1100 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1100 0 0 {name=l253 lab=m4}
C {lab_pin.sym} 2100 1130 0 0 {name=l254 lab=mb4}
C {lab_pin.sym} 2100 1070 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 2100 1100 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1100 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1100 0 0 {name=l257 lab=rst_n}
C {lab_pin.sym} 2360 1130 0 0 {name=l258 lab=mb4}
C {lab_pin.sym} 2360 1070 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2360 1100 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 0 {name=l261 lab=mb4}
C {lab_pin.sym} 2620 1130 0 0 {name=l262 lab=mkeep_p4}
C {lab_pin.sym} 2620 1070 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2620 1100 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l265 lab=sb3}
C {lab_pin.sym} 20 1350 0 0 {name=l266 lab=m4}
C {lab_pin.sym} 20 1290 0 0 {name=l267 lab=mkeep_p4}
C {lab_pin.sym} 20 1320 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l269 lab=q3}
C {lab_pin.sym} 280 1290 0 0 {name=l270 lab=m4}
C {lab_pin.sym} 280 1350 0 0 {name=l271 lab=mkeep_n4}
C {lab_pin.sym} 280 1320 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l273 lab=mb4}
C {lab_pin.sym} 540 1290 0 0 {name=l274 lab=mkeep_n4}
C {lab_pin.sym} 540 1350 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1320 0 0 {name=l277 lab=q3}
C {lab_pin.sym} 800 1290 0 0 {name=l278 lab=mb4}
C {lab_pin.sym} 800 1350 0 0 {name=l279 lab=s4}
C {lab_pin.sym} 800 1320 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l281 lab=sb3}
C {lab_pin.sym} 1060 1350 0 0 {name=l282 lab=mb4}
C {lab_pin.sym} 1060 1290 0 0 {name=l283 lab=s4}
C {lab_pin.sym} 1060 1320 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=l285 lab=s4}
C {lab_pin.sym} 1320 1290 0 0 {name=l286 lab=sb4}
C {lab_pin.sym} 1320 1350 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1320 1320 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1320 0 0 {name=l289 lab=s4}
C {lab_pin.sym} 1580 1350 0 0 {name=l290 lab=sb4}
C {lab_pin.sym} 1580 1290 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1580 1320 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1320 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1320 0 0 {name=l293 lab=sb4}
C {lab_pin.sym} 1840 1350 0 0 {name=l294 lab=skeep_p4}
C {lab_pin.sym} 1840 1290 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1840 1320 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1320 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1320 0 0 {name=l297 lab=q3}
C {lab_pin.sym} 2100 1350 0 0 {name=l298 lab=s4}
C {lab_pin.sym} 2100 1290 0 0 {name=l299 lab=skeep_p4}
C {lab_pin.sym} 2100 1320 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1320 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1320 0 0 {name=l301 lab=sb3}
C {lab_pin.sym} 2360 1290 0 0 {name=l302 lab=s4}
C {lab_pin.sym} 2360 1350 0 0 {name=l303 lab=skeep_n4}
C {lab_pin.sym} 2360 1320 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1320 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1320 0 0 {name=l305 lab=sb4}
C {lab_pin.sym} 2620 1290 0 0 {name=l306 lab=skeep_n4}
C {lab_pin.sym} 2620 1350 0 0 {name=l307 lab=skeep_r4}
C {lab_pin.sym} 2620 1320 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l309 lab=rst_n}
C {lab_pin.sym} 20 1510 0 0 {name=l310 lab=skeep_r4}
C {lab_pin.sym} 20 1570 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1540 0 0 {name=l313 lab=rst_n}
C {lab_pin.sym} 280 1570 0 0 {name=l314 lab=s4}
C {lab_pin.sym} 280 1510 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 280 1540 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1540 0 0 {name=l317 lab=sb4}
C {lab_pin.sym} 540 1510 0 0 {name=l318 lab=out}
C {lab_pin.sym} 540 1570 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 540 1540 0 0 {name=l320 lab=vss}
T {drives fb wire, pfd and counter} 560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1540 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l321 lab=sb4}
C {lab_pin.sym} 800 1570 0 0 {name=l322 lab=out}
C {lab_pin.sym} 800 1510 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 800 1540 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C82 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l325 lab=out}
C {lab_pin.sym} 1040 1570 0 0 {name=l326 lab=vss}
T {wire load estimate, 10 fF} 1080 1480 0 0 0.2 0.2 {}
