amplitude loop of the bias driving the oscillator, wake and band steps
.include spice/coil.spice
.include spice/vco.spice
.option method=trap

* wake at 1 ns in band 0, band 15 from 200 ns, band 0 again from 400 ns
vdd vdd 0 {vdd}
vsupply_vco vdd vdd_vco 0
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable vco_en 50
vband band 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0)
rb0 band b0 50
rb1 band b1 50
rb2 band b2 50
rb3 band b3 50
vcontrol vctrl_source 0 0.58
rcontrol vctrl_source vctrl 1k
xwire vctrl 0 cap_cmim w=3.65u l=3.65u

xbias vco_en outp outn ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xota ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u
xdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u
xconv ib_conv ib_conv 0 0 sg13_lv_nmos w=2u l=1u
xout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u
xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd_vco 0 vco
xloadp outp 0 cap_cmim w=4.08u l=4.08u
xloadn outn 0 cap_cmim w=4.08u l=4.08u

.control
set num_threads=1
tran 5p 600n 0 5p

* swing of one tank node in 5 ns windows
let windows = 120
let swing = vector(120) * 0
let failures = 0
let index = 0
while index < windows
  let t_start = index * 5n
  let t_end = t_start + 5n
  let v_high = -1
  let v_low = -1
  meas tran v_high max v(outp) from=$&t_start to=$&t_end
  meas tran v_low min v(outp) from=$&t_start to=$&t_end
  if v_high > 0 & v_low > 0
    let swing[index] = (v_high - v_low) / 2
  else
    let failures = failures + 1
  end
  let index = index + 1
end

* settled once every later window is within 5 % of the last one before the next step
foreach phase 0 1 2
  let first = 40 * $phase
  let final = swing[first + 38]
  let settled = first + 39
  let index = first + 38
  while index >= first
    if abs(swing[index] - final) > 0.05 * final
      break
    end
    let settled = index
    let index = index - 1
  end
  let settle_ns = (settled - first) * 5
  let peak = 0
  let index = first
  while index < first + 39
    let peak = max(peak, swing[index])
    let index = index + 1
  end
  let vb = -1
  let t_final = (first + 38) * 5n
  meas tran vb find v(vbdeg) at=$&t_final
  echo "settle_phase{$phase}_ns = $&settle_ns"
  echo "swing_phase{$phase}_v = $&final"
  echo "swing_peak_phase{$phase}_v = $&peak"
  echo "vbdeg_phase{$phase}_v = $&vb"
end

* largest voltage on a bank switch or across the tank, transients included
let stress_transient = vecmax(abs(v(outp) - v(outn)))
foreach bit 0 1 2 3
  let stress_transient = max(stress_transient, vecmax(abs(v(xvco.xbank.dp{$bit}) - v(b{$bit}))))
  let stress_transient = max(stress_transient, vecmax(abs(v(xvco.xbank.dn{$bit}) - v(b{$bit}))))
end
echo "stress_transient_v = $&stress_transient"
echo "meas_failures = $&failures"
.endc
.end
