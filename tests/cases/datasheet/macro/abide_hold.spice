* abide_hold, extracted by Magic
.subckt abide_hold vdd vss vin vout
X0 vout hn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
C0 hn vss 2.5f
C1 vdd hn 0.75f
C2 vout vss 9f
C3 hn xota_xin_vg2 4f
C4 hn vss 0.5f
C5 vin hn 1.25e-15
.ends
