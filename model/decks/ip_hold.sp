abide-hold model: hold node while tracking, sampling and holding
.include header.spice
.include cells.spice
.include ip.spice
.include fixture.inc
.param vin=0.34
.param trim5=0
.param trim4=0
.param trim3=0
.param trim2=0
.param trim1=0
.param trim0=0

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
* trim pins on the 1.2 V logic, all low for the untrimmed IP
Vt5 t5 0 {trim5*vdd_dig}
Vt4 t4 0 {trim4*vdd_dig}
Vt3 t3 0 {trim3*vdd_dig}
Vt2 t2 0 {trim2*vdd_dig}
Vt1 t1 0 {trim1*vdd_dig}
Vt0 t0 0 {trim0*vdd_dig}
Xdut vdd 0 ibias vin en track hold t5 t4 t3 t2 t1 t0 vout abide_hold
CL vout 0 10p

.tran 0.1u 320u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
wrdata ip_hold.dat v(vout) hn v(vs) v(vin) v(en) v(track) v(hold)
.endc
.end
