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
* The run starts from the sleep operating point, so the first 20 us are the settled sleep state.
Ven en 0 PWL(0 0 20u 0 20.005u {vdd_dig} 260u {vdd_dig} 260.005u 0)
Vtrack track 0 PWL(0 0 20u 0 20.005u {vdd_dig} 100u {vdd_dig} 100.005u 0)
Vhold hold 0 PWL(0 0 110u 0 110.005u {vdd_dig} 260u {vdd_dig} 260.005u 0)

* input and load
Vs vs 0 {vin}
Rs vs vin 1meg
* trim[5:0] low: the untrimmed IP
Xdut vdd 0 ibias vin en track hold 0 0 0 0 0 0 vout abide_hold
CL vout 0 10p

* branch and clamp currents, from a copy of the circuit built from its blocks
Vdd2 vdd2 0 {vdd}
Vpmu2 vpmu2 0 {vdd}
Xpmu2 vpmu2 en legout2 pmu_leg
Rs2 vs vin2 1meg
Xbranches vdd2 0 legout2 vin2 en track hold 0 0 0 0 0 0 vout2 branches
CL2 vout2 0 10p

* Start hints for the floating wells
* Asleep, hn and mid are held only by junction and gate currents, femtoamperes at 0 C, and Newton's
* method finds where those balance only from a start near it. These starts serve at every corner
* and crossing; other starts that converge reach the same state, so the hints move no figure.
.nodeset v(xdut.hn)={vdd-0.3} v(xdut.xsampler.mid)={vdd-0.05}
+ v(xbranches.hn)={vdd-0.3} v(xbranches.xsampler.mid)={vdd-0.05}

.tran 0.1u 330u
.control
set wr_singlescale
set wr_vecnames
save all
+ @n.xbranches.xout.xm8.nsg13_lv_nmos[ids]
+ @n.xbranches.xbias.xmcl_vbn.nsg13_lv_nmos[ids] @n.xbranches.xbias.xmcl_ib.nsg13_lv_nmos[ids]
+ @n.xbranches.xbias.xmcl_vbp.nsg13_lv_pmos[ids] @n.xbranches.xbias.xmcl_s12.nsg13_lv_pmos[ids]
+ @n.xbranches.xin.xmcl_sp.nsg13_lv_pmos[ids] @n.xbranches.xin.xmcl_vg1.nsg13_lv_pmos[ids]
+ @n.xbranches.xin.xmcl_vg2.nsg13_lv_pmos[ids] @n.xbranches.xin.xmcl_ns.nsg13_lv_pmos[ids]
+ @n.xbranches.xin.xmcl_nd.nsg13_lv_nmos[ids] @n.xbranches.xin.xmcl_n1.nsg13_lv_nmos[ids]
+ @n.xbranches.xsecond.xmcl_n2.nsg13_lv_nmos[ids]
+ @n.xbranches.xout.xmcl_n7.nsg13_lv_pmos[ids] @n.xbranches.xout.xmcl_s8.nsg13_lv_pmos[ids]
+ @n.xbranches.xout.xmcl_s10.nsg13_lv_pmos[ids] @n.xbranches.xout.xmpark.nsg13_lv_pmos[ids]
+ @n.xbranches.xin.xmr2.nsg13_lv_pmos[ijs] @n.xbranches.xin.xmr2.nsg13_lv_pmos[ijd]
+ @n.xbranches.xtrim.xmcl_t.nsg13_lv_pmos[ids] @n.xbranches.xtrim.xmcl_d.nsg13_lv_pmos[ids]
run

* supply and branch currents
let idd = -i(Vdd)
let iib = i(Vib)
let i_bias = i(v.xbranches.vbias) + i(v.xbranches.vibias)
let i_input = i(v.xbranches.vinput)
let i_second = i(v.xbranches.vsecond)
let i_output = i(v.xbranches.voutput)
let i_m7_m8 = @n.xbranches.xout.xm8.nsg13_lv_nmos[ids]
let i_sampler = i(v.xbranches.vsampler)
let i_trim = i(v.xbranches.vtrim)

* node voltages of the IP
* Inner nets of the OTA go by the extracted cell's flat names (xin_sp for xin.sp), which signoff
* does not map below the level of the abide_hold subcircuit.
let hn = v(xdut.hn)
let mid = v(xdut.xsampler.mid)
let sp = v(xdut.xota.xin_sp)
let node_ibias = v(ibias)
let node_vbn = v(xdut.xota.vbn)
let node_vbp = v(xdut.xota.vbp)
let node_s12 = v(xdut.xota.xbias_s12)
let node_vg1 = v(xdut.xota.xin_vg1)
let node_vg2 = v(xdut.xota.xin_vg2)
let node_nd = v(xdut.xota.nd)
let node_ns = v(xdut.xota.xin_ns)
let node_n1 = v(xdut.xota.n1)
let node_n2 = v(xdut.xota.n2)
let node_n7 = v(xdut.xota.xout_n7)
let node_s8 = v(xdut.xota.xout_s8)
let node_s10 = v(xdut.xota.xout_s10)
* the trim DAC's nodes, in the copy: the ladder's, each bit's branch and pair, the sum and dump
let node_dac_m1 = v(xbranches.xtrim.m1)
let node_dac_m2 = v(xbranches.xtrim.m2)
let node_dac_m3 = v(xbranches.xtrim.m3)
let node_dac_m4 = v(xbranches.xtrim.m4)
let node_dac_b0 = v(xbranches.xtrim.b0)
let node_dac_b1 = v(xbranches.xtrim.b1)
let node_dac_b2 = v(xbranches.xtrim.b2)
let node_dac_b3 = v(xbranches.xtrim.b3)
let node_dac_b4 = v(xbranches.xtrim.b4)
let node_dac_x0 = v(xbranches.xtrim.x0)
let node_dac_x1 = v(xbranches.xtrim.x1)
let node_dac_x2 = v(xbranches.xtrim.x2)
let node_dac_x3 = v(xbranches.xtrim.x3)
let node_dac_x4 = v(xbranches.xtrim.x4)
let node_dac_tsum = v(xbranches.xtrim.tsum)
let node_dac_ts = v(xbranches.xtrim.ts)
let node_dac_dmp = v(xbranches.xtrim.dmp)
let node_dac_t5b = v(xbranches.xtrim.t5b)

* clamp currents of the copy, drain to source
let clamp_vbn = @n.xbranches.xbias.xmcl_vbn.nsg13_lv_nmos[ids]
let clamp_ibias = @n.xbranches.xbias.xmcl_ib.nsg13_lv_nmos[ids]
let clamp_vbp = @n.xbranches.xbias.xmcl_vbp.nsg13_lv_pmos[ids]
let clamp_s12 = @n.xbranches.xbias.xmcl_s12.nsg13_lv_pmos[ids]
let clamp_sp = @n.xbranches.xin.xmcl_sp.nsg13_lv_pmos[ids]
let clamp_vg1 = @n.xbranches.xin.xmcl_vg1.nsg13_lv_pmos[ids]
let clamp_vg2 = @n.xbranches.xin.xmcl_vg2.nsg13_lv_pmos[ids]
let clamp_ns = @n.xbranches.xin.xmcl_ns.nsg13_lv_pmos[ids]
let clamp_nd = @n.xbranches.xin.xmcl_nd.nsg13_lv_nmos[ids]
let clamp_n1 = @n.xbranches.xin.xmcl_n1.nsg13_lv_nmos[ids]
let clamp_n2 = @n.xbranches.xsecond.xmcl_n2.nsg13_lv_nmos[ids]
let clamp_n7 = @n.xbranches.xout.xmcl_n7.nsg13_lv_pmos[ids]
let clamp_s8 = @n.xbranches.xout.xmcl_s8.nsg13_lv_pmos[ids]
let clamp_s10 = @n.xbranches.xout.xmcl_s10.nsg13_lv_pmos[ids]
let clamp_park = @n.xbranches.xout.xmpark.nsg13_lv_pmos[ids]
let clamp_dac_tsum = @n.xbranches.xtrim.xmcl_t.nsg13_lv_pmos[ids]
let clamp_dac_dmp = @n.xbranches.xtrim.xmcl_d.nsg13_lv_pmos[ids]

* current through MR2's source and drain junctions into the hold node's well, in the copy
let hn_junction = @n.xbranches.xin.xmr2.nsg13_lv_pmos[ijs] + @n.xbranches.xin.xmr2.nsg13_lv_pmos[ijd]

wrdata supply.dat v(vdd) idd iib v(en) hn mid sp v(vout) i_bias i_input i_second i_output i_m7_m8 i_sampler i_trim
+ node_ibias node_vbn node_vbp node_s12 node_vg1 node_vg2 node_nd node_ns node_n1 node_n2 node_n7 node_s8 node_s10
+ clamp_vbn clamp_ibias clamp_vbp clamp_s12 clamp_sp clamp_vg1 clamp_vg2 clamp_ns clamp_nd clamp_n1 clamp_n2
+ node_dac_m1 node_dac_m2 node_dac_m3 node_dac_m4 node_dac_b0 node_dac_b1 node_dac_b2 node_dac_b3 node_dac_b4
+ node_dac_x0 node_dac_x1 node_dac_x2 node_dac_x3 node_dac_x4 node_dac_tsum node_dac_ts node_dac_dmp node_dac_t5b
+ clamp_n7 clamp_s8 clamp_s10 clamp_park clamp_dac_tsum clamp_dac_dmp hn_junction
.endc
.end
