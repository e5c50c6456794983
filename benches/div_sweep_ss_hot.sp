highest input frequency divided by 32, ss_hot corner
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14 fin=6.4e9
.csparam search_up=1 f_start=5.5e9 f_limit=12e9 f_step=0 iterations=7
.include benches/div_sweep.inc
.end
