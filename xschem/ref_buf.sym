v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {in} -55 -35 0 0 0.15 0.15 {}
L 7 60 -30 80 -30 {}
T {out} 55 -35 0 1 0.15 0.15 {}
L 7 -80 10 -60 10 {}
T {vdd} -55 5 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
T {vss} -55 25 0 0 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
