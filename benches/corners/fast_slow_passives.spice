* fast transistors, slow passives: ff MOS, bcs HBT, wcs res and cap, 2.625 V, 85 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 85
.param vdd=2.625
