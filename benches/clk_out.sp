output path, out_cml and clk_buf from a tank-like drive into 200 fF
.param fin=6.4e9 amp=0.3
.option method=trap
.csparam fin={fin}
.csparam supply={vdd}

* tank drive, 50 ohm into a parallel lc on each node, centre tap at vdd - 40 mv
* the amplitude ramps up over 2 ns as the oscillator's does after its kick
.param centre={vdd-0.04} ctank=0.5p ltank={1/((6.2831853*fin)**2*ctank)}
bp tank_p_src 0 v = {centre} + {amp}*min(time/2n, 1)*sin(6.2831853*{fin}*time)
bn tank_n_src 0 v = {centre} - {amp}*min(time/2n, 1)*sin(6.2831853*{fin}*time)
rp tank_p_src tank_p 50
rn tank_n_src tank_n 50
vcentre tank_ct 0 {centre}
lp tank_p tank_ct {ltank}
ln tank_n tank_ct {ltank}
cp tank_p tank_ct {ctank}
cn tank_n tank_ct {ctank}

* bias cell stand-in
vdd_bias vdd_bias 0 {vdd}
ibias vdd_bias ib 20u

* output path, input currents sensed, 200 ff pad load
vsense_p tank_p in_p 0
vsense_n tank_n in_n 0
vdd_cml vdd_cml 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
xoutcml in_p in_n out_fast ib vdd_cml 0 out_cml
xbuf out_fast clk_out vdd_buf 0 clk_buf
xpad clk_out 0 cap_cmim w=11.55u l=11.55u

.control
set num_threads=1
let period = 1/fin
let points = 200
let grid = period/points
let tmax = period/50
let tstop = 80e-9
let start = tstop - 40*period
let half = supply/2
let worst_high = 10*supply
let worst_low = -10*supply
let settle_ns = 0
let failures = 0
tran $&grid $&tstop 0 $&tmax
linearize v(clk_out) v(in_p) v(in_n) i(vsense_p) i(vsense_n) i(vdd_cml) i(vdd_buf)
let n = length(time)
let first = n - 40*points
let window = time ge time[first] - grid/2
let samples = mean(window)
let high = v(clk_out) gt half

* lowest high level and highest low level, cycle by cycle
let k = 0
while k < 40
  let a = first + k*points
  let b = a + points - 1
  let cycle = v(clk_out)[$&a,$&b]
  if vecmax(cycle) < worst_high
    let worst_high = vecmax(cycle)
  end
  if vecmin(cycle) > worst_low
    let worst_low = vecmin(cycle)
  end
  let k = k + 1
end
let out_swing_pct = 100*(worst_high - worst_low)/supply

* time above vdd/2, crossings interpolated inside their grid step
let before = v(clk_out)[0,n-2]
let after = v(clk_out)[1,n-1]
let upper = (before + after + abs(after - before))/2
let crossing = high[0,n-2] ne high[1,n-1]
let above = high[0,n-2]*high[1,n-1] + crossing*(upper - half)/(abs(after - before) + 1e-12)
let out_duty_pct = 100*mean(above*window[1,n-1])/mean(window[1,n-1])
let output_power_mw = -1e3*supply*mean((i(vdd_cml) + i(vdd_buf))*window)/samples
let cml_power_mw = -1e3*supply*mean(i(vdd_cml)*window)/samples
let buf_power_mw = -1e3*supply*mean(i(vdd_buf)*window)/samples

* one rising edge a cycle in the window
let rises = high[1,n-1] gt high[0,n-2]
let edges = floor((n - 1)*mean(rises*window[1,n-1]) + 0.5)
if abs(edges - 40) > 0.5
  let failures = failures + 1
end

* a wrong edge count fails both rows
if failures > 0
  let out_swing_pct = 0
  let out_duty_pct = 0
end

* loop settling: duty over blocks of 16 cycles, end of the last block outside 45 to 55 %
let block = 16*points
let k = 0
while (k + 1)*block le n
  let a = k*block
  let b = a + block - 1
  let duty = 100*mean(high[$&a,$&b])
  if duty < 45 | duty > 55
    let settle_ns = 1e9*time[b]
  end
  let k = k + 1
end

* gate load on each tank node from the fundamental of its current
let c = cos(2*pi*fin*time)*window
let s = sin(2*pi*fin*time)*window
let vpc = mean(v(in_p)*c)
let vps = mean(v(in_p)*s)
let ipc = mean(i(vsense_p)*c)
let ips = mean(i(vsense_p)*s)
let vnc = mean(v(in_n)*c)
let vns = mean(v(in_n)*s)
let inc = mean(i(vsense_n)*c)
let ins = mean(i(vsense_n)*s)
let cin_p_ff = 1e15*(ipc*vps - ips*vpc)/(vpc^2 + vps^2)/(2*pi*fin)
let cin_n_ff = 1e15*(inc*vns - ins*vnc)/(vnc^2 + vns^2)/(2*pi*fin)
let tank_amp_v = 2*sqrt(vpc^2 + vps^2)/samples

print out_swing_pct
print out_duty_pct
print output_power_mw
print cml_power_mw
print buf_power_mw
print edges
print settle_ns
print cin_p_ff
print cin_n_ff
print tank_amp_v
print failures
.endc
.end
