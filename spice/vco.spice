.subckt vco outp outn vctrl en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss
xcore outp outn ct vctrl en vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss vco_core
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xcoil outp outn ct vss coil

* tank routes between the blocks, estimated until the vco is drawn
XCW1 outp vss cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCW2 outn vss cap_cmim w=4.47e-6 l=4.47e-6 m=1
.ends vco
