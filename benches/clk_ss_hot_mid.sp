converter and clock driver testbench, slow corner at 125 C, 6.4 GHz, 0.27 V amplitude
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param supply=1.14 amp=0.27 freq=6.4e9
.include benches/clk_bench.inc
.end
