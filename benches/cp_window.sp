charge pump output window

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vmid vmid 0 0.58

* output and dummy held at the swept voltage
vout sweep 0 0.58
vup_out sweep up_out 0
vup_dum sweep up_dum 0
vdn_out sweep dn_out 0
vdn_dum sweep dn_dum 0
vidle_out sweep idle_out 0

* up steered to out
iup vdd up_ib 20u
xup high low low high high low vmid up_ib up_dum up_out vdd 0 cp

* down steered to out
idn vdd dn_ib 20u
xdn low high high low high low vmid dn_ib dn_dum dn_out vdd 0 cp

* idle pump with its buffer, which carries the up and down difference
iidle vdd idle_ib 20u
iota vdd ota_ib 10u
xidle low high low high high low vmid idle_ib idle_dum idle_out vdd 0 cp
xota idle_out idle_dum ota_ib vdd 0 cp_ota

.control
set num_threads=1
dc vout 0.2 1.0 0.005
let up_ua = -i(vup_out)*1e6
let dn_ua = i(vdn_out)*1e6
let mismatch = 200*(up_ua-dn_ua)/(up_ua+dn_ua)
let ota_mv = (v(idle_dum)-v(sweep))*1000
let sweep_v = v(sweep)

* figures at 0.35, 0.58 and 0.75 v
foreach point 30 76 110
  let at_v = sweep_v[$point]
  let iu = up_ua[$point]
  let id = dn_ua[$point]
  let mm = mismatch[$point]
  let oe = ota_mv[$point]
  let tag = floor(at_v*100+0.5)
  echo "up_ua_0$&tag = $&iu"
  echo "dn_ua_0$&tag = $&id"
  echo "mismatch_pct_0$&tag = $&mm"
  echo "ota_error_mv_0$&tag = $&oe"
end

* window around 0.58 v where the two currents agree within 5 %
let limit = 5
let low_index = 76
while low_index > 0
  if abs(mismatch[low_index-1]) > limit
    break
  end
  let low_index = low_index - 1
end
let high_index = 76
let last = length(mismatch) - 1
while high_index < last
  if abs(mismatch[high_index+1]) > limit
    break
  end
  let high_index = high_index + 1
end
if abs(mismatch[76]) > limit
  echo "window check failed: mismatch at 0.58 v exceeds the limit"
  quit 1
end
if low_index = 0 | high_index = last
  echo "window check failed: window reaches the end of the sweep"
  quit 1
end

* interpolate each edge to the limit
let m_in = abs(mismatch[low_index])
let m_out = abs(mismatch[low_index-1])
let window_low_v = sweep_v[low_index] - 0.005*(limit-m_in)/(m_out-m_in)
let m_in = abs(mismatch[high_index])
let m_out = abs(mismatch[high_index+1])
let window_high_v = sweep_v[high_index] + 0.005*(limit-m_in)/(m_out-m_in)
let window_mid_v = (window_low_v+window_high_v)/2
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
echo "window_mid_v = $&window_mid_v"
.endc
.end
