v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=outp dir=inout}
L 7 -80 -120 -60 -120 {}
T {outp} -55 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=outn dir=inout}
L 7 -80 -100 -60 -100 {}
T {outn} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ct dir=inout}
L 7 -80 -80 -60 -80 {}
T {ct} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vctrl dir=in}
L 7 -80 -60 -60 -60 {}
T {vctrl} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
L 7 -80 -40 -60 -40 {}
T {en} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbdeg dir=in}
L 7 -80 -20 -60 -20 {}
T {vbdeg} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbv1 dir=in}
L 7 -80 0 -60 0 {}
T {vbv1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbv2 dir=in}
L 7 -80 20 -60 20 {}
T {vbv2} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbv3 dir=in}
L 7 -80 40 -60 40 {}
T {vbv3} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbv4 dir=in}
L 7 -80 60 -60 60 {}
T {vbv4} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbv5 dir=in}
L 7 -80 80 -60 80 {}
T {vbv5} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 7 -80 100 -60 100 {}
T {vdd} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 7 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.15 0.15 {}
T {@symname} 0 -160 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
