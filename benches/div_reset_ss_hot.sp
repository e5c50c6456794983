divider outputs in reset with the clock at mid-rail, ss_hot corner
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14
.include benches/div_reset.inc
.end
