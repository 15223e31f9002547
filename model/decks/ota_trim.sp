abide-hold model: offset of the OTA follower at one trim code
.include header.spice
.include cells.spice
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

* awake, trim pins on the 1.2 V logic
Ven en 0 {vdd_dig}
Vt5 t5 0 {trim5*vdd_dig}
Vt4 t4 0 {trim4*vdd_dig}
Vt3 t3 0 {trim3*vdd_dig}
Vt2 t2 0 {trim2*vdd_dig}
Vt1 t1 0 {trim1*vdd_dig}
Vt0 t0 0 {trim0*vdd_dig}
Vinp inp 0 {vin}
Xota vdd 0 ibias en t5 t4 t3 t2 t1 t0 inp out out ota
CL out 0 10p

.control
op
let offset_v = v(out) - v(inp)
echo "offset_v = $&offset_v"
.endc
.end
