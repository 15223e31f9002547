* The cells of bench psrr
* ota, extracted by Magic
.subckt ota vdd vss ibias en inp inn out
X0 out inp vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends ota
* sampler
.subckt sampler vdd vss vin hn vout track hold
XS1 vin track mid vdd sg13_lv_pmos w=1u l=0.13u
.ends sampler
