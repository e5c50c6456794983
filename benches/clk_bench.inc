* converter and clock driver testbench body, included by the clk_*.sp decks
* each deck sets supply, amp, freq and the corner

.include build/netlist/cml2cmos.spice
.include build/netlist/clk_buf.spice
.include build/netlist/div2_tspc.spice
.option method=trap
.csparam supply={supply}
.csparam freq={freq}

* tank drive, 50 ohm into a parallel lc on each node, centre tap at vdd - 40 mv
.param centre={supply-0.04} ctank=0.5p ltank={1/((6.2831853*freq)**2*ctank)}
vp tank_p_src 0 sin({centre} {amp} {freq})
vn tank_n_src 0 sin({centre} {-amp} {freq})
rp tank_p_src tank_p 50
rn tank_n_src tank_n 50
vcentre tank_ct 0 {centre}
lp tank_p tank_ct {ltank}
ln tank_n tank_ct {ltank}
cp tank_p tank_ct {ctank}
cn tank_n tank_ct {ctank}

* divider-side converter, its input currents sensed
vsense_p tank_p div_inp 0
vsense_n tank_n div_inn 0
vdd_div vdd_div 0 {supply}
xdiv div_inp div_inn div_clk vdd_div 0 cml2cmos

* divider-side load, the divide-by-2 itself out of reset
vdd_load vdd_load 0 {supply}
xload div_clk vdd_load div_half vdd_load 0 div2_tspc

* output-side converter with inputs swapped, driver and 200 ff pad load
vdd_drv vdd_drv 0 {supply}
vdd_buf vdd_buf 0 {supply}
xdrv tank_n tank_p drv_clk vdd_drv 0 cml2cmos
xbuf drv_clk clk_out vdd_buf 0 clk_buf
xpad clk_out 0 cap_cmim w=11.55u l=11.55u

.control
set num_threads=1
let period = 1/freq
let tmax = period/64
let tstep = period/256
let settle = 5e-9
let tstop = settle + 40*period
tran $&tstep $&tstop 0 $&tmax

* 20 to 80 % edges after the window opens
let failures = 0
let start = settle
let vlo = 0.2*supply
let vhi = 0.8*supply
let t_lo_div = -1
let t_hi_div = -1
let t_hf_div = -1
let t_lf_div = -1
let t_lo_out = -1
let t_hi_out = -1
let t_hf_out = -1
let t_lf_out = -1
meas tran t_lo_div when v(div_clk)=$&vlo rise=1 from=$&start
meas tran t_hi_div when v(div_clk)=$&vhi rise=1 from=$&t_lo_div
meas tran t_hf_div when v(div_clk)=$&vhi fall=1 from=$&start
meas tran t_lf_div when v(div_clk)=$&vlo fall=1 from=$&t_hf_div
meas tran t_lo_out when v(clk_out)=$&vlo rise=1 from=$&start
meas tran t_hi_out when v(clk_out)=$&vhi rise=1 from=$&t_lo_out
meas tran t_hf_out when v(clk_out)=$&vhi fall=1 from=$&start
meas tran t_lf_out when v(clk_out)=$&vlo fall=1 from=$&t_hf_out
let rise_div_ps = 1e12*(t_hi_div - t_lo_div)
let fall_div_ps = 1e12*(t_lf_div - t_hf_div)
let rise_out_ps = 1e12*(t_hi_out - t_lo_out)
let fall_out_ps = 1e12*(t_lf_out - t_hf_out)
if t_lo_div < 0 | t_hi_div < 0 | t_hf_div < 0 | t_lf_div < 0
  let failures = failures + 1
end
if t_lo_out < 0 | t_hi_out < 0 | t_hf_out < 0 | t_lf_out < 0
  let failures = failures + 1
end

* 40 input cycles from 5 ns on a uniform grid of 256 points a cycle
linearize v(div_clk) v(clk_out) v(div_inp) v(div_inn) i(vsense_p) i(vsense_n) i(vdd_div) i(vdd_drv) i(vdd_buf)
let start = tran1.start
let window = (time ge start) and (time lt tstop - tstep/2)
let samples = mean(window)
let half = supply/2

* duty cycle and edge count
let high_div = v(div_clk) gt half
let high_out = v(clk_out) gt half
let n = length(time)
let cycles_div = mean((high_div[1,n-1] gt high_div[0,n-2]) * window[1,n-1]) * (n-1)
let cycles_out = mean((high_out[1,n-1] gt high_out[0,n-2]) * window[1,n-1]) * (n-1)
let duty_div_pct = 100 * mean(high_div * window) / samples
let duty_out_pct = 100 * mean(high_out * window) / samples

* output levels inside the window
let div_min_v = vecmin(v(div_clk) * window + supply * (1 - window))
let div_max_v = vecmax(v(div_clk) * window)
let out_min_v = vecmin(v(clk_out) * window + supply * (1 - window))
let out_max_v = vecmax(v(clk_out) * window)

* supply power, the load inverter's own supply excluded
let power_div_mw = -1e3 * supply * mean(i(vdd_div) * window) / samples
let power_drv_mw = -1e3 * supply * mean(i(vdd_drv) * window) / samples
let power_buf_mw = -1e3 * supply * mean(i(vdd_buf) * window) / samples

* input capacitance from the fundamental of the pin current
let c = cos(2*pi*freq*time) * window
let s = sin(2*pi*freq*time) * window
let vpc = mean(v(div_inp) * c)
let vps = mean(v(div_inp) * s)
let ipc = mean(i(vsense_p) * c)
let ips = mean(i(vsense_p) * s)
let vnc = mean(v(div_inn) * c)
let vns = mean(v(div_inn) * s)
let inc = mean(i(vsense_n) * c)
let ins = mean(i(vsense_n) * s)
let cin_inp_ff = 1e15 * (ipc*vps - ips*vpc) / (vpc^2 + vps^2) / (2*pi*freq)
let cin_inn_ff = 1e15 * (inc*vns - ins*vnc) / (vnc^2 + vns^2) / (2*pi*freq)
let amp_inp = 2 * sqrt(vpc^2 + vps^2) / samples

let freq_ghz = freq/1e9
print freq_ghz amp_inp
print cycles_div cycles_out
print duty_div_pct duty_out_pct
print div_min_v div_max_v out_min_v out_max_v
print power_div_mw power_drv_mw power_buf_mw
print cin_inp_ff cin_inn_ff
let rise_div_ps = tran1.rise_div_ps
let fall_div_ps = tran1.fall_div_ps
let rise_out_ps = tran1.rise_out_ps
let fall_out_ps = tran1.fall_out_ps
let meas_failures = tran1.failures
print rise_div_ps fall_div_ps rise_out_ps fall_out_ps
print meas_failures
.endc
