* ota, extracted by Magic
.subckt ota vdd vss inp out
R1 inp out 1
.ends
