divider chain from a 6.4 GHz clock and reference divider, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 fin=6.4e9
.include benches/div_bench.inc
.end
