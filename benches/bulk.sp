abide-hold bulk: eta and g_mb of one input device at its operating point
.include ../cells/ota.spice
.include fixture.inc
.param vin=0.34

* follower that sets the operating point
Vdd vdd 0 {vdd}
Ven en 0 {vdd_dig}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en ibias pmu_leg
Vinp inp 0 {vin}
* trim[5:0] low: the untrimmed OTA
Xdut vdd 0 ibias en 0 0 0 0 0 0 inp vout vout ota
CL vout 0 10p

* copy of M2A, the bulk-driven input device, driven to its gate, drain, source and well voltages
Vgt gt 0 0.27
Vdt dt 0 0.18
Vst st 0 0.48
Vbt bt 0 {vin}
XMt dt gt st bt sg13_lv_pmos w=4u l=10u

.control
set wr_singlescale
set wr_vecnames
op
let junction_as_um2 = @n.xmt.nsg13_lv_pmos[as] * 1e12
print junction_as_um2
let vgop = v(xdut.xin.vg2)
* nd is a net of the OTA itself, shared with the trim DAC
let vdop = v(xdut.nd)
let vbop = v(vout)
let vsop = v(xdut.xin.sp)
alter vgt dc = vgop
alter vdt dc = vdop
alter vst dc = vsop
alter vbt dc = vbop
let blo = vbop - 0.01
let bhi = vbop + 0.01
let glo = vgop - 0.01
let ghi = vgop + 0.01
set gate_low = $&glo
set gate_high = $&ghi
dc vbt $&blo $&bhi 1m
let id = i(vdt)
wrdata bulk_vb.dat id
dc vgt $gate_low $gate_high 1m
let id = i(vdt)
wrdata bulk_vg.dat id
.endc
.end
