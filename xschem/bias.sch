v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=en}
C {opin.sym} -900 -580 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -900 -560 0 0 {name=p3 lab=ib_ota}
C {opin.sym} -900 -540 0 0 {name=p4 lab=vbdeg}
C {opin.sym} -900 -520 0 0 {name=p5 lab=vbv1}
C {opin.sym} -900 -500 0 0 {name=p6 lab=vbv2}
C {opin.sym} -900 -480 0 0 {name=p7 lab=vbv3}
C {opin.sym} -900 -460 0 0 {name=p8 lab=vbv4}
C {opin.sym} -900 -440 0 0 {name=p9 lab=vbv5}
C {opin.sym} -900 -420 0 0 {name=p10 lab=vmid}
C {iopin.sym} -900 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 -380 0 0 {name=p12 lab=vss}
T {enable} -900 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -200 0 0 {name=l1 lab=en}
C {lab_pin.sym} -780 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -170 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} -780 -200 0 0 {name=l4 lab=vdd}
T {logic inverter} -750 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 50 0 0 {name=l5 lab=en}
C {lab_pin.sym} -780 20 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} -780 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 50 0 0 {name=l8 lab=vss}
T {logic inverter} -750 30 0 0 0.2 0.2 {}
T {threshold reference} -300 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -280 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -280 -170 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} -280 -200 0 0 {name=l12 lab=vdd}
T {low vsg at 1.14 v, short to keep pbias fast} -250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 220 -230 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=follow}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
T {same as the diode} 250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=M5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 50 0 0 {name=l17 lab=follow}
C {lab_pin.sym} -280 20 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} -280 80 0 0 {name=l19 lab=vref}
C {lab_pin.sym} -280 50 0 0 {name=l20 lab=vss}
T {weak inversion keeps follow low} -250 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 220 20 0 0 {name=l22 lab=follow}
C {lab_pin.sym} 220 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l24 lab=vss}
T {zero-tc vgs of 0.45 v at 20 ua} 250 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=R1 w=0.5u l=44.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 270 0 0 {name=l25 lab=vref}
C {lab_pin.sym} -300 330 0 0 {name=l26 lab=vss}
T {22.7 kohm, 20 ua at the zero-tc vgs} -270 280 0 0 0.2 0.2 {}
T {standby and start-up} 700 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l27 lab=en}
C {lab_pin.sym} 720 -230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 720 -170 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 720 -200 0 0 {name=l30 lab=vdd}
T {mirrors off in standby} 750 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l31 lab=en_n}
C {lab_pin.sym} 720 20 0 0 {name=l32 lab=follow}
C {lab_pin.sym} 720 80 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l34 lab=vss}
T {follower off in standby} 750 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l35 lab=en_n}
C {lab_pin.sym} 1220 -230 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l37 lab=startup}
C {lab_pin.sym} 1220 -200 0 0 {name=l38 lab=vdd}
T {about 2 ua pull-up} 1250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 50 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 1220 20 0 0 {name=l40 lab=startup}
C {lab_pin.sym} 1220 80 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l42 lab=vss}
T {overrides the pull-up once vref is up} 1250 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=en_n}
C {lab_pin.sym} 1220 270 0 0 {name=l44 lab=startup}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l46 lab=vss}
T {no kick in standby} 1250 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 50 0 0 {name=l47 lab=startup}
C {lab_pin.sym} 1720 20 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1720 80 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 1720 50 0 0 {name=l50 lab=vss}
T {kick into r1, fades as vref rises} 1750 30 0 0 0.2 0.2 {}
T {current outputs} 2200 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=M13 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 2220 -230 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 2220 -170 0 0 {name=l53 lab=ib_cp}
C {lab_pin.sym} 2220 -200 0 0 {name=l54 lab=vdd}
T {same as the diode, 20 ua} 2250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 50 0 0 {name=M14 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 50 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 2220 20 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2220 80 0 0 {name=l57 lab=ib_ota}
C {lab_pin.sym} 2220 50 0 0 {name=l58 lab=vdd}
T {half the diode, 10 ua} 2250 30 0 0 0.2 0.2 {}
T {mid-rail, kept on in standby} 2700 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -200 0 0 {name=R2 w=0.5u l=31.73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2700 -170 0 0 {name=l60 lab=vmid}
T {16.3 kohm} 2730 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 50 0 0 {name=R3 w=0.5u l=26.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 20 0 0 {name=l61 lab=vmid}
C {lab_pin.sym} 2700 80 0 0 {name=l62 lab=vss}
T {13.8 kohm, 7.5 kohm source, 110 ns into 15 pf} 2730 30 0 0 0.2 0.2 {}
T {varactor bias ladder} 3300 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -200 0 0 {name=l63 lab=en_n}
C {lab_pin.sym} 3320 -230 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 3320 -170 0 0 {name=l65 lab=vbv5}
C {lab_pin.sym} 3320 -200 0 0 {name=l66 lab=vdd}
T {about 0.3 kohm, small against a step} 3350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 -200 0 0 {name=R4 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -230 0 0 {name=l67 lab=vbv5}
C {lab_pin.sym} 3700 -170 0 0 {name=l68 lab=vbv4}
T {20 kohm a step, 10 ua} 3730 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 -80 0 0 {name=R5 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -110 0 0 {name=l69 lab=vbv4}
C {lab_pin.sym} 3700 -50 0 0 {name=l70 lab=vbv3}
C {sg13g2_pr/rppd.sym} 3700 40 0 0 {name=R6 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 10 0 0 {name=l71 lab=vbv3}
C {lab_pin.sym} 3700 70 0 0 {name=l72 lab=vbv2}
C {sg13g2_pr/rppd.sym} 3700 160 0 0 {name=R7 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 130 0 0 {name=l73 lab=vbv2}
C {lab_pin.sym} 3700 190 0 0 {name=l74 lab=vbv1}
C {sg13g2_pr/rppd.sym} 3700 280 0 0 {name=R8 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 250 0 0 {name=l75 lab=vbv1}
C {lab_pin.sym} 3700 310 0 0 {name=l76 lab=ladder_low}
C {sg13g2_pr/rppd.sym} 3700 400 0 0 {name=R9 w=0.5u l=39.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 370 0 0 {name=l77 lab=ladder_low}
C {lab_pin.sym} 3700 430 0 0 {name=l78 lab=vss}
T {oscillator replica} 4200 -350 0 0 0.2 0.2 {}
T {copies keep the core's finger widths, because 0.25 to 1 um fingers carry 6 to 23 % less per um} 4200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 4220 -230 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 4220 -170 0 0 {name=l81 lab=tank_rep}
C {lab_pin.sym} 4220 -200 0 0 {name=l82 lab=vdd}
T {core header scaled 1/8, feeds one half at 1/4} 4250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 50 0 0 {name=M17 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 50 0 0 {name=l83 lab=tank_rep}
C {lab_pin.sym} 4220 20 0 0 {name=l84 lab=tank_rep}
C {lab_pin.sym} 4220 80 0 0 {name=l85 lab=source_rep}
C {lab_pin.sym} 4220 50 0 0 {name=l86 lab=vss}
T {core m1 scaled 1/4} 4250 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 300 0 0 {name=l87 lab=vbdeg}
C {lab_pin.sym} 4220 270 0 0 {name=l88 lab=source_rep}
C {lab_pin.sym} 4220 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 4220 300 0 0 {name=l90 lab=vss}
T {core m3 scaled 1/4, one whole 2 um finger} 4250 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 -200 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 4720 -230 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 4720 -170 0 0 {name=l93 lab=tank_ref}
C {lab_pin.sym} 4720 -200 0 0 {name=l94 lab=vdd}
T {core header scaled 1/64} 4750 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 50 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 50 0 0 {name=l95 lab=tank_ref}
C {lab_pin.sym} 4720 20 0 0 {name=l96 lab=tank_ref}
C {lab_pin.sym} 4720 80 0 0 {name=l97 lab=source_ref}
C {lab_pin.sym} 4720 50 0 0 {name=l98 lab=vss}
T {core m1 scaled 1/32} 4750 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 300 0 0 {name=M21 l=2u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 300 0 0 {name=l99 lab=vref}
C {lab_pin.sym} 4720 270 0 0 {name=l100 lab=source_ref}
C {lab_pin.sym} 4720 330 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 4720 300 0 0 {name=l102 lab=vss}
T {about 17 ua, sized on the core current because m6 runs at a higher vds} 4750 280 0 0 0.2 0.2 {}
T {replica amplifier} 5200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -350 0 0 {name=M22 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 -350 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 5220 -380 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 5220 -320 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 5220 -350 0 0 {name=l106 lab=vdd}
T {20 ua tail} 5250 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -100 0 0 {name=M23 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 -100 0 0 {name=l107 lab=source_ref}
C {lab_pin.sym} 5220 -130 0 0 {name=l108 lab=tail}
C {lab_pin.sym} 5220 -70 0 0 {name=l109 lab=mirror}
C {lab_pin.sym} 5220 -100 0 0 {name=l110 lab=tail}
T {pmos pair for inputs near 0.4 v} 5250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -100 0 0 {name=M24 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -100 0 0 {name=l111 lab=source_rep}
C {lab_pin.sym} 5720 -130 0 0 {name=l112 lab=tail}
C {lab_pin.sym} 5720 -70 0 0 {name=l113 lab=amp_out}
C {lab_pin.sym} 5720 -100 0 0 {name=l114 lab=tail}
T {small gate load on the replica} 5750 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 150 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 150 0 0 {name=l115 lab=mirror}
C {lab_pin.sym} 5220 120 0 0 {name=l116 lab=mirror}
C {lab_pin.sym} 5220 180 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 5220 150 0 0 {name=l118 lab=vss}
T {small, keeps the mirror pole high} 5250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 150 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 150 0 0 {name=l119 lab=mirror}
C {lab_pin.sym} 5720 120 0 0 {name=l120 lab=amp_out}
C {lab_pin.sym} 5720 180 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 5720 150 0 0 {name=l122 lab=vss}
T {same as the diode} 5750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 400 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 400 0 0 {name=l123 lab=en_n}
C {lab_pin.sym} 5720 370 0 0 {name=l124 lab=amp_out}
C {lab_pin.sym} 5720 430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 5720 400 0 0 {name=l126 lab=vss}
T {cleared in standby} 5750 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -350 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -350 0 0 {name=l127 lab=pbias}
C {lab_pin.sym} 6220 -380 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 6220 -320 0 0 {name=l129 lab=vbdeg}
C {lab_pin.sym} 6220 -350 0 0 {name=l130 lab=vdd}
T {20 ua second stage} 6250 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 150 0 0 {name=M29 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 150 0 0 {name=l131 lab=amp_out}
C {lab_pin.sym} 6220 120 0 0 {name=l132 lab=vbdeg}
C {lab_pin.sym} 6220 180 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 6220 150 0 0 {name=l134 lab=vss}
T {density of the mirror, no systematic offset} 6250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6600 -100 0 0 {name=R10 w=0.5u l=9.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -130 0 0 {name=l135 lab=vbdeg}
C {lab_pin.sym} 6600 -70 0 0 {name=l136 lab=miller}
T {about 1/gm of the second stage} 6630 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 150 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 120 0 0 {name=l137 lab=miller}
C {lab_pin.sym} 6600 180 0 0 {name=l138 lab=amp_out}
T {1 pf miller} 6630 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 150 0 0 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7000 120 0 0 {name=l139 lab=vbdeg}
C {lab_pin.sym} 7000 180 0 0 {name=l140 lab=vss}
T {0.2 pf against tank feedthrough} 7030 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 400 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6980 400 0 0 {name=l141 lab=en_n}
C {lab_pin.sym} 7020 370 0 0 {name=l142 lab=vbdeg}
C {lab_pin.sym} 7020 430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 7020 400 0 0 {name=l144 lab=vss}
T {cleared in standby} 7050 380 0 0 0.2 0.2 {}
