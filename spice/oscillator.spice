* oscillator with the blocks that load its tank, for the benches' oscillator runs
* pll_top less the phase detector, pump, div16 and reference divider. Instance and
* net names are those of pll_top, so a net below either top level has one name.
* div16 is left out because the tank does not see it (1 kHz at 6.2 GHz at tt); a
* run that reads fb adds it outside, with the PFD's input as its load.

.subckt oscillator clk_out clk_half vctrl b0 b1 b2 b3 vco_en vdd vss

* bias, with the tank amplitude sensed at outp and outn
xbias vco_en outp outn ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd vss bias

* filter on vctrl, its pump side open as with the pump off
xlpf cpout vctrl vss lpf

xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss vco

* output path
xoutcml outp outn out_fast ib_out vdd vss out_cml
xbuf out_fast clk_out vdd vss clk_buf

* first divider and its converter
xdiv2 outp outn half_p half_n ib_div vdd vss div2_cml
xconv half_p half_n clk_half ib_conv vdd vss cml2cmos
.ends oscillator

* the oscillator in standby with the pump presetting the filter to vmid, for the start on a wake.
* The PFD is cleared in standby, so the pump's switch inputs are tied to its cleared levels. div16
* and the release stay in, held as in standby, because they load clk_half.

.subckt oscillator_wake clk_out clk_half vctrl b0 b1 b2 b3 vco_en cp_en preset vdd vss

xbias vco_en outp outn ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd vss bias

* pump and filter
xcp vss vdd vss vdd cp_en preset vmid ib_cp cpdum cpout vdd vss cp
xota cpout cpdum ib_ota vdd vss cp_ota
xlpf cpout vctrl vss lpf

xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss vco

* output path
xoutcml outp outn out_fast ib_out vdd vss out_cml
xbuf out_fast clk_out vdd vss clk_buf

* feedback divider in reset, the reference low and div_rst_n and pfd_clr as in standby
xdiv2 outp outn half_p half_n ib_div vdd vss div2_cml
xconv half_p half_n clk_half ib_conv vdd vss cml2cmos
xdiv16 clk_div div_clr_n fb vdd vss div16
xrel vss clk_half vss vdd fb div_clr_n pfd_clear clk_div vdd vss div_release
.ends oscillator_wake
