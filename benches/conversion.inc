* abide-hold conversion testbench: the IP driven by its sequencer
.include ../cells/abide_hold.spice
.include fixture.inc
.include sequencer.inc

* supplies and bias
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd_dig}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* 100 kHz bench clock, reset, start
* The reset synchroniser releases at the edge of 15 us and the start synchroniser takes the
* edges of 25 and 35 us, so en rises at the edge of 45 us.
Vclk clk 0 PULSE(0 {vdd_dig} 5u 5n 5n 4.995u 10u)
* rst_n falls at 0.1 us, because held low from time zero it would give Icarus no falling edge
* and the synchronisers would start unknown.
Vrst rst_n 0 PWL(0 {vdd_dig} 0.1u {vdd_dig} 0.105u 0 1u 0 1.005u {vdd_dig})
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig})
Xseq clk rst_n start en track hold ready sequencer

* trim[5:0], static levels from the PMU's register: all low (the default) is the untrimmed IP,
* on which every row is judged. The trim bench sets trim5 to trim0 to 0 or 1.
.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
Vtrim5 trim[5] 0 {trim5*vdd_dig}
Vtrim4 trim[4] 0 {trim4*vdd_dig}
Vtrim3 trim[3] 0 {trim3*vdd_dig}
Vtrim2 trim[2] 0 {trim2*vdd_dig}
Vtrim1 trim[1] 0 {trim1*vdd_dig}
Vtrim0 trim[0] 0 {trim0*vdd_dig}

* IP, input resistance and load
Rs vs vin 1meg
Xdut vdd 0 ibias vin en track hold trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vout abide_hold
CL vout 0 10p

* Start state
* hn is held at 0 V for the operating point and released at the start: the far end from every
* input, where S2 has the least gate drive and the wake-up the longest way to go. After a long
* sleep hn sits between about 0.13 V (slow) and 0.49 V (fast).
.ic v(xdut.hn)=0
