abide-hold model: the circuit waking up with track held high
.include header.spice
.include cells.spice
.include ip.spice
.include fixture.inc
.param vin=0.34

Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* en and track rise together at 10 us and stay high
Ven en 0 PWL(0 0 10u 0 10.005u {vdd_dig})
Vtrack track 0 PWL(0 0 10u 0 10.005u {vdd_dig})
Vhold hold 0 0
Vs vs 0 {vin}
Rs vs vin 1meg
* trim[5:0] low: the untrimmed IP
Xdut vdd 0 ibias vin en track hold 0 0 0 0 0 0 vout abide_hold
CL vout 0 10p

* sleep state, with the hold node at 0 V as in the conversion benches
.ic v(xdut.hn)=0

.tran 0.1u 250u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
wrdata ip_wake.dat v(vout) hn v(vs) v(en) v(track)
.endc
.end
