pfd and charge pump offset, fb minus ref at zero net charge per cycle
.param period=5n edge=50p start=1n lag=0 hold_v=0.58

vdd vdd 0 {vdd}
ven en 0 {vdd}
vmid vmid 0 {hold_v}
vclr clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* ref and fb, each from 50 ohm with 50 ps edges
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb fb_source 0 pulse(0 {vdd} {start+lag} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
rfb fb_source fb 50

* pump references from the bias cell, its tank sense at rest
xbias en vdd vdd ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid_bias vdd 0 bias

xpfd ref fb clr up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en 0 vmid ib_cp cpdum probe vdd 0 cp
vsense probe cpout 0
xota cpout cpdum ib_ota vdd 0 cp_ota
xlpf cpout vctrl 0 lpf

* varactor input of the oscillator, 50 fF
xvar vctrl 0 cap_cmim w=5.77u l=5.77u m=1

.ic v(cpout)=0.58 v(xlpf.zero)=0.58 v(vctrl)=0.58 v(cpdum)=0.58

.control
set num_threads=1
option method=trap

* first point in lock, then secant steps on the net charge
set lag_a = 0
set lag_b = 10e-12
alterparam lag = 0
reset
tran 5p 10.51n 0
let charge = 1e30
meas tran charge integ i(vsense) from=5.5n to=10.5n
if charge > 1e29
  echo "offset: charge at lag 0 not measured"
  quit 1
end
set charge_a = "$&charge"

set slope_value = 0
repeat 3
  alterparam lag = $lag_b
  reset
  tran 5p 10.51n 0
  let charge = 1e30
  meas tran charge integ i(vsense) from=5.5n to=10.5n
  if charge > 1e29
    echo "offset: charge at lag $lag_b not measured"
    quit 1
  end

  * under 5 aC a cycle the lag already sits at the zero
  if abs(charge) < 1e-17
    break
  end
  let change = charge - $charge_a
  if abs(change) < 1e-18
    echo "offset: net charge does not follow the lag"
    quit 1
  end
  let slope = change/($lag_b - $lag_a)
  let lag_new = $lag_b - charge/slope
  if abs(lag_new) > 300e-12
    echo "offset: search left the range"
    quit 1
  end
  set slope_value = "$&slope"
  set lag_a = $lag_b
  set charge_a = "$&charge"
  set lag_b = "$&lag_new"
end

let phase_offset = $lag_b*1e12
let slope_ua = $slope_value/2*1e6
echo "slope_ua = $&slope_ua"
echo "phase_offset_ps = $&phase_offset"
.endc
.end
