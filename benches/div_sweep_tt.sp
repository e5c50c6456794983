highest input frequency divided by 32, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 fin=6.4e9
.csparam search_up=1 f_start=6e9 f_limit=12e9 f_step=0 iterations=7
.include benches/div_sweep.inc
.end
