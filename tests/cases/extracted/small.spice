* small, written as Magic writes an extracted cell
.subckt small vdd vss hn vout
X0 hn vss cap_cmim w=36.5u l=36.5u
Cw0 hn vss 2.5e-15
Cw1 vout hn 4e-16
Cw2 hn vout 1.0e-16
Cw3 xsampler_mid hn 7.5f
Cw4 vdd vss 9e-15
.ends small
