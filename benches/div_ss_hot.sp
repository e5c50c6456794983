divider chain from a 6.4 GHz clock and reference divider, ss_hot corner
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14 fin=6.4e9
.include benches/div_bench.inc
.end
