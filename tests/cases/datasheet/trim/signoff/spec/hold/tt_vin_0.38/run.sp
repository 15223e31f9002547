abide-hold at 0.38 V hold
.option seed=1
.tran 0.1u 340u
.end
