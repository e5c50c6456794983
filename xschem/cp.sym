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
B 5 -102.5 -112.5 -97.5 -107.5 {name=up dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=upb dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=dn dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=dnb dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=preset dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vmid dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ib dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=dum dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=out dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=vdd dir=inout}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
L 7 -100 -110 -80 -110 {}
T {up} -75 -115 0 0 0.15 0.15 {}
L 7 -100 -90 -80 -90 {}
T {upb} -75 -95 0 0 0.15 0.15 {}
L 7 -100 -70 -80 -70 {}
T {dn} -75 -75 0 0 0.15 0.15 {}
L 7 -100 -50 -80 -50 {}
T {dnb} -75 -55 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
T {en} -75 -35 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
T {preset} -75 -15 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
T {vmid} -75 5 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
T {ib} -75 25 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
T {dum} -75 45 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
T {out} -75 65 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
T {vdd} -75 85 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
T {vss} -75 105 0 0 0.15 0.15 {}
T {@symname} 0 -145 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
