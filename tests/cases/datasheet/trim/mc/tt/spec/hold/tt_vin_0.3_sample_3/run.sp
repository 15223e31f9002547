abide-hold hold
.option seed=3 reltol=1e-4
.end
