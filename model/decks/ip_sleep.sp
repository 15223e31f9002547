abide-hold model: the circuit waking, asleep for a while, and waking again
.include header.spice
.include cells.spice
.include ip.spice
.include fixture.inc
.param vin=0.34
.param sleep=10u

Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* en and track rise together at 10 us, fall together at 260 us and rise again after the sleep
Ven en 0 PWL(0 0 10u 0 10.005u {vdd_dig} 260u {vdd_dig} 260.005u 0
+ {260u+sleep} 0 {260.005u+sleep} {vdd_dig})
Vtrack track 0 PWL(0 0 10u 0 10.005u {vdd_dig} 260u {vdd_dig} 260.005u 0
+ {260u+sleep} 0 {260.005u+sleep} {vdd_dig})
Vhold hold 0 0
Vs vs 0 {vin}
Rs vs vin 1meg
* trim[5:0] low: the untrimmed IP
Xdut vdd 0 ibias vin en track hold 0 0 0 0 0 0 vout abide_hold
CL vout 0 10p

* cold start as in ip_wake.sp
.ic v(xdut.hn)=0

.tran 0.1u {510u+sleep} 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
* Inner nets of the OTA go by the extracted cell's flat names (xin_vg1 for xin.vg1), which
* model/bench.py turns back into the schematic's when the netlist is the schematic.
let hn = v(xdut.hn)
let vbn = v(xdut.xota.vbn)
let vbp = v(xdut.xota.vbp)
let vg1 = v(xdut.xota.xin_vg1)
let vg2 = v(xdut.xota.xin_vg2)
let sp = v(xdut.xota.xin_sp)
let n1 = v(xdut.xota.n1)
let n2 = v(xdut.xota.n2)
let mid = v(xdut.xsampler.mid)
wrdata ip_sleep.dat v(vout) hn v(vs) v(en) v(track) vbn vbp vg1 vg2 sp n1 n2 mid
.endc
.end
