loop with transistor pfd, pump, buffer, filter and bias around a behavioural oscillator and divider at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/cp_ota.spice
.include build/netlist/lpf.spice
.include build/netlist/bias.spice
.include spice/behavioural.spice

vdd vdd 0 1.2

* reference through 50 ohm, 50 ps edges
vref ref_src 0 pulse(0 1.2 0.3n 50p 50p 2.45n 5n)
rref ref_src ref 50

vclr clr 0 pwl(0 1.2 2n 1.2 2.05n 0)
ven en 0 1.2
vpreset preset 0 0
xbias en ib_cp ib_ota vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias
xpfd ref fb clr up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en preset vmid ib_cp cpdum cpout vdd 0 cp
xota cpout cpdum ib_ota vdd 0 cp_ota
xlpf cpout vctrl 0 lpf

* started 0.2 % slow and about 500 ps late
xvco vctrl fb 0 vco_divider_behavioural phase0=0.1
.ic v(cpout)=0.5073 v(vctrl)=0.5073

.control
set num_threads=1
option method=trap
tran 5p 1u
wrdata loop_pump_swap.dat v(ref) v(fb) v(vctrl)
.endc
.end
