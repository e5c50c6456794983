converters on the transistor oscillator, typical corner, band 8, vctrl 0.55 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include build/netlist/vco_core.spice
.include build/netlist/cap_bank.spice
.include build/netlist/bias.spice
.include build/netlist/cml2cmos.spice
.include build/netlist/clk_buf.spice
.include build/netlist/div2_tspc.spice
.include spice/coil.spice
.include spice/vco.spice
.option method=trap
.param supply=1.2
.csparam supply={supply}

vdd vdd 0 {supply}
vbias_en bias_en 0 {supply}

* the core is enabled at 20 ps through 50 ohm, which also starts the oscillation
ven_source en_source 0 pwl(0 0 20p 0 70p {supply})
ren en_source en 50

* band 8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {supply}

vcontrol control 0 0.55
rcontrol control vctrl 1k

xbias bias_en ib_cp ib_ota vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias
xcp_mirror ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xota_mirror ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u

xvco outp outn vctrl en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 vco

* converters as on the top level, inputs swapped on the divider side
vdd_conv vdd_conv 0 {supply}
xconv_out outp outn clk_fast vdd_conv 0 cml2cmos
xconv_div outn outp clk_div vdd_conv 0 cml2cmos
xbuf clk_fast clk_out vdd_conv 0 clk_buf
xpad clk_out 0 cap_cmim w=11.55u l=11.55u
vdd_div vdd_div 0 {supply}
xdiv2 clk_div vdd_div clk_half vdd_div 0 div2_tspc

.control
set num_threads=1
let settle = 5e-9
let tstop = 12e-9
tran 2.5p $&tstop 0 2.5p

* oscillator frequency from the differential zero crossings
let vd = v(outp) - v(outn)
let failures = 0
let t_first = -1
let t_last = -1
meas tran t_first when vd=0 rise=1 from=$&settle
meas tran t_last when vd=0 rise=41 from=$&settle
if t_first < 0 | t_last < 0
  let failures = failures + 1
end
let freq_ghz = 40/(t_last - t_first)/1e9

* the same 40 cycles on every output
let t_div_first = -1
let t_div_last = -1
let t_out_first = -1
let t_out_last = -1
let level = supply/2
meas tran t_div_first when v(clk_div)=$&level rise=1 from=$&t_first
meas tran t_div_last when v(clk_div)=$&level rise=41 from=$&t_first
meas tran t_out_first when v(clk_out)=$&level rise=1 from=$&t_first
meas tran t_out_last when v(clk_out)=$&level rise=41 from=$&t_first
if t_div_first < 0 | t_div_last < 0 | t_out_first < 0 | t_out_last < 0
  let failures = failures + 1
end
let div_ratio = (t_div_last - t_div_first)/(t_last - t_first)
let out_ratio = (t_out_last - t_out_first)/(t_last - t_first)

* duty cycle and levels over the window
linearize v(outp) v(outn) v(clk_div) v(clk_out)
let window = (time ge tran1.t_first) and (time lt tran1.t_last)
let samples = mean(window)
let half = supply/2
let duty_div_pct = 100*mean((v(clk_div) gt half)*window)/samples
let duty_out_pct = 100*mean((v(clk_out) gt half)*window)/samples
let div_min_v = vecmin(v(clk_div)*window + supply*(1 - window))
let div_max_v = vecmax(v(clk_div)*window)
let out_min_v = vecmin(v(clk_out)*window + supply*(1 - window))
let out_max_v = vecmax(v(clk_out)*window)
* settled amplitude over the last 2 ns
let late = (time ge tran1.t_last - 2e-9) and (time lt tran1.t_last)
let tank_amp_v = (vecmax(v(outp)*late) - vecmin(v(outp)*late + supply*(1 - late)))/2

let freq_ghz = tran1.freq_ghz
let div_ratio = tran1.div_ratio
let out_ratio = tran1.out_ratio
let meas_failures = tran1.failures
print freq_ghz tank_amp_v div_ratio out_ratio
print duty_div_pct duty_out_pct div_min_v div_max_v out_min_v out_max_v
print meas_failures
.endc
.end
