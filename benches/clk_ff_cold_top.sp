converter and clock driver testbench, fast corner at -40 C, 7.3 GHz, 0.45 V amplitude
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param supply=1.26 amp=0.45 freq=7.3e9
.include benches/clk_bench.inc
.end
