abide-hold cycle: wake-up and settling with the sequencer
.include conversion.inc
.param vin=0.34

Vs vs 0 {vin}

.tran 0.1u 260u 0 0.5u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
wrdata cycle.dat v(vout) hn v(vs) v(en) v(track) v(hold) v(ready)
.endc
.end
