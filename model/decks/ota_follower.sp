abide-hold model: OTA follower waking up, a small step, then asleep
.include header.spice
.include cells.spice
.include fixture.inc
.param vin=0.34

Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* en rises at 10 us, the input steps down 5 mV at 260 us, en falls at 340 us
Ven en 0 PWL(0 0 10u 0 10.005u {vdd_dig} 340u {vdd_dig} 340.005u 0)
Vinp inp 0 PWL(0 {vin} 260u {vin} 260.005u {vin-5m})
* trim[5:0] low: the untrimmed OTA
Xota vdd 0 ibias en 0 0 0 0 0 0 inp out out ota
CL out 0 10p

.tran 0.1u 350u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
* Inner nets of the OTA go by the extracted cell's flat names (xin_vg1 for xin.vg1), which
* model/bench.py turns back into the schematic's when the netlist is the schematic.
let vbn = v(xota.vbn)
let vbp = v(xota.vbp)
let vg1 = v(xota.xin_vg1)
let vg2 = v(xota.xin_vg2)
wrdata ota_follower.dat v(out) v(inp) v(en) vbn vbp vg1 vg2
.endc
.end
