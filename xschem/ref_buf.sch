v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
T {a copy of div16's output stage, so ref reaches the pfd with the edge and load of fb} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=in_buf}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {as div16 XM51} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=in_buf}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {as div16 XM52} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=in_buf}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=out}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {as div16 XM53} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=in_buf}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {as div16 XM54} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C5 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=out}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=vss}
T {wire load estimate, 10 fF, as div16 XC55} 40 160 0 0 0.2 0.2 {}
