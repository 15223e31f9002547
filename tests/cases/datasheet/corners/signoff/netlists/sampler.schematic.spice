* sampler
.subckt sampler vdd vss vin hn vout track hold
XS1 vin track mid vdd sg13_lv_pmos w=1u l=0.13u
.ends sampler
