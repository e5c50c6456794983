divider outputs in reset with the clock at mid-rail, ff_cold corner
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.26
.include benches/div_reset.inc
.end
