abide-hold asleep: a short deck of the same form as the bench
.include ../cells/abide_hold.spice
.include sequencer.inc
.param vlow=0.30 vhigh=0.38

Vdd vdd 0 {vdd}
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig} 250u {vdd_dig} 250.005u 0)
Xseq clk rst_n start en track hold ready sequencer
Xlow vdd 0 ibiaslow vinlow en track hold voutlow abide_hold
Xhigh vdd 0 ibiashigh vinhigh en track hold vouthigh abide_hold
.tran 0.5u 1350u 0 2u
.end
