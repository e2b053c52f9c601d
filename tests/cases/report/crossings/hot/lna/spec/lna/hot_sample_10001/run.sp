* run at ff, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_wcs_mismatch
.option seed=10001 method=gear
.temp 105
.param vdd=1.08
.include cells.spice
