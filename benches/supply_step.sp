abide-hold supply_step: output after a 25 mV step of the rail in hold
.include ../cells/abide_hold.spice
.include fixture.inc
.include sequencer.inc
.param vlow=0.30 vmid=0.34 vhigh=0.38

* Rail steps
* The rail steps by 25 mV at 250 us and back at 650 us, 1 us edges, both after ready. The first
* step goes up where that stays within 0.475 to 0.525 V (tt, slow) and down otherwise (fast), so
* every run has one step of each sign inside the range. The PMU's reference legs sit on this rail.
.param step={vdd + 0.025 > 0.5251 ? -0.025 : 0.025}
Vdd vdd 0 PWL(0 {vdd} 250u {vdd} 251u {vdd + step} 650u {vdd + step} 651u {vdd})

* clock, reset and start
* rst_n falls at 0.1 us before its release at 1 us. Held low from time zero, it gives Icarus no
* falling edge, so the reset synchroniser would start unknown and let en pulse for a cycle.
Vclk clk 0 PULSE(0 {vdd_dig} 5u 5n 5n 4.995u 10u)
Vrst rst_n 0 PWL(0 {vdd_dig} 0.1u {vdd_dig} 0.105u 0 1u 0 1.005u {vdd_dig})
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig})
Xseq clk rst_n start en track hold ready sequencer

* one IP for each input, each with its own bias leg, source and load
Xpmulow vdd en ibiaslow pmu_leg
Vslow vslow 0 {vlow}
Rslow vslow vinlow 1meg
* trim[5:0] low: the untrimmed IP
Xlow vdd 0 ibiaslow vinlow en track hold 0 0 0 0 0 0 voutlow abide_hold
CLlow voutlow 0 10p

Xpmumid vdd en ibiasmid pmu_leg
Vsmid vsmid 0 {vmid}
Rsmid vsmid vinmid 1meg
Xmid vdd 0 ibiasmid vinmid en track hold 0 0 0 0 0 0 voutmid abide_hold
CLmid voutmid 0 10p

Xpmuhigh vdd en ibiashigh pmu_leg
Vshigh vshigh 0 {vhigh}
Rshigh vshigh vinhigh 1meg
Xhigh vdd 0 ibiashigh vinhigh en track hold 0 0 0 0 0 0 vouthigh abide_hold
CLhigh vouthigh 0 10p

* hold nodes start discharged, as in the conversion benches
.ic v(xlow.hn)=0 v(xmid.hn)=0 v(xhigh.hn)=0

.tran 0.5u 1000u 0 1u
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(track) v(hold) v(ready) v(voutlow) v(voutmid) v(vouthigh)
+ v(xlow.hn) v(xmid.hn) v(xhigh.hn)
run
let hnlow = v(xlow.hn)
let hnmid = v(xmid.hn)
let hnhigh = v(xhigh.hn)
wrdata supply_step.dat v(vdd) v(en) v(track) v(hold) v(ready)
+ v(voutlow) v(voutmid) v(vouthigh) hnlow hnmid hnhigh
.endc
.end
