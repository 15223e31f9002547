abide-hold supply: awake power and power-down current
.include ../cells/abide_hold.spice
.include fixture.inc
.include branches.inc
.param vin=0.34

* supplies and bias
Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* logic from the bench, 5 ns edges
Ven en 0 PWL(0 0 10u 0 10.005u {vdd_dig} 250u {vdd_dig} 250.005u 0)
Vtrack track 0 PWL(0 0 10u 0 10.005u {vdd_dig} 90u {vdd_dig} 90.005u 0)
Vhold hold 0 PWL(0 0 100u 0 100.005u {vdd_dig} 250u {vdd_dig} 250.005u 0)

* input and load
Vs vs 0 {vin}
Rs vs vin 1meg
Xdut vdd 0 ibias vin en track hold vout abide_hold
CL vout 0 10p

* branch currents, from a copy of the circuit built from its blocks
* The copy is awake and tracking from the start, because ngspice finds no operating point for two
* sleeping copies at once. It holds from 100 us like the circuit above, so the two agree in the
* awake window.
Vdd2 vdd2 0 {vdd}
Vpmu2 vpmu2 0 {vdd}
Xpmu2 vpmu2 en2 legout2 pmu_leg
Ven2 en2 0 PWL(0 {vdd_dig} 250u {vdd_dig} 250.005u 0)
Vtrack2 track2 0 PWL(0 {vdd_dig} 90u {vdd_dig} 90.005u 0)
Rs2 vs vin2 1meg
Xbranches vdd2 0 legout2 vin2 en2 track2 hold vout2 branches
CL2 vout2 0 10p

* Start hints for the sleep state
* The input stage's source node is held only by off devices while asleep, and the operating
* point is found only from a start near vss. The floating hold node settles near 0.43 V at tt.
* The source node's name is the extracted OTA's flat one, which signoff does not map here.
.nodeset v(xdut.xota.xin_ns)=0 v(xdut.hn)=0.43

.tran 0.1u 320u
.control
set wr_singlescale
set wr_vecnames
save all @n.xbranches.xout.xm8.nsg13_lv_nmos[ids]
run
let idd = -i(Vdd)
let iib = i(Vib)
let hn = v(xdut.hn)
let i_bias = i(v.xbranches.vbias) + i(v.xbranches.vibias)
let i_input = i(v.xbranches.vinput)
let i_second = i(v.xbranches.vsecond)
let i_output = i(v.xbranches.voutput)
let i_m7_m8 = @n.xbranches.xout.xm8.nsg13_lv_nmos[ids]
let i_sampler = i(v.xbranches.vsampler)
wrdata supply.dat v(vdd) idd iib v(en) hn v(vout) i_bias i_input i_second i_output i_m7_m8 i_sampler
.endc
.end
