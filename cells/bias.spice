* abide-hold bias mirror
.subckt bias vdd vss ibias en vbn vbp

* en into the 0.5 V domain
XMi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum length leaks least at zero gate drive
XMi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* reference diode
XMs11 ibias en vbn vss sg13_lv_nmos w=1u l=0.13u  $ opens the ibias path while asleep, driven from 1.2 V en
* Every device on vbn is a count of one unit, 1/50, so that the replica sinks can be split and
* interleaved with the width of the reference.
XM11A vbn vbn vss vss sg13_lv_nmos w=1u l=50u     $ narrow and long lifts V_GS to 0.17 V at 10 nA
XM11B vbn vbn vss vss sg13_lv_nmos w=1u l=50u

* pMOS bias leg
XM12A vbp vbn s12 vss sg13_lv_nmos w=1u l=50u     $ 1:1 with M11, 10 nA
XM12B vbp vbn s12 vss sg13_lv_nmos w=1u l=50u
XMs12 s12 en vss vss sg13_lv_nmos w=1u l=0.13u    $ power-down switch
XM13 vbp vbp vdd vdd sg13_lv_pmos w=4u l=5u       $ pMOS unit, 10 nA at V_SG near 0.27 V

* Sleep clamps
* Each node goes to the rail that leaves its branch's switch alone across the supply: s12 to vdd,
* so M12 sees no voltage and only the short Ms12 leaks. A long nMOS at zero drive leaks six times
* more than Ms12. The pMOS clamps take the 1.2 V en and are hard off while awake.
XMcl_vbn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcl_ib ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ the PMU's leg is off too
XMcl_vbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_s12 s12 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends bias
