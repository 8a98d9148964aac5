* a run header as signoff writes it (models left out)
.option seed=7 reltol=1e-4 method=gear
.temp 125
.param vdd=1.0
.param vcm=0.7
