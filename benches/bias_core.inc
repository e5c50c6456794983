* bias driving the oscillator, included by bias_core_tt.sp, bias_core_ss_hot.sp and bias_core_ff_cold.sp

.include build/netlist/bias.spice
.include build/netlist/vco_core.spice
.include build/netlist/cap_bank.spice
.include spice/coil.spice
.include spice/vco.spice
.option method=trap

* supply, controls and band
vdd vdd 0 {vdd}
vsupply_vco vdd vdd_vco 0
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vcontrol control 0 0.55
rcontrol control vctrl 1k

* bias and its current loads
xbias en ib_cp ib_ota vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias
vcp ib_cp cp_diode 0
xcp cp_diode cp_diode 0 0 sg13_lv_nmos w=2u l=1u
vota ib_ota ota_diode 0
xota ota_diode ota_diode 0 0 sg13_lv_nmos w=2u l=1u

* oscillator with converter input load
xvco outp outn vctrl en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd_vco 0 vco
xloadp outp 0 cap_cmim w=3.65u l=3.65u
xloadn outn 0 cap_cmim w=3.65u l=3.65u

* the symmetric core sits on its metastable point without a kick
ikick outp 0 pwl(0 0 10p 100u 30p 100u 40p 0)

.control
set num_threads=1
let failures = 0
let supply = 0
let levels = vector(6)

* core current at the operating point
op
let core_ma = i(vsupply_vco) * 1e3
let core_error = (core_ma / 1.1 - 1) * 100
let offset = (v(xbias.source_rep) - v(xbias.source_ref)) * 1e3
let const.supply = v(vdd)
let const.levels[0] = v(vbdeg)
let const.levels[1] = v(vbv1)
let const.levels[2] = v(vbv2)
let const.levels[3] = v(vbv3)
let const.levels[4] = v(vbv4)
let const.levels[5] = v(vbv5)
echo "core_dc_ma = $&core_ma"
echo "core_dc_error_pct = $&core_error"
echo "replica_offset_mv = $&offset"
echo "vbdeg_v = $&v(vbdeg)"
echo "vbv1_v = $&v(vbv1)"
echo "vbv2_v = $&v(vbv2)"
echo "vbv3_v = $&v(vbv3)"
echo "vbv4_v = $&v(vbv4)"
echo "vbv5_v = $&v(vbv5)"
destroy all
set names = ( vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 )

* running in the top and bottom bands
* reset before each band, because a second transient on the same circuit started from a wrong operating point
foreach code 0 15
  reset
  if $code = 15
    alter vb0 dc = const.supply
    alter vb1 dc = const.supply
    alter vb2 dc = const.supply
    alter vb3 dc = const.supply
  end
  tran 2.5p 40n 0 2.5p
  let swing = -1
  let current = -1
  meas tran swing pp v(outp) from=30n to=40n
  meas tran current avg i(vsupply_vco) from=30n to=40n
  if swing > 0 & current > 0
    let swing = swing / 2
    let running = current * 1e3
    echo "swing_band{$code}_v = $&swing"
    echo "core_running_band{$code}_ma = $&running"
  else
    let const.failures = const.failures + 1
  end
  let index = 0
  foreach name $names
    let mean = -1
    let ripple = -1
    meas tran mean avg v($name) from=30n to=40n
    meas tran ripple pp v($name) from=30n to=40n
    if mean > 0 & ripple >= 0
      let shift = (mean - const.levels[index]) * 1e3
      let ripple = ripple * 1e3
      echo "{$name}_shift_band{$code}_mv = $&shift"
      echo "{$name}_ripple_band{$code}_mv = $&ripple"
    else
      let const.failures = const.failures + 1
    end
    let index = index + 1
  end
  destroy all
end
echo "meas_failures = $&const.failures"
.endc
