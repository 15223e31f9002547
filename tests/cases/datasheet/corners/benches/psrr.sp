abide-hold psrr: a short deck of the same form as the bench
.include ../cells/abide_hold.spice
.include fixture.inc
.param vlow=0.30 vmid=0.34 vhigh=0.38

* rail
Vdd vdd 0 dc {vdd} ac 1
Xlow vdd 0 ibiaslow vinlow en track hold voutlow abide_hold
Xmid vdd 0 ibiasmid vinmid en track hold voutmid
+ abide_hold
Xhigh vdd 0 ibiashigh vinhigh en track hold vouthigh abide_hold
.ac dec 50 10 1meg
.end
