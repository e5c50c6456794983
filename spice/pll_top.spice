* forwarded-clock pll, transistor top level
* controls from pll_ctrl are static while locked and come in as levels

.subckt pll_top ref_in clk_out clk_ctl fb vctrl b0 b1 b2 b3 vco_en cp_en preset pfd_clr div_rst_n rst_n vdd vss

* bias, with the tank amplitude sensed at outp and outn
xbias vco_en outp outn ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd vss bias

* reference through a copy of div16's output stage, so both PFD inputs have edges of one shape
xrefbuf ref_in ref vdd vss ref_buf

* phase detector and pump
xpfd ref fb pfd_clear up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpdum cpout vdd vss cp
xota cpout cpdum ib_ota vdd vss cp_ota
xlpf cpout vctrl vss lpf

* oscillator
xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss vco

* output path, current mode up to the last stage
xoutcml outp outn out_fast ib_out vdd vss out_cml
xbuf out_fast clk_out vdd vss clk_buf

* feedback divider, 2 in current mode from the tank, then 16
xdiv2 outp outn half_p half_n ib_div vdd vss div2_cml
xconv half_p half_n clk_half ib_conv vdd vss cml2cmos
xdiv16 clk_div div_clr_n fb vdd vss div16

* divider release on a reference edge, retimed on clk_half, then fb aligned on ref before the PFD is freed
xrel ref clk_half div_rst_n pfd_clr fb div_clr_n pfd_clear clk_div vdd vss div_release

* logic clock from the reference
xdivref ref_in rst_n clk_ctl vdd vss div2_ref
.ends pll_top
