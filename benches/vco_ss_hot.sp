vco sweep of every band over the control window at ss_hot
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include build/netlist/vco_core.spice
.include build/netlist/cap_bank.spice
.include spice/coil.spice
.include spice/vco.spice
.temp 125

* supply and biases
vdd vdd 0 1.14
ven en 0 1.14
vbdeg vbdeg 0 0.8
vbv1 vbv1 0 0.4
vbv2 vbv2 0 0.6
vbv3 vbv3 0 0.8
vbv4 vbv4 0 1
vbv5 vbv5 0 1.2

* band code, set by the sweep below
.param code=0
vb0 b0 0 {1.14*(code-2*floor(code/2))}
vb1 b1 0 {1.14*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {1.14*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {1.14*floor(code/8)}

* control voltage steps 0.35 to 0.75 v, every 2.5 ns after a 14 ns start
vcontrol control 0 pwl(0 0.35 14n 0.35 14.1n 0.45 16.5n 0.45 16.6n 0.55 19n 0.55 19.1n 0.65 21.5n 0.65 21.6n 0.75)
rcontrol control vctrl 1k

xvco outp outn vctrl en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 vco

* estimated converter input load
xloadp outp 0 cap_cmim w=3.65u l=3.65u
xloadn outn 0 cap_cmim w=3.65u l=3.65u

.option method=trap
.control
set num_threads=1
let supply = 1.14
let freq = vector(80) * 0
let swing = vector(16) * 0
let power = vector(16) * 0
let failures = 0
let stress = 0
let code = 0
while code < 16

  * reload the deck for every band, because alter between runs gave results
  * that differ from a fresh deck at the hot and cold corners
  alterparam code = $&code
  reset
  tran 2.5p 24n 0 2.5p
  let vd = v(outp) - v(outn)

  * frequency over the last 1.5 ns of every step
  let step = 0
  while step < 5
    let t_end = 14n + step * 2.5n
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
    let const.freq[5 * code + step] = value
    let step = step + 1
  end

  * swing and supply power at mid-rail control
  let v_high = -1
  let v_low = -1
  let i_supply = 1
  meas tran v_high max v(outp) from=17.5n to=19n
  meas tran v_low min v(outp) from=17.5n to=19n
  meas tran i_supply avg i(vdd) from=17.5n to=19n
  if v_high > 0 & v_low > 0 & i_supply < 0
    let const.swing[code] = (v_high - v_low) / 2
    let const.power[code] = -i_supply * supply
  else
    let const.failures = const.failures + 1
  end

  * device stress in the top band
  if code = 0
    let vsp = v(xvco.xcore.sp)
    let vsn = v(xvco.xcore.sn)
    let worst = vecmax(abs(vd))
    let worst = max(worst, vecmax(abs(v(outp) - vsp)))
    let worst = max(worst, vecmax(abs(v(outn) - vsp)))
    let worst = max(worst, vecmax(abs(v(outn) - vsn)))
    let worst = max(worst, vecmax(abs(v(outp) - vsn)))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.gp) - vsp)))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.gp))))
    let worst = max(worst, vecmax(abs(vsp)))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.gn) - vsn)))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.gn))))
    let worst = max(worst, vecmax(abs(vsn)))
    let worst = max(worst, vecmax(abs(v(vdd) - v(xvco.xcore.en_n))))
    let worst = max(worst, vecmax(abs(v(xvco.ct) - v(xvco.xcore.en_n))))
    let worst = max(worst, vecmax(abs(v(vdd) - v(xvco.ct))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vp1) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vp2) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vp3) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vp4) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vp5) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vn1) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vn2) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vn3) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vn4) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xcore.vn5) - v(vctrl))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp0) - v(xvco.xbank.dn0))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp0) - v(b0))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dn0) - v(b0))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp1) - v(xvco.xbank.dn1))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp1) - v(b1))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dn1) - v(b1))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp2) - v(xvco.xbank.dn2))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp2) - v(b2))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dn2) - v(b2))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp3) - v(xvco.xbank.dn3))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dp3) - v(b3))))
    let worst = max(worst, vecmax(abs(v(xvco.xbank.dn3) - v(b3))))
    let const.stress = worst
  end

  destroy all
  let code = code + 1
end

* per band and control step
let code = 0
while code < 16
  let step = 0
  while step < 5
    let value = freq[5 * code + step] / 1e9
    echo "f_band{$&code}_step{$&step}_ghz = $&value"
    let step = step + 1
  end
  let code = code + 1
end

* summary
let f_lo = vecmin(freq) / 1e9
let f_hi = vecmax(freq) / 1e9
let overlap = 1e9
let step_max = 0
let reach_min = 1
let kvco_min = 1e12
let kvco_max = 0
let code = 0
while code < 16
  let top = freq[5 * code + 4]
  let bottom = freq[5 * code]
  let middle = freq[5 * code + 2]
  let reach = min(top - middle, middle - bottom) / middle
  let reach_min = min(reach_min, reach)
  let kvco = (top - bottom) / 0.4
  let kvco_min = min(kvco_min, kvco)
  let kvco_max = max(kvco_max, kvco)
  if code < 15
    let overlap = min(overlap, freq[5 * code + 5 + 4] - bottom)
    let step_max = max(step_max, (middle - freq[5 * code + 5 + 2]) / freq[5 * code + 5 + 2])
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
let power_mw = vecmax(power) * 1e3
let power_mid_mw = power[8] * 1e3
echo "f_lo_ghz = $&f_lo"
echo "f_hi_ghz = $&f_hi"
echo "overlap_min_mhz = $&overlap_mhz"
echo "band_step_max_pct = $&step_max_pct"
echo "reach_min_pct = $&reach_min_pct"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "swing_min_v = $&swing_min"
echo "swing_max_v = $&swing_max"
echo "power_max_mw = $&power_mw"
echo "power_mid_mw = $&power_mid_mw"
echo "stress_v = $&stress"
echo "meas_failures = $&failures"
.endc
.end
