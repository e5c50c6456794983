lowest input frequency divided by 32, ff_cold corner
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.26 fin=5.5e9
.csparam search_up=0 f_start=5.5e9 f_limit=0 f_step=1e9 iterations=6
.include benches/div_sweep.inc
.end
