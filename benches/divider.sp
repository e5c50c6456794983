feedback divider chain div2_cml, cml2cmos, div_release and div16 from a tank-like drive, with div2_ref
.param fin=6.4e9 amp=0.3
.option method=trap
.param centre={vdd-0.04} ctank=0.5p ltank={1/((6.2831853*fin)**2*ctank)}
.param release=5.6n tstop={release + 61.2n} shift=0 clear=1
.csparam supply={vdd}
.csparam freq={fin}
.csparam tstop={tstop}
.csparam release={release}
.csparam short_stop={release + 46.2n}

* tank drive, 50 ohm into a parallel lc on each node, centre tap at vdd - 40 mv
vp tank_p_src 0 sin({centre} {amp} {fin})
vn tank_n_src 0 sin({centre} {-amp} {fin})
rp tank_p_src tank_p 50
rn tank_n_src tank_n 50
vcentre tank_ct 0 {centre}
lp tank_p tank_ct {ltank}
ln tank_n tank_ct {ltank}
cp tank_p tank_ct {ctank}
cn tank_n tank_ct {ctank}
vsense_p tank_p clkp 0
vsense_n tank_n clkn 0

* one supply per cell, bias currents drawn from the same supply
vdd_cml vdd_cml 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_div16 vdd_div16 0 {vdd}
vdd_release vdd_release 0 {vdd}
vdd_load vdd_load 0 {vdd}
iib_div vdd_cml ib_div 20u
iib_conv vdd_conv ib_conv 20u

* div_rst_n and pfd_clr from the logic, 0.3 ns after a ref_in edge, once the coupling networks have settled
vreset reset_source 0 pwl(0 0 {release + shift} 0 {release + shift + 50p} {vdd} {clear} {vdd} {clear + 50p} 0)
rreset reset_source div_rst_n 50
vclear clear_source 0 pwl(0 {vdd} {release + shift} {vdd} {release + shift + 50p} 0)
rclear clear_source pfd_clr 50

xdiv2 clkp clkn half_p half_n ib_div vdd_cml 0 div2_cml
xconv half_p half_n clk_half ib_conv vdd_conv 0 cml2cmos
xrel ref clk_half div_rst_n pfd_clr fb div_clr_n pfd_clear clk_div vdd_release 0 div_release
xdiv16 clk_div div_clr_n fb vdd_div16 0 div16

* ref through a copy of div16's output stage, as the top level buffers it
xrefbuf_n1 ref_mid ref_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xrefbuf_p1 ref_mid ref_in vdd_load vdd_load sg13_lv_pmos w=0.45u l=0.13u
xrefbuf_n2 ref ref_mid 0 0 sg13_lv_nmos w=1u l=0.13u
xrefbuf_p2 ref ref_mid vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xrefbuf_wire ref 0 cap_cmim w=2.58u l=2.58u

* both pfd inputs and the logic's counter on fb
xpfd ref fb pfd_clear up upb dn dnb vdd_load 0 pfd
xcounter fb 0 cap_cmim w=1.83u l=1.83u

* div16 and div2_ref held in reset with their clock stalled at mid-rail
vstall stall_source 0 {vdd/2}
rstall stall_source clk_stall 50
vhold hold_source 0 0
rhold hold_source rst_hold 50
xhold clk_stall rst_hold fb_hold vdd_load 0 div16
xhold_load fb_hold 0 cap_cmim w=1.83u l=1.83u
xhold_ref clk_stall rst_hold ctl_hold vdd_load 0 div2_ref
xhold_ref_load ctl_hold 0 cap_cmim w=1.83u l=1.83u

* reference divider from 50 ohm with 50 ps edges
vref ref_source 0 pulse(0 {vdd} {0.3n + shift} 50p 50p 2.45n 5n)
rref ref_source ref_in 50
xdivref ref_in div_rst_n clk_ctl vdd_load 0 div2_ref
xlogic clk_ctl 0 cap_cmim w=1.83u l=1.83u

* a balanced latch pair is an exact solution in simulation, so the start is tipped
.ic v(half_p)={vdd} v(half_n)={vdd-0.3}

.control
set num_threads=1
let period = 1/freq
let tmax = period/50
let tstep = period/200
let quarter = period/2
set release_failed = 0

* reference and logic edges moved a quarter of a clk_half period each run, which moves the
* tank's phase against them without disturbing the start of div2_cml; the unshifted run is last and
* longest, and the shorter runs end with div_rst_n falling while clk_half runs
foreach phase 1 2 3 0
  let shift_now = $phase*quarter
  let clear_now = 1
  if $phase ne 0
    let clear_now = short_stop - 0.6e-9
  end
  alterparam shift = $&shift_now
  alterparam clear = $&clear_now
  reset
  if $phase eq 0
    tran $&tstep $&tstop 0 $&tmax
  else
    tran $&tstep $&short_stop 0 $&tmax
  end
  let half = supply/2

  * releasing ref edge, the first check one period later with its fb edge, and pfd_clear's fall
  let t_reset = -1
  let t_release_edge = -1
  let t_check_edge = -1
  let t_check_fb = -1
  let t_clear = -1
  meas tran t_reset when v(div_rst_n)=$&half rise=1
  meas tran t_release_edge when v(ref)=$&half rise=1 from=$&t_reset
  meas tran t_check_edge when v(ref)=$&half rise=2 from=$&t_reset
  meas tran t_check_fb when v(fb)=$&half rise=1 from=$&t_reset
  meas tran t_clear when v(pfd_clear)=$&half fall=1 from=$&t_reset
  if (t_reset le 0) | (t_release_edge le t_reset) | (t_check_edge le t_release_edge) | (t_check_fb le t_reset) | (t_clear le t_release_edge)
    echo "release edges not found at phase $phase"
    quit 1
  end

  * the last ref edge and fb edge before pfd_clear falls, then the first compared pair and two fb edges on
  let t_last_edge = -1
  let t_last_fb = -1
  let t_compare_edge = -1
  let t_fb1 = -1
  let t_fb2 = -1
  let t_fb3 = -1
  meas tran t_last_edge when v(ref)=$&half rise=last from=$&t_release_edge to=$&t_clear
  meas tran t_last_fb when v(fb)=$&half rise=last from=$&t_release_edge to=$&t_clear
  meas tran t_compare_edge when v(ref)=$&half rise=1 from=$&t_clear
  meas tran t_fb1 when v(fb)=$&half rise=1 from=$&t_clear
  meas tran t_fb2 when v(fb)=$&half rise=2 from=$&t_clear
  meas tran t_fb3 when v(fb)=$&half rise=3 from=$&t_clear
  let t_clock = -1
  meas tran t_clock when v(clk_half)=$&half rise=1 from=$&t_release_edge
  if (t_last_edge le t_release_edge) | (t_last_fb le t_release_edge) | (t_compare_edge le t_clear) | (t_fb1 le t_clear) | (t_fb3 le t_fb2) | (t_fb2 le t_fb1) | (t_clock le t_release_edge)
    echo "compared edges not found at phase $phase"
    quit 1
  end
  let latency_ns = 1e9*(t_fb1 - t_reset)
  let error_ps = 1e12*(t_fb1 - t_compare_edge)
  let check_ps = 1e12*(t_check_fb - t_check_edge)
  let checks = floor((t_compare_edge - t_release_edge)*freq/32 + 0.5) - 1
  let clear_ps = 1e12*(t_clear - t_last_edge)
  let clear_fb_ps = 1e12*(t_clear - t_last_fb)
  let count_first = (t_fb2 - t_fb1)*freq/2
  let count_second = (t_fb3 - t_fb2)*freq/2
  let shift_ps = 1e12*shift_now
  let clock_ps = 1e12*(t_clock - t_release_edge)
  echo "release_shift_ps_$phase = $&shift_ps"
  echo "clk_half_after_ref_ps_$phase = $&clock_ps"
  echo "first_check_error_ps_$phase = $&check_ps"
  echo "alignment_checks_$phase = $&checks"
  echo "release_latency_ns_$phase = $&latency_ns"
  echo "first_edge_error_ps_$phase = $&error_ps"
  echo "pfd_clear_after_ref_ps_$phase = $&clear_ps"
  echo "pfd_clear_after_fb_ps_$phase = $&clear_fb_ps"
  echo "div16_count_first_$phase = $&count_first"
  echo "div16_count_second_$phase = $&count_second"

  * pfd_clear falls after the last checked pair, ref and fb, and before the compared pair
  let paired = abs(t_last_fb - t_last_edge) lt 0.25/freq*32
  if (abs(count_first - 16) gt 0.05) | (abs(count_second - 16) gt 0.05) | (clear_ps le 0) | (clear_fb_ps le 0) | (paired eq 0) | (abs(error_ps) gt 8e12/freq)
    set release_failed = 1
  end

  * div_rst_n low clears div16 without a clock edge
  if $phase ne 0
    let t_reset_fall = -1
    let t_cleared = -1
    meas tran t_reset_fall when v(div_rst_n)=$&half fall=1
    meas tran t_cleared when v(div_clr_n)=$&half fall=1 from=$&t_reset_fall
    if (t_reset_fall le t_fb3) | (t_cleared le t_reset_fall)
      echo "div_clr_n did not follow div_rst_n low at phase $phase"
      quit 1
    end
    let fb_end = v(fb)[length(time) - 1]
    let cleared_ps = 1e12*(t_cleared - t_reset_fall)
    echo "div_clr_n_after_reset_ps_$phase = $&cleared_ps"
    if fb_end lt 0.9*supply
      set release_failed = 1
    end
  end
end

* window over the last four fb cycles
let t_start = -1
let t_stop = -1
meas tran t_stop when v(fb)=$&half rise=last
if t_stop le 0
  echo "no fb edges"
  quit 1
end
let n_all = length(time)
let above = v(fb) gt half
let rises = (above[1,n_all-1] gt above[0,n_all-2])
let n_fb_all = floor(mean(rises)*length(rises) + 0.5)
if n_fb_all lt 6
  echo "fewer than six fb edges"
  quit 1
end
let first = n_fb_all - 4
meas tran t_start when v(fb)=$&half rise=$&first
if t_start le 0
  echo "window start not found"
  quit 1
end

* power over whole fb cycles
let i_cml = 1
let i_conv = 1
let i_div16 = 1
let i_release = 1
meas tran i_cml avg i(vdd_cml) from=$&t_start to=$&t_stop
meas tran i_conv avg i(vdd_conv) from=$&t_start to=$&t_stop
meas tran i_div16 avg i(vdd_div16) from=$&t_start to=$&t_stop
meas tran i_release avg i(vdd_release) from=$&t_start to=$&t_stop
if (i_cml ge 0) | (i_conv ge 0) | (i_div16 ge 0) | (i_release ge 0)
  echo "supply current not measured"
  quit 1
end
let div2_cml_power_mw = -i_cml*supply*1e3
let cml2cmos_power_mw = -i_conv*supply*1e3
let div16_power_mw = -i_div16*supply*1e3
let div_release_power_mw = -i_release*supply*1e3
let divider_power_mw = div2_cml_power_mw + cml2cmos_power_mw + div16_power_mw + div_release_power_mw

* reset hold and reference divider
let fb_hold_min = -1
let ctl_hold_min = -1
meas tran fb_hold_min min v(fb_hold) from=1n to=$&tstop
meas tran ctl_hold_min min v(ctl_hold) from=1n to=$&tstop
let fb_hold_pct = 100*fb_hold_min/supply
let clk_ctl_hold_pct = 100*ctl_hold_min/supply
let t_first = -1
meas tran t_first when v(fb)=$&half rise=1 from=$&release
if t_first le release
  echo "no fb edge after the reset release"
  quit 1
end
let t_ref_start = -1
let t_ref_stop = -1
meas tran t_ref_start when v(clk_ctl)=$&half rise=1 from=$&release
meas tran t_ref_stop when v(clk_ctl)=$&half rise=last
if (t_ref_start le 0) | (t_ref_stop le t_ref_start)
  echo "no clk_ctl edges"
  quit 1
end

* uniform grid for counts, duty cycles and the pin currents
linearize v(clkp) v(clkn) v(half_p) v(half_n) v(clk_half) v(fb) v(ref_in) v(clk_ctl) i(vsense_p) i(vsense_n)
let half = tran4.half
let t_start = tran4.t_start
let t_stop = tran4.t_stop
let t_ref_start = tran4.t_ref_start
let t_ref_stop = tran4.t_ref_stop
let t_first = tran4.t_first
let release = tran4.release
let n = length(time)
* count windows start and end a quarter period before an edge of their own clock, so that
* no edge sits on a window end, where a sample on the crossing could be counted at both ends
let fb_shift = (t_stop - t_start)/16
let window = (time ge t_start - fb_shift) & (time lt t_stop - fb_shift)
let samples = mean(window)

let above = (v(clkp) - v(clkn)) gt 0
let n_in = mean((above[1,n-1] gt above[0,n-2]) & window[1,n-1])*(n-1)
let above = v(half_p) - v(half_n) gt 0
let n_cml = mean((above[1,n-1] gt above[0,n-2]) & window[1,n-1])*(n-1)
let half_cml_duty_pct = 100*mean(above*window)/samples
let above = v(clk_half) gt half
let n_half = mean((above[1,n-1] gt above[0,n-2]) & window[1,n-1])*(n-1)
let clk_half_duty_pct = 100*mean(above*window)/samples
let clk_half_min = vecmin(v(clk_half)*window + supply*(1 - window))
let clk_half_max = vecmax(v(clk_half)*window)
let clk_half_swing_pct = 100*(clk_half_max - clk_half_min)/supply
let above = v(fb) gt half
let n_fb = mean((above[1,n-1] gt above[0,n-2]) & window[1,n-1])*(n-1)
let fb_duty_pct = 100*mean(above*window)/samples
let fb_cycles = floor(n_fb + 0.5)
let fb_ratio = floor(n_in + 0.5)/fb_cycles
let half_ratio = floor(n_in + 0.5)/floor(n_half + 0.5)
let cml_ratio = floor(n_in + 0.5)/floor(n_cml + 0.5)
let cml_half_diff_v = vecmax((v(half_p) - v(half_n))*window)
let lead = (time ge release) & (time lt t_first)
let above = (v(clkp) - v(clkn)) gt 0
let first_fb_cycles = floor(mean((above[1,n-1] gt above[0,n-2]) & lead[1,n-1])*(n-1) + 0.5)

let ctl_shift = 2.5e-9
let ref_window = (time ge t_ref_start - ctl_shift) & (time lt t_ref_stop - ctl_shift)
let above = v(ref_in) gt half
let n_ref = mean((above[1,n-1] gt above[0,n-2]) & ref_window[1,n-1])*(n-1)
let above = v(clk_ctl) gt half
let n_ctl = mean((above[1,n-1] gt above[0,n-2]) & ref_window[1,n-1])*(n-1)
let ref_ratio = floor(n_ref + 0.5)/floor(n_ctl + 0.5)

* input capacitance from the fundamental of each pin current
let c = cos(2*pi*freq*time)*window
let s = sin(2*pi*freq*time)*window
let vpc = mean(v(clkp)*c)
let vps = mean(v(clkp)*s)
let ipc = mean(i(vsense_p)*c)
let ips = mean(i(vsense_p)*s)
let vnc = mean(v(clkn)*c)
let vns = mean(v(clkn)*s)
let inc = mean(i(vsense_n)*c)
let ins = mean(i(vsense_n)*s)
let cin_clkp_ff = 1e15*(ipc*vps - ips*vpc)/(vpc^2 + vps^2)/(2*pi*freq)
let cin_clkn_ff = 1e15*(inc*vns - ins*vnc)/(vnc^2 + vns^2)/(2*pi*freq)
let tank_amp_v = 2*sqrt(vpc^2 + vps^2)/samples

let fin_ghz = freq/1e9
let div2_cml_power_mw = tran4.div2_cml_power_mw
let cml2cmos_power_mw = tran4.cml2cmos_power_mw
let div16_power_mw = tran4.div16_power_mw
let div_release_power_mw = tran4.div_release_power_mw
let divider_power_mw = tran4.divider_power_mw
let fb_hold_pct = tran4.fb_hold_pct
let clk_ctl_hold_pct = tran4.clk_ctl_hold_pct
print fin_ghz tank_amp_v fb_cycles first_fb_cycles
print fb_ratio cml_ratio half_ratio ref_ratio
print half_cml_duty_pct clk_half_duty_pct fb_duty_pct
print cml_half_diff_v clk_half_swing_pct fb_hold_pct clk_ctl_hold_pct
print div2_cml_power_mw cml2cmos_power_mw div16_power_mw div_release_power_mw divider_power_mw
print cin_clkp_ff cin_clkn_ff
let failed = ($release_failed eq 1) | (fb_ratio ne 32) | (ref_ratio ne 2) | (fb_hold_pct lt 90) | (clk_ctl_hold_pct lt 90)
print failed
if failed
  quit 1
end
.endc
.end
