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
