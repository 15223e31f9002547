* abide-hold second stage
.subckt second_stage vdd vss n1 vbp en n2

* en into the 0.5 V domain
XMi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* current-source load, 6 x I_B
XM5A n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u        $ bias pMOS unit
XM5B n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u
XM5C n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u
XM5D n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u
XM5E n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u
XM5F n2 vbp vdd vdd sg13_lv_pmos w=4u l=5u

* common source, 60 nA rather than 30 nA: moves the non-dominant pole pair away from GBW at fast.
* W/L 0.16 is four M4 units, so its 60 nA needs the same V_GS as the balanced mirror. It is short
* (6 um2, not 4 x 100 um2) because its gate is most of C_o1, the load of n1 that lowered the gain
* margin of the nested loops to 2 dB; its mismatch is divided by the first stage's gain.
XM6 n2 n1 vss vss sg13_lv_nmos w=1u l=6.25u

* Sleep clamp
* n2 to vss turns M8 off. M6 then sees no voltage, so the stage needs no series switch.
XMcl_n2 n2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends second_stage
