pfd and charge pump offset, fb minus ref at the pfd pins for zero net charge per cycle
.param period=5n edge=50p start=1n lag=0 hold_v=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclr clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* ref as in the lock deck, through its copy of div16's output stage
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 50
xref_load ref_in 0 cap_cmim w=2.58u l=2.58u m=1
xrefbuf ref_in ref vdd 0 ref_buf

* fb from a stage like div16's output, driven alike
vfb fb_source 0 pulse(0 {vdd} {start+lag} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb_in 50
xfb_load fb_in 0 cap_cmim w=2.58u l=2.58u m=1
xfbbuf fb_in fb vdd 0 ref_buf

* pump references from the bias cell, its tank sense at rest
xbias en vdd vdd ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias

xpfd ref fb clr up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en 0 vmid ib_cp cpdum probe vdd 0 cp
xota probe cpdum ib_ota vdd 0 cp_ota
vsense probe hold 0

* output held at the bias cell's vmid, or at hold_v when that is set; the source draws nothing from vmid
bhold hold 0 v={hold_v > 0 ? hold_v : v(vmid)}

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
  * a chord under 0.2 fC is mostly solver noise, so the previous slope is kept
  let change = charge - $charge_a
  if abs(change) > 2e-16
    let slope = change/($lag_b - $lag_a)
    set slope_value = "$&slope"
  end
  if $slope_value <= 0
    echo "offset: net charge does not rise as fb lags"
    quit 1
  end
  let lag_new = $lag_b - charge/$slope_value
  if abs(lag_new) > 300e-12
    echo "offset: search left the range"
    quit 1
  end
  set lag_a = $lag_b
  set charge_a = "$&charge"
  set lag_b = "$&lag_new"
end

* the lag is set at the sources, and the offset is read at the pfd pins on the last run,
* with what remains of the charge taken off along the slope
let ref_edge = 0
let fb_edge = 0
meas tran ref_edge when v(ref)=$&half rise=1 td=5.5n
meas tran fb_edge when v(fb)=$&half rise=1 td=5.5n
if ref_edge < 5.5n or fb_edge < 5.5n
  echo "offset: no pfd input edge in the measured cycle"
  quit 1
end
let pin_offset = fb_edge - ref_edge
if $slope_value ne 0
  let pin_offset = pin_offset - charge/$slope_value
end

let phase_offset = pin_offset*1e12
let slope_ua = $slope_value/2*1e6
let hold_level = v(hold)[length(v(hold))-1]
echo "slope_ua = $&slope_ua"
echo "hold_level_v = $&hold_level"
echo "phase_offset_ps = $&phase_offset"
.endc
.end
