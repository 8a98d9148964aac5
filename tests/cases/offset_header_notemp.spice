* a run header with its .temp line lost
.option seed=7 reltol=1e-4 method=gear
.param vdd=1.0
.param vcm=0.7
