pfd, charge pump and loop filter at 200 MHz, ss_hot

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param supply=1.14 period=5n edge=50p lag=100p
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/cp_ota.spice
.include build/netlist/lpf.spice

vdd vdd 0 {supply}
vhigh high 0 {supply}
vmid vmid 0 0.55
vclr clr 0 pwl(0 {supply} 2n {supply} 2.05n 0)

* reference and aligned feedback, each from its own 50 ohm
vref ref_source 0 pulse(0 {supply} 3n {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
rfb ref_source fb 50

* feedback lagging by lag
vfbl fbl_source 0 pulse(0 {supply} {3n+lag} {edge} {edge} {period/2-edge} {period})
rfbl fbl_source fbl 50

* aligned chain
xpfd ref fb clr up upb dn dnb vdd 0 pfd
icp vdd cp_ib 20u
iota vdd ota_ib 10u
xcp up upb dn dnb high 0 vmid cp_ib dum pump_cp vdd 0 cp
vsense pump_cp pump_out 0
xota pump_out dum ota_ib vdd 0 cp_ota
xlpf pump_out vctrl 0 lpf
xvar vctrl 0 cap_cmim w=4.47u l=4.47u m=1

* lagging chain
xpfdl ref fbl clr upl upbl dnl dnbl vdd 0 pfd
icpl vdd cp_ibl 20u
iotal vdd ota_ibl 10u
xcpl upl upbl dnl dnbl high 0 vmid cp_ibl duml pump_cpl vdd 0 cp
vsensel pump_cpl pump_outl 0
xotal pump_outl duml ota_ibl vdd 0 cp_ota
xlpfl pump_outl vctrll 0 lpf
xvarl vctrll 0 cap_cmim w=4.47u l=4.47u m=1

* start in lock at mid-window
.ic v(pump_out)=0.55 v(xlpf.zero)=0.55 v(vctrl)=0.55 v(dum)=0.55
.ic v(pump_outl)=0.55 v(xlpfl.zero)=0.55 v(vctrll)=0.55 v(duml)=0.55

.option method=trap
.tran 1p 43n 0 4p

.control
set num_threads=1
run
let failed = 0

* overlap of up and dn on aligned edges, three cycles late in the run
meas tran up_width_s trig v(up) val=0.6 rise=1 td=27n targ v(up) val=0.6 fall=1 td=27n
if up_width_s < 0 | up_width_s > 1n
  let failed = 1
end
meas tran dn_width_s trig v(dn) val=0.6 rise=1 td=27n targ v(dn) val=0.6 fall=1 td=27n
if dn_width_s < 0 | dn_width_s > 1n
  let failed = 1
end
let overlap_ps = (up_width_s+dn_width_s)/2*1e12

* net charge per cycle over the last two cycles
meas tran q_aligned integ i(vsense) from=32.5n to=42.5n
meas tran q_lag integ i(vsensel) from=32.5n to=42.5n
let charge_aligned_fc = q_aligned/2*1e15
let charge_lag_fc = q_lag/2*1e15
let lag_ps = 100

* vctrl ripple, peak to peak in the last cycle and its 200 MHz part
meas tran vctrl_max max v(vctrl) from=37.5n to=42.5n
meas tran vctrl_min min v(vctrl) from=37.5n to=42.5n
let ripple_pp_mv = (vctrl_max-vctrl_min)*1000
let phase = 2*pi*200e6*time
let v_cos = v(vctrl)*cos(phase)
let v_sin = v(vctrl)*sin(phase)
meas tran a_cos integ v_cos from=32.5n to=42.5n
meas tran a_sin integ v_sin from=32.5n to=42.5n
let ripple_200mhz_mv = sqrt(a_cos^2+a_sin^2)*2/10n*1000


let up_width_ps = up_width_s*1e12
let dn_width_ps = dn_width_s*1e12
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "overlap_ps = $&overlap_ps"
echo "charge_aligned_fc = $&charge_aligned_fc"
echo "lag_ps = $&lag_ps"
echo "charge_lag_fc = $&charge_lag_fc"
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "ripple_200mhz_mv = $&ripple_200mhz_mv"
if failed > 0
  echo "measurement failed"
  quit 1
end
.endc
.end
