v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=outp dir=inout}
L 7 -80 -70 -60 -70 {}
T {outp} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=outn dir=inout}
L 7 -80 -50 -60 -50 {}
T {outn} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=b0 dir=in}
L 7 -80 -30 -60 -30 {}
T {b0} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b1 dir=in}
L 7 -80 -10 -60 -10 {}
T {b1} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b2 dir=in}
L 7 -80 10 -60 10 {}
T {b2} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b3 dir=in}
L 7 -80 30 -60 30 {}
T {b3} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
L 7 -80 50 -60 50 {}
T {vdd} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
L 7 -80 70 -60 70 {}
T {vss} -55 64 0 0 0.15 0.15 {}
T {@symname} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
