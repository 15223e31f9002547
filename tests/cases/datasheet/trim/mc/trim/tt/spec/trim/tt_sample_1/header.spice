* tt sample 1
.option seed=1 reltol=1e-4
.temp 27
