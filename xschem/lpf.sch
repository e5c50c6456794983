v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=in}
C {opin.sym} -1000 -580 0 0 {name=p2 lab=out}
C {iopin.sym} -1000 -560 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} -700 -400 0 0 {name=R1 w=1u l=34.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -430 0 0 {name=l1 lab=in}
C {lab_pin.sym} -700 -370 0 0 {name=l2 lab=zero}
T {9.0 kohm with 17.9 pf: zero at 0.99 mhz; the loop gain sits midway between the bandwidth limits over the kvco spread of the drawn core} -655 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -440 -400 0 0 {name=C1 model=cap_cmim w=100u l=119u m=1 spiceprefix=X}
C {lab_pin.sym} -440 -430 0 0 {name=l3 lab=zero}
C {lab_pin.sym} -440 -370 0 0 {name=l4 lab=vss}
T {17.9 pf, a lower zero keeps 57 deg at the lowest kvco of ff_cold} -395 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -180 -400 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l5 lab=in}
C {lab_pin.sym} -180 -370 0 0 {name=l6 lab=vss}
T {24 ff, the drains of the pump and the ota add about 0.3 pf, so the pole stays near 60 mhz and 55 deg hold at the kvco extremes} -135 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -400 0 0 {name=R3 w=1u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -430 0 0 {name=l7 lab=in}
C {lab_pin.sym} 80 -370 0 0 {name=l8 lab=out}
T {1 kohm: with the varactor load its pole lies above 100 mhz} 125 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -400 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l9 lab=out}
C {lab_pin.sym} 340 -370 0 0 {name=l10 lab=vss}
T {38 ff, varactors add about 0.1 pf; spur stays far under -42 dbc} 385 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CW model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l11 lab=out}
C {lab_pin.sym} 600 -370 0 0 {name=l12 lab=vss}
T {wire load 20 fF} 645 -460 0 0 0.2 0.2 {}
