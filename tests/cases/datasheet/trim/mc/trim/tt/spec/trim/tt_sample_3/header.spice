* tt sample 3
.option seed=3 reltol=1e-4
.temp 27
