loop with transistor pfd, pump, buffer and filter around a behavioural oscillator and divider
.include $VASPREL_ROOT/spice/behavioural.spice

vdd vdd 0 {vdd}

* reference through 50 ohm, 50 ps edges
vref ref_src 0 pulse(0 {vdd} 0.3n 50p 50p 2.45n 5n)
rref ref_src ref 50

vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.58

* pump and buffer references as the bias cell gives them
icp vdd ib_cp 20u
iota vdd ib_ota 10u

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
