bias testbench, fast corner at -40 C and 1.26 V
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.26
.include benches/bias_bench.inc
.end
