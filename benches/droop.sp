abide-hold droop: 1 ms of hold
.include conversion.inc
.param vin=0.30

Vs vs 0 PWL(0 {vin} 140u {vin} 141u {0.8*vin})

.tran 0.2u 1150u 0 1u
.control
set wr_singlescale
set wr_vecnames
run
wrdata droop.dat v(vout) v(en) v(hold) v(ready)
.endc
.end
