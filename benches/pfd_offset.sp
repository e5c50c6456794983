pfd and charge pump static phase offset, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 period=5n edge=50p step=30p
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/cp_ota.spice

vdd vdd 0 {supply}
vhigh high 0 {supply}
vmid vmid 0 0.55
vclr clr 0 pwl(0 {supply} 2n {supply} 2.05n 0)
vout hold 0 0.55

* reference, one 50 ohm per chain
vref ref_source 0 pulse(0 {supply} 3n {edge} {edge} {period/2-edge} {period})

* feedback leading, aligned and lagging by step
vfa fa_source 0 pulse(0 {supply} {3n-step} {edge} {edge} {period/2-edge} {period})
vfb fb_source 0 pulse(0 {supply} 3n {edge} {edge} {period/2-edge} {period})
vfc fc_source 0 pulse(0 {supply} {3n+step} {edge} {edge} {period/2-edge} {period})

.subckt chain ref_source fb_source clr hold vmid high vdd vss
rref ref_source ref 50
rfb fb_source fb 50
xpfd ref fb clr up upb dn dnb vdd vss pfd
icp vdd cp_ib 20u
iota vdd ota_ib 10u
xcp up upb dn dnb high vss vmid cp_ib dum out vdd vss cp
xota out dum ota_ib vdd vss cp_ota
vsense out hold 0
.ends

xa ref_source fa_source clr hold vmid high vdd 0 chain
xb ref_source fb_source clr hold vmid high vdd 0 chain
xc ref_source fc_source clr hold vmid high vdd 0 chain

.option method=trap
.tran 1p 23n 0 4p

.control
set num_threads=1
run
let failed = 0

* charge into the held output over the last three cycles
meas tran q_lead integ i(v.xa.vsense) from=7.9n to=22.9n
meas tran q_aligned integ i(v.xb.vsense) from=7.9n to=22.9n
meas tran q_lag integ i(v.xc.vsense) from=7.9n to=22.9n
if q_lead >= q_aligned | q_aligned >= q_lag
  echo "charge does not rise with the lag"
  let failed = 1
end
let charge_lead_fc = q_lead/3*1e15
let charge_aligned_fc = q_aligned/3*1e15
let charge_lag_fc = q_lag/3*1e15

* zero crossing of the line through the three points
let lags = vector(3)
let lags[0] = -30
let lags[1] = 0
let lags[2] = 30
let charges = vector(3)
let charges[0] = charge_lead_fc
let charges[1] = charge_aligned_fc
let charges[2] = charge_lag_fc
let slope_fc_per_ps = (charges[2]-charges[0])/60
let mean_charge = (charges[0]+charges[1]+charges[2])/3
let phase_offset_ps = -mean_charge/slope_fc_per_ps
let gain_ua = slope_fc_per_ps*1000
let curvature_fc = (charges[2]+charges[0])/2-charges[1]

echo "charge_lead_fc = $&charge_lead_fc"
echo "charge_aligned_fc = $&charge_aligned_fc"
echo "charge_lag_fc = $&charge_lag_fc"
echo "gain_ua = $&gain_ua"
echo "curvature_fc = $&curvature_fc"
echo "phase_offset_ps = $&phase_offset_ps"
if failed > 0
  quit 1
end
.endc
.end
