divider outputs in reset with the clock at mid-rail, tt corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include benches/div_reset.inc
.end
