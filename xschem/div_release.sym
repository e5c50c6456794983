v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ref dir=in}
L 7 -100 -70 -80 -70 {}
T {ref} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=clk_half dir=in}
L 7 -100 -50 -80 -50 {}
T {clk_half} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=div_rst_n dir=in}
L 7 -100 -30 -80 -30 {}
T {div_rst_n} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pfd_clr dir=in}
L 7 -100 -10 -80 -10 {}
T {pfd_clr} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=fb dir=in}
L 7 -100 10 -80 10 {}
T {fb} -75 5 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=div_clr_n dir=out}
L 7 80 -70 100 -70 {}
T {div_clr_n} 75 -75 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=pfd_clear dir=out}
L 7 80 -50 100 -50 {}
T {pfd_clear} 75 -55 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=clk_div dir=out}
L 7 80 -30 100 -30 {}
T {clk_div} 75 -35 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
L 7 -100 30 -80 30 {}
T {vdd} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
L 7 -100 50 -80 50 {}
T {vss} -75 45 0 0 0.15 0.15 {}
T {@symname} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
