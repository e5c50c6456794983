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
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=ib_cp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_ota dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vbdeg dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vbv1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vbv2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbv3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbv4 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbv5 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vmid dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 7 -100 -100 -80 -100 {}
L 7 80 -100 100 -100 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 80 60 100 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
T {en} -75 -105 0 0 0.15 0.15 {}
T {ib_cp} 75 -105 0 1 0.15 0.15 {}
T {ib_ota} 75 -85 0 1 0.15 0.15 {}
T {vbdeg} 75 -65 0 1 0.15 0.15 {}
T {vbv1} 75 -45 0 1 0.15 0.15 {}
T {vbv2} 75 -25 0 1 0.15 0.15 {}
T {vbv3} 75 -5 0 1 0.15 0.15 {}
T {vbv4} 75 15 0 1 0.15 0.15 {}
T {vbv5} 75 35 0 1 0.15 0.15 {}
T {vmid} 75 55 0 1 0.15 0.15 {}
T {vdd} -75 75 0 0 0.15 0.15 {}
T {vss} -75 95 0 0 0.15 0.15 {}
T {@symname} 0 -150 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
