v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=vss dir=inout}
L 7 -100 -10 -80 -10 {}
T {in} -75 -15 0 0 0.15 0.15 {}
L 7 80 -10 100 -10 {}
T {out} 75 -15 0 1 0.15 0.15 {}
L 7 -100 10 -80 10 {}
T {vss} -75 5 0 0 0.15 0.15 {}
T {@symname} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
