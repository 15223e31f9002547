* run at tt, 0.5 V, 27 C
.param vdd=0.5
.include cells.spice
.subckt abide_hold vdd vss ibias vin en track hold vout
Xota vdd vss ibias en hn vout vout ota
Xsampler vdd vss vin hn vout track hold sampler
Cwell vout vss 44.4f
.ends abide_hold
.param vlow=0.30 vmid=0.34 vhigh=0.38
Vdd vdd 0 dc {vdd} ac 1
Xlow vdd 0 ibiaslow vinlow en track hold voutlow abide_hold
Xmid vdd 0 ibiasmid vinmid en track hold voutmid  abide_hold
Xhigh vdd 0 ibiashigh vinhigh en track hold vouthigh abide_hold
.ac dec 20 10 1meg
.param vdd=0.5
.end
