divider chain from a 6.4 GHz clock and reference divider, ff_cold corner
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.26 fin=6.4e9
.include benches/div_bench.inc
.end
