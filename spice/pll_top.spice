* forwarded-clock pll, transistor top level
* controls from pll_ctrl are static while locked and come in as levels

.subckt pll_top ref_in clk_out clk_ctl fb vctrl b0 b1 b2 b3 vco_en cp_en preset pfd_clr div_rst_n rst_n vdd vss

* bias
xbias vco_en ib_cp ib_ota vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd vss bias

* phase detector and pump
xpfd ref_in fb pfd_clr up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpdum cpout vdd vss cp
xota cpout cpdum ib_ota vdd vss cp_ota
xlpf cpout vctrl vss lpf

* oscillator
xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss vco

* converters, inputs swapped so the tank sees equal loads
xconv_out outp outn clk_fast vdd vss cml2cmos
xconv_div outn outp clk_div vdd vss cml2cmos
xbuf clk_fast clk_out vdd vss clk_buf

* feedback divider, 32
xdiv2 clk_div div_rst_n clk_half vdd vss div2_tspc
xdiv16 clk_half div_rst_n fb vdd vss div16

* logic clock from the reference
xdivref ref_in rst_n clk_ctl vdd vss div2_ref
.ends pll_top
