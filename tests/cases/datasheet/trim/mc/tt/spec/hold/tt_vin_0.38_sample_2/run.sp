abide-hold hold
.option seed=2 reltol=1e-4
.end
