converter and clock driver testbench, typical corner, 6.4 GHz, 0.43 V amplitude
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 amp=0.43 freq=6.4e9
.include benches/clk_bench.inc
.end
