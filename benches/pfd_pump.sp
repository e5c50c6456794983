pfd and charge pump, net charge per cycle against phase offset
.param period=5n edge=50p start=1n hold_v=0.58

* pfd and pump from 50 ohm, output held near mid-rail through a probe
.subckt chain ref_source clr hold vmid high vdd vss lag=0
vfb fb_source vss pulse(0 {vdd} {start+lag} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
rfb fb_source fb 50
xpfd ref fb clr up upb dn dnb vdd vss pfd
icp vdd cp_ib 20u
iota vdd ota_ib 10u
xcp up upb dn dnb high vss vmid cp_ib dum out vdd vss cp
xota out dum ota_ib vdd vss cp_ota
vsense out hold 0
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vmid vmid 0 {hold_v}
vhold hold 0 {hold_v}
vclr clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})

* pumps held on, for the static up and down currents at this corner
iup_static vdd up_static_ib 20u
xup_static high 0 0 high high 0 vmid up_static_ib up_static_dum up_static_out vdd 0 cp
vup_static up_static_out hold 0
vup_static_dum up_static_dum hold 0
idn_static vdd dn_static_ib 20u
xdn_static 0 high high 0 high 0 vmid dn_static_ib dn_static_dum dn_static_out vdd 0 cp
vdn_static dn_static_out hold 0
vdn_static_dum dn_static_dum hold 0

* fb minus ref, ps
xlead300 ref_source clr hold vmid high vdd 0 chain lag=-300p
xlead200 ref_source clr hold vmid high vdd 0 chain lag=-200p
xlead100 ref_source clr hold vmid high vdd 0 chain lag=-100p
xlead50 ref_source clr hold vmid high vdd 0 chain lag=-50p
xlead20 ref_source clr hold vmid high vdd 0 chain lag=-20p
xlead10 ref_source clr hold vmid high vdd 0 chain lag=-10p
xlead5 ref_source clr hold vmid high vdd 0 chain lag=-5p
xlag0 ref_source clr hold vmid high vdd 0 chain lag=0p
xlag5 ref_source clr hold vmid high vdd 0 chain lag=5p
xlag10 ref_source clr hold vmid high vdd 0 chain lag=10p
xlag20 ref_source clr hold vmid high vdd 0 chain lag=20p
xlag50 ref_source clr hold vmid high vdd 0 chain lag=50p
xlag100 ref_source clr hold vmid high vdd 0 chain lag=100p
xlag200 ref_source clr hold vmid high vdd 0 chain lag=200p
xlag300 ref_source clr hold vmid high vdd 0 chain lag=300p

.control
set num_threads=1
option method=trap
tran 2p 16n 0
let failed = 0

* net charge per cycle over the last two cycles, fC
let q_lead300 = 1e30
meas tran q_lead300 integ i(v.xlead300.vsense) from=5.5n to=15.5n
if q_lead300 > 1e29
  let failed = 1
end
let charge_lead300_fc = q_lead300/2*1e15
echo "charge_lead300_fc = $&charge_lead300_fc"
let q_lead200 = 1e30
meas tran q_lead200 integ i(v.xlead200.vsense) from=5.5n to=15.5n
if q_lead200 > 1e29
  let failed = 1
end
let charge_lead200_fc = q_lead200/2*1e15
echo "charge_lead200_fc = $&charge_lead200_fc"
let q_lead100 = 1e30
meas tran q_lead100 integ i(v.xlead100.vsense) from=5.5n to=15.5n
if q_lead100 > 1e29
  let failed = 1
end
let charge_lead100_fc = q_lead100/2*1e15
echo "charge_lead100_fc = $&charge_lead100_fc"
let q_lead50 = 1e30
meas tran q_lead50 integ i(v.xlead50.vsense) from=5.5n to=15.5n
if q_lead50 > 1e29
  let failed = 1
end
let charge_lead50_fc = q_lead50/2*1e15
echo "charge_lead50_fc = $&charge_lead50_fc"
let q_lead20 = 1e30
meas tran q_lead20 integ i(v.xlead20.vsense) from=5.5n to=15.5n
if q_lead20 > 1e29
  let failed = 1
end
let charge_lead20_fc = q_lead20/2*1e15
echo "charge_lead20_fc = $&charge_lead20_fc"
let q_lead10 = 1e30
meas tran q_lead10 integ i(v.xlead10.vsense) from=5.5n to=15.5n
if q_lead10 > 1e29
  let failed = 1
end
let charge_lead10_fc = q_lead10/2*1e15
echo "charge_lead10_fc = $&charge_lead10_fc"
let q_lead5 = 1e30
meas tran q_lead5 integ i(v.xlead5.vsense) from=5.5n to=15.5n
if q_lead5 > 1e29
  let failed = 1
end
let charge_lead5_fc = q_lead5/2*1e15
echo "charge_lead5_fc = $&charge_lead5_fc"
let q_lag0 = 1e30
meas tran q_lag0 integ i(v.xlag0.vsense) from=5.5n to=15.5n
if q_lag0 > 1e29
  let failed = 1
end
let charge_lag0_fc = q_lag0/2*1e15
echo "charge_lag0_fc = $&charge_lag0_fc"
let q_lag5 = 1e30
meas tran q_lag5 integ i(v.xlag5.vsense) from=5.5n to=15.5n
if q_lag5 > 1e29
  let failed = 1
end
let charge_lag5_fc = q_lag5/2*1e15
echo "charge_lag5_fc = $&charge_lag5_fc"
let q_lag10 = 1e30
meas tran q_lag10 integ i(v.xlag10.vsense) from=5.5n to=15.5n
if q_lag10 > 1e29
  let failed = 1
end
let charge_lag10_fc = q_lag10/2*1e15
echo "charge_lag10_fc = $&charge_lag10_fc"
let q_lag20 = 1e30
meas tran q_lag20 integ i(v.xlag20.vsense) from=5.5n to=15.5n
if q_lag20 > 1e29
  let failed = 1
end
let charge_lag20_fc = q_lag20/2*1e15
echo "charge_lag20_fc = $&charge_lag20_fc"
let q_lag50 = 1e30
meas tran q_lag50 integ i(v.xlag50.vsense) from=5.5n to=15.5n
if q_lag50 > 1e29
  let failed = 1
end
let charge_lag50_fc = q_lag50/2*1e15
echo "charge_lag50_fc = $&charge_lag50_fc"
let q_lag100 = 1e30
meas tran q_lag100 integ i(v.xlag100.vsense) from=5.5n to=15.5n
if q_lag100 > 1e29
  let failed = 1
end
let charge_lag100_fc = q_lag100/2*1e15
echo "charge_lag100_fc = $&charge_lag100_fc"
let q_lag200 = 1e30
meas tran q_lag200 integ i(v.xlag200.vsense) from=5.5n to=15.5n
if q_lag200 > 1e29
  let failed = 1
end
let charge_lag200_fc = q_lag200/2*1e15
echo "charge_lag200_fc = $&charge_lag200_fc"
let q_lag300 = 1e30
meas tran q_lag300 integ i(v.xlag300.vsense) from=5.5n to=15.5n
if q_lag300 > 1e29
  let failed = 1
end
let charge_lag300_fc = q_lag300/2*1e15
echo "charge_lag300_fc = $&charge_lag300_fc"

* least-squares slope within 20 ps of lock
let offsets = vector(7)
let charges = vector(7)
let offsets[0] = -20
let charges[0] = charge_lead20_fc
let offsets[1] = -10
let charges[1] = charge_lead10_fc
let offsets[2] = -5
let charges[2] = charge_lead5_fc
let offsets[3] = 0
let charges[3] = charge_lag0_fc
let offsets[4] = 5
let charges[4] = charge_lag5_fc
let offsets[5] = 10
let charges[5] = charge_lag10_fc
let offsets[6] = 20
let charges[6] = charge_lag20_fc
let offset_mean = mean(offsets)
let charge_mean = mean(charges)
let gain_near_ua = 1000*mean((offsets-offset_mean)*(charges-charge_mean))/mean((offsets-offset_mean)^2)
let gain_wide_ua = 1000*(charge_lag300_fc-charge_lead300_fc)/600

* slopes against this corner's static pump current
let up_static = 1e30
let dn_static = 1e30
meas tran up_static avg i(vup_static) from=5.5n to=15.5n
meas tran dn_static avg i(vdn_static) from=5.5n to=15.5n
if up_static > 1e29 | dn_static > 1e29
  let failed = 1
end
let icp_up_ua = up_static*1e6
let icp_dn_ua = -dn_static*1e6
if icp_up_ua le 0 | icp_dn_ua le 0
  let failed = 1
end
let icp_ua = (icp_up_ua+icp_dn_ua)/2
let near_pct = 100*gain_near_ua/icp_ua
let wide_pct = 100*gain_wide_ua/icp_ua
let zero_charge_ps = offset_mean-1000*charge_mean/gain_near_ua

* overlap on aligned edges, at half the supply
let half_supply = v(vdd)[0]/2
let up_width = 1e30
let dn_width = 1e30
meas tran up_width trig v(xlag0.up) val=$&half_supply rise=1 td=10.9n targ v(xlag0.up) val=$&half_supply fall=1 td=10.9n
meas tran dn_width trig v(xlag0.dn) val=$&half_supply rise=1 td=10.9n targ v(xlag0.dn) val=$&half_supply fall=1 td=10.9n
if up_width > 1n | dn_width > 1n
  let failed = 1
end
let overlap_ps = (up_width+dn_width)/2*1e12
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_ua = $&icp_ua"
echo "gain_near_ua = $&gain_near_ua"
echo "gain_wide_ua = $&gain_wide_ua"
echo "gain_near_pct = $&near_pct"
echo "gain_wide_pct = $&wide_pct"
echo "zero_charge_ps = $&zero_charge_ps"
echo "overlap_ps = $&overlap_ps"
if failed > 0
  echo "a measurement failed"
  quit 1
end
.endc
.end
