v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clr dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=up dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=upb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=dnb dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
T {ref} -75 -45 0 0 0.15 0.15 {}
L 7 -100 -20 -80 -20 {}
T {fb} -75 -25 0 0 0.15 0.15 {}
L 7 -100 0 -80 0 {}
T {clr} -75 -5 0 0 0.15 0.15 {}
L 7 80 -40 100 -40 {}
T {up} 75 -45 0 1 0.15 0.15 {}
L 7 80 -20 100 -20 {}
T {upb} 75 -25 0 1 0.15 0.15 {}
L 7 80 0 100 0 {}
T {dn} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
T {dnb} 75 15 0 1 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {vdd} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {vss} -75 35 0 0 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
