* tt_1v20_27c sample 1
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1 reltol=1e-4 abstol=1e-13 method=gear
.temp 27
.param vdd=1.2
