* tt sample 2
.option seed=2 reltol=1e-4
.temp 27
