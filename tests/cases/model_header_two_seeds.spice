* tt_1v20_27c sample 1
.option seed=1 reltol=1e-4
.option seed=2
.temp 27
