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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stacka}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum, 200 MHz} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=stacka}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=stackb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=stackb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=y}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 280 190 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=stackc}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=y}
C {lab_pin.sym} 540 190 0 0 {name=l34 lab=stackc}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=stackd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 800 190 0 0 {name=l38 lab=stackd}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {reset foot} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 1060 190 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {holds qb high in reset} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1320 190 0 0 {name=l46 lab=qb_buf}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
T {keeps qb light} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 20 410 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=qb_buf}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=qb_buf}
C {lab_pin.sym} 280 410 0 0 {name=l54 lab=out}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
T {drives clk_ctl wire and logic} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l57 lab=qb_buf}
C {lab_pin.sym} 540 410 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=out}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C16 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l61 lab=out}
C {lab_pin.sym} 780 470 0 0 {name=l62 lab=vss}
T {wire load estimate, 10 fF} 820 380 0 0 0.2 0.2 {}
