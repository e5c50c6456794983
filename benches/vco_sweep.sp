oscillator sweep of every band over the pump window, bias cell in its amplitude loop
.include spice/coil.spice
.include spice/vco.spice
.option method=trap

* supply, wake at 1 ns from standby
vdd vdd 0 {vdd}
vsupply_vco vdd vdd_vco 0
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable vco_en 50

* band code, set by the sweep below
.param code=0
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}

* control steps 0.35 until 150 ns, then 0.45, 0.52, 0.58, 0.64 and 0.75 v for 2.5 ns each
vcontrol control 0 pwl(0 0.35 150n 0.35 150.1n 0.45 152.5n 0.45 152.6n 0.52 155n 0.52 155.1n 0.58 157.5n 0.58 157.6n 0.64 160n 0.64 160.1n 0.75)
rcontrol control vctrl 1k
xwire vctrl 0 cap_cmim w=3.65u l=3.65u

* bias with its current loads
xbias vco_en outp outn ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xota ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u
xdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u
xconv ib_conv ib_conv 0 0 sg13_lv_nmos w=2u l=1u
xout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u
xpreset vmid vdd vmid_load 0 sg13_lv_nmos w=4u l=0.13u
xfilter vmid_load 0 cap_cmim w=40u l=40u

* oscillator, each tank node loaded with 25 fF for the divider and output stage inputs
xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd_vco 0 vco
xloadp outp 0 cap_cmim w=4.08u l=4.08u
xloadn outn 0 cap_cmim w=4.08u l=4.08u

.control
set num_threads=1
let steps = 6
let levels = vector(6)
let levels[0] = 0.35
let levels[1] = 0.45
let levels[2] = 0.52
let levels[3] = 0.58
let levels[4] = 0.64
let levels[5] = 0.75
let freq = vector(96) * 0
let swing = vector(16) * 0
let power = vector(16) * 0
let failures = 0
let stress = 0
let stress_band15 = 0
let vmid_level = 0

op
let const.vmid_level = v(vmid)
destroy all

let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 3.125p 162.5n 0 3.125p
  let vd = v(outp) - v(outn)

  * frequency over the last 1.5 ns of every step
  let step = 0
  while step < steps
    let t_end = 150n + step * 2.5n
    let t_start = t_end - 1.5n
    let t_first = -1
    let t_last = -1
    meas tran t_first when vd=0 rise=1 from=$&t_start to=$&t_end
    meas tran t_last when vd=0 rise=8 from=$&t_start to=$&t_end
    if t_first > t_start & t_last > t_first & t_last < t_end
      let value = 7 / (t_last - t_first)
    else
      let value = 0
      let const.failures = const.failures + 1
    end
    let const.freq[steps * code + step] = value
    let step = step + 1
  end

  * swing of one tank node and core power at the 0.58 v step
  let v_high = -1
  let v_low = -1
  let i_supply = -1
  meas tran v_high max v(outp) from=156n to=157.5n
  meas tran v_low min v(outp) from=156n to=157.5n
  meas tran i_supply avg i(vsupply_vco) from=156n to=157.5n
  if v_high > 0 & v_low > 0 & i_supply > 0
    let const.swing[code] = (v_high - v_low) / 2
    let const.power[code] = i_supply * v(vdd)[0]
  else
    let const.failures = const.failures + 1
  end

  * every core, bank and varactor device in bands 0 and 15, after the amplitude loop has settled
  if code = 0 | code = 15
    let late = time gt 140n
    let vsp = v(xvco.xcore.sp)
    let vsn = v(xvco.xcore.sn)
    let worst = vecmax(late * abs(vd))
    let worst = max(worst, vecmax(late * abs(v(outp) - vsp)))
    let worst = max(worst, vecmax(late * abs(v(outn) - vsp)))
    let worst = max(worst, vecmax(late * abs(v(outn) - vsn)))
    let worst = max(worst, vecmax(late * abs(v(outp) - vsn)))
    let worst = max(worst, vecmax(late * abs(v(xvco.xcore.gp) - vsp)))
    let worst = max(worst, vecmax(late * abs(v(xvco.xcore.gp))))
    let worst = max(worst, vecmax(late * abs(vsp)))
    let worst = max(worst, vecmax(late * abs(v(xvco.xcore.gn) - vsn)))
    let worst = max(worst, vecmax(late * abs(v(xvco.xcore.gn))))
    let worst = max(worst, vecmax(late * abs(vsn)))
    let worst = max(worst, vecmax(late * abs(v(vdd_vco) - v(xvco.xcore.en_n))))
    let worst = max(worst, vecmax(late * abs(v(xvco.ct) - v(xvco.xcore.en_n))))
    let worst = max(worst, vecmax(late * abs(v(vdd_vco) - v(xvco.ct))))
    foreach slice 1 2 3 4 5
      let worst = max(worst, vecmax(late * abs(v(xvco.xcore.vp{$slice}) - v(vctrl))))
      let worst = max(worst, vecmax(late * abs(v(xvco.xcore.vn{$slice}) - v(vctrl))))
    end
    foreach bit 0 1 2 3
      let worst = max(worst, vecmax(late * abs(v(xvco.xbank.dp{$bit}) - v(xvco.xbank.dn{$bit}))))
      let worst = max(worst, vecmax(late * abs(v(xvco.xbank.dp{$bit}) - v(b{$bit}))))
      let worst = max(worst, vecmax(late * abs(v(xvco.xbank.dn{$bit}) - v(b{$bit}))))
    end
    if code = 0
      let const.stress = worst
    else
      let const.stress_band15 = worst
    end
  end

  destroy all
  let code = code + 1
end

* band table
let code = 0
while code < 16
  let low = freq[steps * code] / 1e9
  let middle = freq[steps * code + 3] / 1e9
  let high = freq[steps * code + 5] / 1e9
  echo "f_band{$&code}_ghz = $&low $&middle $&high"
  let code = code + 1
end

* summary
let f_lo = vecmin(freq) / 1e9
let f_hi = vecmax(freq) / 1e9
let overlap = 1e12
let step_max = 0
let reach_min = 1
let kvco_min = 1e12
let kvco_max = 0
let code = 0
while code < 16
  let base = steps * code
  let bottom = freq[base]
  let middle = freq[base + 3]
  let top = freq[base + 5]
  let reach = min(top - middle, middle - bottom) / middle
  let reach_min = min(reach_min, reach)
  let kvco = (freq[base + 4] - freq[base + 2]) / 0.12
  let kvco_min = min(kvco_min, kvco)
  let kvco_max = max(kvco_max, kvco)
  if code < 15
    let overlap = min(overlap, freq[base + steps + 5] - bottom)
    let step_max = max(step_max, (middle - freq[base + steps + 3]) / freq[base + steps + 3])
  end
  let code = code + 1
end
let overlap_mhz = overlap / 1e6
let step_max_pct = step_max * 100
let reach_min_pct = reach_min * 100
let kvco_min_mhz_v = kvco_min / 1e6
let kvco_max_mhz_v = kvco_max / 1e6
let swing_min = vecmin(swing)
let swing_max = vecmax(swing)
let power_max_mw = vecmax(power) * 1e3
echo "f_lo_ghz = $&f_lo"
echo "f_hi_ghz = $&f_hi"
echo "overlap_min_mhz = $&overlap_mhz"
echo "band_step_max_pct = $&step_max_pct"
echo "reach_min_pct = $&reach_min_pct"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "swing_min_v = $&swing_min"
echo "swing_max_v = $&swing_max"
echo "core_power_max_mw = $&power_max_mw"
echo "stress_v = $&stress"
echo "stress_band15_v = $&stress_band15"
echo "vmid_v = $&vmid_level"
echo "meas_failures = $&failures"
.endc
.end
