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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one small gate on ref_in} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {true clock for the flop} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {minimum, 200 MHz} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=m}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=nand}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {nand forces mb high in reset} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l29 lab=rst_n}
C {lab_pin.sym} 280 190 0 0 {name=l30 lab=nand}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=m}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=mkeep_p}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=m}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=mkeep_p}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 20 410 0 0 {name=l50 lab=m}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=mkeep_n}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 280 410 0 0 {name=l54 lab=mkeep_n}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 540 410 0 0 {name=l58 lab=mb}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=s}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 800 470 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 800 410 0 0 {name=l63 lab=s}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l65 lab=s}
C {lab_pin.sym} 1060 410 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1320 470 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 1320 410 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 20 690 0 0 {name=l74 lab=skeep_p}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 280 690 0 0 {name=l78 lab=s}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=skeep_p}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 540 630 0 0 {name=l82 lab=s}
C {lab_pin.sym} 540 690 0 0 {name=l83 lab=skeep_n}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 800 630 0 0 {name=l86 lab=skeep_n}
C {lab_pin.sym} 800 690 0 0 {name=l87 lab=skeep_r}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l89 lab=rst_n}
C {lab_pin.sym} 1060 630 0 0 {name=l90 lab=skeep_r}
C {lab_pin.sym} 1060 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l93 lab=rst_n}
C {lab_pin.sym} 1320 690 0 0 {name=l94 lab=s}
C {lab_pin.sym} 1320 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
T {holds s high in reset} 1340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 20 850 0 0 {name=l98 lab=out}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
T {drives clk_ctl wire and logic} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 280 910 0 0 {name=l102 lab=out}
C {lab_pin.sym} 280 850 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C27 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l105 lab=out}
C {lab_pin.sym} 520 910 0 0 {name=l106 lab=vss}
T {wire load estimate, 10 fF} 560 820 0 0 0.2 0.2 {}
