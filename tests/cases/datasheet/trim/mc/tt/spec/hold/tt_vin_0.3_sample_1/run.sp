abide-hold hold
.option seed=1 reltol=1e-4
.end
