abide-hold model: OTA follower waking up, then a small step
.include header.spice
.include cells.spice
.include fixture.inc
.param vin=0.34

Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* en rises at 10 us, the input steps down 5 mV at 260 us
Ven en 0 PWL(0 0 10u 0 10.005u {vdd_dig})
Vinp inp 0 PWL(0 {vin} 260u {vin} 260.005u {vin-5m})
Xota vdd 0 ibias en inp out out ota
CL out 0 10p

.tran 0.1u 340u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
wrdata ota_follower.dat v(out) v(inp) v(en)
.endc
.end
