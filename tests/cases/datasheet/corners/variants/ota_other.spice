* ota, extracted by Magic
.subckt ota vdd vss ibias en inp inn out
X0 out inp vdd vdd sg13_lv_pmos w=2u l=1u
.ends ota
