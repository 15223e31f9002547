abide-hold model: hold node while tracking, sampling and holding
.include header.spice
.include cells.spice
.include ip.spice
.include fixture.inc
.param vin=0.34

Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* Awake and tracking from the start. The input steps up 10 mV to vin at 10 us to measure the
* charge that tracking moves, track falls at 80 us, hold rises at 90 us and the input steps down
* 20 % at 100 us as in the hold bench.
Ven en 0 {vdd_dig}
Vtrack track 0 PWL(0 {vdd_dig} 80u {vdd_dig} 80.005u 0)
Vhold hold 0 PWL(0 0 90u 0 90.005u {vdd_dig})
Vs vs 0 PWL(0 {vin-10m} 10u {vin-10m} 10.005u {vin} 100u {vin} 101u {0.8*vin})
Rs vs vin 1meg
* trim[5:0] low: the untrimmed IP
Xdut vdd 0 ibias vin en track hold 0 0 0 0 0 0 vout abide_hold
CL vout 0 10p

.tran 0.1u 320u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
wrdata ip_hold.dat v(vout) hn v(vs) v(vin) v(track) v(hold)
.endc
.end
