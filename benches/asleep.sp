abide-hold asleep: the held sample over 1 ms with en low
.include ../cells/abide_hold.spice
.include fixture.inc
.include sequencer.inc
.param vlow=0.30 vhigh=0.38

Vdd vdd 0 {vdd}

* clock, reset and start
* rst_n falls at 0.1 us before its release at 1 us. Held low from time zero, it gives Icarus no
* falling edge, so the reset synchroniser would start unknown and let en pulse for a cycle.
* start falls at 250 us, after ready, and en falls at a clock edge after that.
Vclk clk 0 PULSE(0 {vdd_dig} 5u 5n 5n 4.995u 10u)
Vrst rst_n 0 PWL(0 {vdd_dig} 0.1u {vdd_dig} 0.105u 0 1u 0 1.005u {vdd_dig})
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig} 250u {vdd_dig} 250.005u 0)
Xseq clk rst_n start en track hold ready sequencer

* one IP for each input, each with its own bias leg, source and load
Xpmulow vdd en ibiaslow pmu_leg
Vslow vslow 0 {vlow}
Rslow vslow vinlow 1meg
* trim[5:0] low: the untrimmed IP
Xlow vdd 0 ibiaslow vinlow en track hold 0 0 0 0 0 0 voutlow abide_hold
CLlow voutlow 0 10p

Xpmuhigh vdd en ibiashigh pmu_leg
Vshigh vshigh 0 {vhigh}
Rshigh vshigh vinhigh 1meg
Xhigh vdd 0 ibiashigh vinhigh en track hold 0 0 0 0 0 0 vouthigh abide_hold
CLhigh vouthigh 0 10p

* hold nodes start discharged, as in the conversion benches
.ic v(xlow.hn)=0 v(xhigh.hn)=0

.tran 0.5u 1350u 0 2u
.control
set wr_singlescale
set wr_vecnames
save v(en) v(track) v(hold) v(ready) v(voutlow) v(vouthigh) v(xlow.hn) v(xhigh.hn)
run
let hnlow = v(xlow.hn)
let hnhigh = v(xhigh.hn)
wrdata asleep.dat v(en) v(track) v(hold) v(ready) v(voutlow) v(vouthigh) hnlow hnhigh
.endc
.end
