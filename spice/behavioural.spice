* behavioural stand-ins with the ports of the transistor cells, for benches only

* tri-state pfd, flip-flops with a 150 ps reset path
.subckt pfd_behavioural ref fb clr up upb dn dnb vdd vss
aref_bridge [ref fb clr] [ref_d fb_d clr_d] bridge_in
aup one_d ref_d null_d reset_d up_d upb_d dff
adn one_d fb_d null_d reset_d dn_d dnb_d dff
aand [up_d dn_d] and_out andgate
aor [and_delayed clr_d] reset_d orgate
adelay and_out and_delayed buffer150
aone one_d tiehigh
azero null_d tielow
aout_bridge [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model andgate d_and(rise_delay=1p fall_delay=1p)
.model orgate d_or(rise_delay=1p fall_delay=1p)
.model buffer150 d_buffer(rise_delay=150p fall_delay=20p)
.model tiehigh d_pullup
.model tielow d_pulldown
.ends pfd_behavioural

* pump of 420 uA, steered by up and dn
.subckt cp_behavioural up upb dn dnb en preset vmid ib dum out vdd vss
bpump vss out i = 420u*v(en)/1.2*(v(up) - v(dn))/1.2
.ends cp_behavioural

* oscillator and divide by 32 as one phase integrator, counted in fb cycles
.subckt vco_divider_behavioural vctrl fb vss params: fcentre=6.4e9 kvco=300e6 vcentre=0.55 ndiv=32 phase0=0.1
bphase vss phase i = (fcentre + kvco*(v(vctrl) - vcentre))/ndiv
cphase phase vss 1
rphase phase vss 1e15
bfb fb vss v = 0.6 + 0.6*tanh(40*sin(2*3.14159265*(v(phase) + phase0)))
.ic v(phase)=0
.ends vco_divider_behavioural
