feedback divider chain div2_cml, cml2cmos and div16 from a tank-like drive, with div2_ref
.param fin=6.4e9 amp=0.3
.option method=trap
.param centre={vdd-0.04} ctank=0.5p ltank={1/((6.2831853*fin)**2*ctank)}
.param release=3n tstop={release + 8*32/fin}
.csparam supply={vdd}
.csparam freq={fin}
.csparam tstop={tstop}
.csparam release={release}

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
vdd_load vdd_load 0 {vdd}
iib_div vdd_cml ib_div 20u
iib_conv vdd_conv ib_conv 20u

* div_rst_n released after the coupling networks have settled
vreset reset_source 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
rreset reset_source div_rst_n 50

xdiv2 clkp clkn half_p half_n ib_div vdd_cml 0 div2_cml
xconv half_p half_n clk_half ib_conv vdd_conv 0 cml2cmos
xdiv16 clk_half div_rst_n fb vdd_div16 0 div16

* fb load: one pfd nand input and the logic's counter
xpfd_n1 pfd_nand fb pfd_stack 0 sg13_lv_nmos w=2u l=0.13u
xpfd_n2 pfd_stack vdd_load 0 0 sg13_lv_nmos w=2u l=0.13u
xpfd_p1 pfd_nand fb vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xpfd_p2 pfd_nand vdd_load vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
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
vref ref_source 0 pulse(0 {vdd} 0.3n 50p 50p 2.45n 5n)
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
tran $&tstep $&tstop 0 $&tmax
let half = supply/2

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
meas tran i_cml avg i(vdd_cml) from=$&t_start to=$&t_stop
meas tran i_conv avg i(vdd_conv) from=$&t_start to=$&t_stop
meas tran i_div16 avg i(vdd_div16) from=$&t_start to=$&t_stop
if (i_cml ge 0) | (i_conv ge 0) | (i_div16 ge 0)
  echo "supply current not measured"
  quit 1
end
let div2_cml_power_mw = -i_cml*supply*1e3
let cml2cmos_power_mw = -i_conv*supply*1e3
let div16_power_mw = -i_div16*supply*1e3
let divider_power_mw = div2_cml_power_mw + cml2cmos_power_mw + div16_power_mw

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
let half = tran1.half
let t_start = tran1.t_start
let t_stop = tran1.t_stop
let t_ref_start = tran1.t_ref_start
let t_ref_stop = tran1.t_ref_stop
let t_first = tran1.t_first
let release = tran1.release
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
let div2_cml_power_mw = tran1.div2_cml_power_mw
let cml2cmos_power_mw = tran1.cml2cmos_power_mw
let div16_power_mw = tran1.div16_power_mw
let divider_power_mw = tran1.divider_power_mw
let fb_hold_pct = tran1.fb_hold_pct
let clk_ctl_hold_pct = tran1.clk_ctl_hold_pct
print fin_ghz tank_amp_v fb_cycles first_fb_cycles
print fb_ratio cml_ratio half_ratio ref_ratio
print half_cml_duty_pct clk_half_duty_pct fb_duty_pct
print cml_half_diff_v clk_half_swing_pct fb_hold_pct clk_ctl_hold_pct
print div2_cml_power_mw cml2cmos_power_mw div16_power_mw divider_power_mw
print cin_clkp_ff cin_clkn_ff
let failed = (fb_ratio ne 32) | (ref_ratio ne 2) | (fb_hold_pct lt 90) | (clk_ctl_hold_pct lt 90)
print failed
if failed
  quit 1
end
.endc
.end
