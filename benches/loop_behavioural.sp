loop closed on behavioural blocks at tt
.include spice/behavioural.spice

vdd vdd 0 1.2

* reference through 50 ohm, 50 ps edges
vref ref_src 0 pulse(0 1.2 0.3n 50p 50p 2.45n 5n)
rref ref_src ref 50

vclr clr 0 pwl(0 1.2 1n 1.2 1.05n 0)
ven en 0 1.2
xpfd ref fb clr up upb dn dnb vdd 0 pfd_behavioural
xcp up upb dn dnb en 0 0 0 0 cpout vdd 0 cp_behavioural

* third-order filter: R1 8k, C1 15p, C2 0.3p, R3 8k, C3 0.15p
r1 cpout n1 8k
c1 n1 0 15p
c2 cpout 0 0.3p
r3 cpout vctrl 8k
c3 vctrl 0 0.15p

* started 0.2 % slow and 500 ps late
xvco vctrl fb 0 vco_divider_behavioural phase0=0.1
.ic v(cpout)=0.5073 v(n1)=0.5073 v(vctrl)=0.5073

.control
set num_threads=1
option method=trap
tran 5p 1u uic
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc
.end
