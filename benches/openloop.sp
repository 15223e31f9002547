abide-hold openloop: open-loop gain and follower loop gain of the OTA
.include ../cells/ota.spice
.include fixture.inc
.param vin=0.34 pv=1 pi=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd_dig}

* open loop, DC loop closed through 1 GH, inn held at AC ground by 1 F
Vpmu1 vpmu1 0 {vdd}
Xpmu1 vpmu1 en ibias1 pmu_leg
Vinp inp1 0 dc {vin} ac 1
* trim[5:0] low: the untrimmed OTA
Xol vdd 0 ibias1 en 0 0 0 0 0 0 inp1 inn1 out1 ota
Lloop out1 inn1 1G
Cground inn1 0 1
CL1 out1 0 10p

* closed follower with Tian's probe between vout and inn
Vpmu2 vpmu2 0 {vdd}
Xpmu2 vpmu2 en ibias2 pmu_leg
Vin2 inp2 0 {vin}
Xcl vdd 0 ibias2 en 0 0 0 0 0 0 inp2 inn2 out2 ota
Vprobe out2 inn2 dc 0 ac {pv}
Iprobe 0 out2 dc 0 ac {pi}
CL2 out2 0 10p

.ac dec 20 0.01 10meg
.control
set wr_singlescale
set wr_vecnames

* voltage injection
run
let ol = v(out1)
let vx_v = v(out2)
let ix_v = i(vprobe)

* current injection
alterparam pv=0
alterparam pi=1
reset
run
let vx_i = v(out2)
let ix_i = i(vprobe)
let ol = ac1.ol
let vx_v = ac1.vx_v
let ix_v = ac1.ix_v
wrdata openloop.dat ol vx_v ix_v vx_i ix_i
.endc
.end
