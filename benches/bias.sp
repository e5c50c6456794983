bias testbench, outputs into their loads, start-up, standby and wake
* damped trapezoidal rule, plain trap rings in the load diode currents
.option method=trap xmu=0.45

* each output loaded like its user in the pump and the oscillator
.subckt slice_load bias vctrl vss
xrp bias gate_p vss rppd w=0.5u l=19.56u b=0
xrn bias gate_n vss rppd w=0.5u l=19.56u b=0
xcp gate_p vss cap_cmim w=8u l=8u
xcn gate_n vss cap_cmim w=8u l=8u
xvarp vctrl gate_p vctrl vss sg13_lv_nmos w=6.4u l=0.3u ng=4 rfmode=1
xvarn vctrl gate_n vctrl vss sg13_lv_nmos w=6.4u l=0.3u ng=4 rfmode=1
.ends

.subckt bias_load ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd vss
vcp ib_cp cp_diode 0
xcp cp_diode cp_diode vss vss sg13_lv_nmos w=2u l=1u
vota ib_ota ota_diode 0
xota ota_diode ota_diode vss vss sg13_lv_nmos w=2u l=1u
vdiv ib_div div_diode 0
xdiv div_diode div_diode vss vss sg13_lv_nmos w=2u l=1u
vconv ib_conv conv_diode 0
xconv conv_diode conv_diode vss vss sg13_lv_nmos w=2u l=1u
vout ib_out out_diode 0
xout out_diode out_diode vss vss sg13_lv_nmos w=2u l=1u
xrdegp vbdeg gate_p vss rppd w=0.5u l=60u b=0
xrdegn vbdeg gate_n vss rppd w=0.5u l=60u b=0
xdegp vss gate_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdegn vss gate_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xslice1 vbv1 vctrl vss slice_load
xslice2 vbv2 vctrl vss slice_load
xslice3 vbv3 vctrl vss slice_load
xslice4 vbv4 vctrl vss slice_load
xslice5 vbv5 vctrl vss slice_load
xpreset vmid vdd vctrl vss sg13_lv_nmos w=4u l=0.13u
xfilter vctrl vss cap_cmim w=100u l=100u
.ends

* block under test, standby from 20 to 24 us
vdd vdd 0 {vdd}
venable enable 0 pwl 0 1 20u 1 20.00005u 0 24u 0 24.00005u 1
een en_source 0 vol='v(vdd)*v(enable)'
ren en_source en 50
xdut en tank tank cp ota div conv out deg v1 v2 v3 v4 v5 mid vdd 0 bias
xload cp ota div conv out deg v1 v2 v3 v4 v5 mid vdd 0 bias_load

* quiet tank at its dc level, so the amplitude loop drives vbdeg to the top
vtank tank_source 0 {vdd-0.08}
rtank tank_source tank 100

* start-up from supply ramps of 20 ns, 1 us and 20 us, enable tied to supply
vdd_fast vdd_fast 0 pwl 0 0 20n {vdd}
vdd_mid vdd_mid 0 pwl 0 0 1u {vdd}
vdd_slow vdd_slow 0 pwl 0 0 20u {vdd}
xfast vdd_fast tankf tankf cpf otaf divf convf outf degf v1f v2f v3f v4f v5f midf vdd_fast 0 bias
xmid vdd_mid tankm tankm cpm otam divm convm outm degm v1m v2m v3m v4m v5m midm vdd_mid 0 bias
xslow vdd_slow tanks tanks cps otas divs convs outs degs v1s v2s v3s v4s v5s mids vdd_slow 0 bias
xloadf cpf otaf divf convf outf degf v1f v2f v3f v4f v5f midf vdd_fast 0 bias_load
rtankf vdd_fast tankf 1k
xloadm cpm otam divm convm outm degm v1m v2m v3m v4m v5m midm vdd_mid 0 bias_load
rtankm vdd_mid tankm 1k
xloads cps otas divs convs outs degs v1s v2s v3s v4s v5s mids vdd_slow 0 bias_load
rtanks vdd_slow tanks 1k

* pump current times a filter-like rppd (8 kohm at typical)
vr1 r1 0 1
xr1 r1 0 0 rppd w=1u l=30u b=0

.control
set num_threads=1

* operating point
op
let icp = i(v.xload.vcp) * 1e6
let iota = i(v.xload.vota) * 1e6
let vbdeg = v(deg)
let vbv1 = v(v1)
let vbv2 = v(v2)
let vbv3 = v(v3)
let vbv4 = v(v4)
let vbv5 = v(v5)
let vmid = v(mid)
let supply = v(vdd)
let power = -i(vdd) * supply * 1e6
let idiv = i(v.xload.vdiv) * 1e6
let iconv = i(v.xload.vconv) * 1e6
let iout = i(v.xload.vout) * 1e6
let icp_r1 = icp * 1e-3 / (-i(vr1))
echo "icp_ua = $&icp"
echo "iota_ua = $&iota"
echo "icp_r1_mv = $&icp_r1"
echo "vbdeg_v = $&vbdeg"
echo "vbv1_v = $&vbv1"
echo "vbv2_v = $&vbv2"
echo "vbv3_v = $&vbv3"
echo "vbv4_v = $&vbv4"
echo "vbv5_v = $&vbv5"
echo "vmid_v = $&vmid"
echo "power_uw = $&power"
echo "idiv_ua = $&idiv"
echo "iconv_ua = $&iconv"
echo "iout_ua = $&iout"
let icp_start = 0.95 * icp
let vmid_near = 0.99 * vmid
let vbdeg_near = 0.99 * vbdeg
set icp_op = $&icp
set supply_op = $&supply
set icp_start = $&icp_start
set vmid_near = $&vmid_near
set vbdeg_near = $&vbdeg_near
let vbv1_near = 0.99 * vbv1
set vbv1_near = $&vbv1_near

* supply at 1.14 and 1.26 v
dc vdd 1.14 1.26 0.12
let icp_supply = i(v.xload.vcp) * 1e6
let icp_low = icp_supply[0]
let icp_high = icp_supply[1]
let vmid_supply = v(mid)
let vmid_low = vmid_supply[0]
let vmid_high = vmid_supply[1]
echo "icp_1v14_ua = $&icp_low"
echo "icp_1v26_ua = $&icp_high"
echo "vmid_1v14_v = $&vmid_low"
echo "vmid_1v26_v = $&vmid_high"

* start-up, standby and wake
tran 1n 30u 0 5n
let icp_fast = i(v.xloadf.vcp) * 1e6
let icp_mid = i(v.xloadm.vcp) * 1e6
let icp_slow = i(v.xloads.vcp) * 1e6
let icp_dut = i(v.xload.vcp) * 1e6
foreach name time_fast time_mid time_slow icp_end_fast icp_end_mid icp_end_slow time_vmid current_standby time_wake_cp time_wake_deg time_wake_vbv1 icp_wake_peak icp_wake_50 icp_wake_100
  let $name = 1e99
end
meas tran time_fast when icp_fast=$icp_start rise=1
meas tran time_mid when icp_mid=$icp_start rise=1
meas tran time_slow when icp_slow=$icp_start rise=1
meas tran icp_end_fast find icp_fast at=29.9u
meas tran icp_end_mid find icp_mid at=29.9u
meas tran icp_end_slow find icp_slow at=29.9u
meas tran time_vmid when v(xloadf.vctrl)=$vmid_near rise=1
meas tran current_standby avg i(vdd) from=22u to=24u
meas tran time_wake_cp when icp_dut=$icp_start rise=1 from=24u
meas tran time_wake_deg when v(deg)=$vbdeg_near rise=1 from=24u
meas tran time_wake_vbv1 when v(v1)=$vbv1_near rise=1 from=24u
meas tran icp_wake_peak max icp_dut from=24u to=30u
meas tran icp_wake_50 find icp_dut at=24.05u
meas tran icp_wake_100 find icp_dut at=24.1u
let failures = 0
foreach name time_fast time_mid time_slow icp_end_fast icp_end_mid icp_end_slow time_vmid current_standby time_wake_cp time_wake_deg time_wake_vbv1 icp_wake_peak icp_wake_50 icp_wake_100
  if $name = 1e99
    let failures = failures + 1
  end
end
let start_fast_ns = time_fast * 1e9
let start_mid_us = time_mid * 1e6
let start_slow_us = time_slow * 1e6
let vmid_settle_ns = (time_vmid - 20n) * 1e9
let standby_uw = -current_standby * $supply_op * 1e6
let wake_cp_ns = (time_wake_cp - 24u) * 1e9
let wake_vbdeg_ns = (time_wake_deg - 24u) * 1e9
let wake_vbv1_ns = (time_wake_vbv1 - 24u) * 1e9
let wake_overshoot_pct = (icp_wake_peak / $icp_op - 1) * 100
let wake_error_50ns_pct = (icp_wake_50 / $icp_op - 1) * 100
let wake_error_100ns_pct = (icp_wake_100 / $icp_op - 1) * 100
let start_icp_min = icp_end_fast
if icp_end_mid < start_icp_min
  let start_icp_min = icp_end_mid
end
if icp_end_slow < start_icp_min
  let start_icp_min = icp_end_slow
end
echo "start_fast_ns = $&start_fast_ns"
echo "start_mid_us = $&start_mid_us"
echo "start_slow_us = $&start_slow_us"
echo "start_icp_min_ua = $&start_icp_min"
echo "vmid_settle_ns = $&vmid_settle_ns"
echo "standby_uw = $&standby_uw"
echo "wake_cp_ns = $&wake_cp_ns"
echo "wake_vbdeg_ns = $&wake_vbdeg_ns"
echo "wake_vbv1_ns = $&wake_vbv1_ns"
echo "wake_overshoot_pct = $&wake_overshoot_pct"
echo "wake_error_50ns_pct = $&wake_error_50ns_pct"
echo "wake_error_100ns_pct = $&wake_error_100ns_pct"
echo "meas_failures = $&failures"
.endc
