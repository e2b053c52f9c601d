* run at ff, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.option seed=1 method=gear
.temp 105
.param vdd=1.08
.include cells.spice
