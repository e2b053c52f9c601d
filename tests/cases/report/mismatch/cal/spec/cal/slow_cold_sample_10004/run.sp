* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss_mismatch
.option seed=10004 method=gear
.temp -40
.param vdd=1.08
.include cells.spice
.param flo=1e9
