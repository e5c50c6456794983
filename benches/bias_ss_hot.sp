bias testbench, slow corner at 125 C and 1.14 V
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14
.include benches/bias_bench.inc
.end
