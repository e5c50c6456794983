v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vco_en dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=outp dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=outn dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=ib_cp dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=ib_ota dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=ib_div dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=ib_conv dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib_out dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vbdeg dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbv1 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vbv2 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=vbv3 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=vbv4 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=vbv5 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=vmid dir=out}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 7 -100 -110 -80 -110 {}
L 7 -100 -90 -80 -90 {}
L 7 -100 -70 -80 -70 {}
L 7 80 -110 100 -110 {}
L 7 80 -90 100 -90 {}
L 7 80 -70 100 -70 {}
L 7 80 -50 100 -50 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
L 7 80 50 100 50 {}
L 7 80 70 100 70 {}
L 7 80 90 100 90 {}
L 7 80 110 100 110 {}
L 7 -100 -50 -80 -50 {}
L 7 -100 -30 -80 -30 {}
T {vco_en} -75 -115 0 0 0.15 0.15 {}
T {outp} -75 -95 0 0 0.15 0.15 {}
T {outn} -75 -75 0 0 0.15 0.15 {}
T {ib_cp} 75 -115 0 1 0.15 0.15 {}
T {ib_ota} 75 -95 0 1 0.15 0.15 {}
T {ib_div} 75 -75 0 1 0.15 0.15 {}
T {ib_conv} 75 -55 0 1 0.15 0.15 {}
T {ib_out} 75 -35 0 1 0.15 0.15 {}
T {vbdeg} 75 -15 0 1 0.15 0.15 {}
T {vbv1} 75 5 0 1 0.15 0.15 {}
T {vbv2} 75 25 0 1 0.15 0.15 {}
T {vbv3} 75 45 0 1 0.15 0.15 {}
T {vbv4} 75 65 0 1 0.15 0.15 {}
T {vbv5} 75 85 0 1 0.15 0.15 {}
T {vmid} 75 105 0 1 0.15 0.15 {}
T {vdd} -75 -55 0 0 0.15 0.15 {}
T {vss} -75 -35 0 0 0.15 0.15 {}
T {@symname} -30 135 0 0 0.2 0.2 {}
T {@name} -30 -155 0 0 0.2 0.2 {}
