* chain and reference divider at one frequency, included by div_tt.sp, div_ss_hot.sp and div_ff_cold.sp

.include benches/div_chain.inc

.control
set num_threads=1
tran 3.125p 40.5n
let failed = 0
let vh = mean(v(vdd_tspc))/2
let vdd_value = 2*vh
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]

* window between the second and the last fb edge
let t_start = -1
let t_stop = -1
meas tran t_start when v(fb)=$&vh rise=2
meas tran t_stop when v(fb)=$&vh rise=last
if (t_start le 0) | (t_stop le t_start)
  let failed = failed + 1
  echo "no fb edges to measure"
  quit 1
end
let window = (time ge t_start) & (time lt t_stop)
let span = t_stop - t_start

* edge counts
let above = v(clk) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & window[1,n-1]
let n_clk = floor(mean(rising)*length(rising) + 0.5)
let above = v(clk_half) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & window[1,n-1]
let n_half = floor(mean(rising)*length(rising) + 0.5)
let above = v(fb) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & window[1,n-1]
let n_fb = floor(mean(rising)*length(rising) + 0.5)

let f_clk_ghz = n_clk/span/1e9
let f_half_ghz = n_half/span/1e9
let f_fb_mhz = n_fb/span/1e6
let fb_cycles = n_fb
let divide_ratio = n_clk/n_fb
let half_ratio = n_clk/n_half
let exact_32 = n_clk eq 32*n_fb
let fb_high = above[0,n-2] & window[0,n-2]
let fb_duty_pct = 100*mean(fb_high*dt)/mean(window[0,n-2]*dt)

* supply power over whole fb cycles
let i_tspc = 1
let i_div16 = 1
meas tran i_tspc avg i(vdd_tspc) from=$&t_start to=$&t_stop
meas tran i_div16 avg i(vdd_div16) from=$&t_start to=$&t_stop
if (i_tspc ge 0) | (i_div16 ge 0)
  let failed = failed + 1
end
let p_div2_tspc_mw = -i_tspc*vdd_value*1e3
let p_div16_mw = -i_div16*vdd_value*1e3

* input cycles from reset release to the first fb edge
let t_release = -1
let t_first = -1
meas tran t_release when v(rst_n)=$&vh rise=1
meas tran t_first when v(fb)=$&vh rise=1
if (t_release le 0) | (t_first le t_release)
  let failed = failed + 1
end
let lead = (time ge t_release) & (time lt t_first)
let above = v(clk) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & lead[1,n-1]
let first_fb_cycles = floor(mean(rising)*length(rising) + 0.5)

* reference divider
let t_ref_start = -1
let t_ref_stop = -1
meas tran t_ref_start when v(clk_ctl)=$&vh rise=1
meas tran t_ref_stop when v(clk_ctl)=$&vh rise=last
if (t_ref_start le 0) | (t_ref_stop le t_ref_start)
  let failed = failed + 1
end
let ref_window = (time ge t_ref_start) & (time lt t_ref_stop)
let above = v(ref_in) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & ref_window[1,n-1]
let n_ref = floor(mean(rising)*length(rising) + 0.5)
let above = v(clk_ctl) gt vh
let rising = (above[1,n-1] gt above[0,n-2]) & ref_window[1,n-1]
let n_ctl = floor(mean(rising)*length(rising) + 0.5)
let f_clk_ctl_mhz = n_ctl/(t_ref_stop - t_ref_start)/1e6
let ref_ratio = n_ref/n_ctl
let ctl_high = above[0,n-2] & ref_window[0,n-2]
let clk_ctl_duty_pct = 100*mean(ctl_high*dt)/mean(ref_window[0,n-2]*dt)
let i_ref = 1
meas tran i_ref avg i(vdd_ref) from=$&t_ref_start to=$&t_ref_stop
if i_ref ge 0
  let failed = failed + 1
end
let p_div2_ref_mw = -i_ref*vdd_value*1e3

print f_clk_ghz f_half_ghz f_fb_mhz fb_cycles divide_ratio half_ratio exact_32 fb_duty_pct
print p_div2_tspc_mw p_div16_mw first_fb_cycles
print f_clk_ctl_mhz ref_ratio clk_ctl_duty_pct p_div2_ref_mw
print failed
if failed gt 0
  quit 1
end
.endc
