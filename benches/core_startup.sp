core loop gain at its start-up bias at 6.4 GHz, band 15, from two AC runs
.include spice/coil.spice

* With no oscillation the amplitude loop in the bias drives vbdeg to the
* supply, and the bench takes 0.1 V less for margin. The pair's share of the tank
* conductance is the change when vbdeg is taken to 0 V, which leaves the pair
* without current and keeps the coil, the bank and the varactors as they are.
.param degeneration={vdd-0.1}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdeg vbdeg 0 {degeneration}
vcontrol vctrl 0 0.58
vbv1 vbv1 0 {vdd*2/6}
vbv2 vbv2 0 {vdd*3/6}
vbv3 vbv3 0 {vdd*4/6}
vbv4 vbv4 0 {vdd*5/6}
vbv5 vbv5 0 {vdd}

xcore outp outn ct vctrl en vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 vco_core
xbank outp outn vdd vdd vdd vdd vdd 0 cap_bank
xcoil outp outn ct 0 coil
xloadp outp 0 cap_cmim w=4.08u l=4.08u
xloadn outn 0 cap_cmim w=4.08u l=4.08u

* 1 A differential into the tank
itest outn outp dc 0 ac 1

.control
set num_threads=1
ac lin 1 6.4g 6.4g
let conductance_on = real(1 / (v(outp) - v(outn)))
set conductance_on = $&conductance_on

alterparam degeneration = 0
reset
ac lin 1 6.4g 6.4g
let conductance_off = real(1 / (v(outp) - v(outn)))
let pair = conductance_off - $conductance_on
let loss = conductance_off
if loss > 0
  let startup_gain = pair / loss
  let loss_us = loss * 1e6
  let pair_us = pair * 1e6
  echo "loss_conductance_us = $&loss_us"
  echo "pair_conductance_us = $&pair_us"
  echo "startup_gain = $&startup_gain"
else
  echo "no loss conductance from the tank"
  quit 1
end
.endc
.end
