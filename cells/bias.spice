* abide-hold bias mirror
.subckt bias vdd vss ibias en vbn vbp

* en into the 0.5 V domain
XMi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum length leaks least at zero gate drive
XMi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi2n enh enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi2p enh enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* reference diode
XMs11 ibias en vbn vss sg13_lv_nmos w=1u l=0.13u  $ opens the ibias path while asleep, driven from 1.2 V en
XM11 vbn vbn vss vss sg13_lv_nmos w=2u l=50u      $ load unit: narrow and long lifts V_GS to 0.17 V at 10 nA
XMoff1 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ vbn to vss while asleep

* pMOS bias leg
XM12 vbp vbn s12 vss sg13_lv_nmos w=2u l=50u      $ 1:1 with M11, 10 nA
XMs12 s12 en vss vss sg13_lv_nmos w=1u l=0.13u    $ power-down switch
XM13 vbp vbp vdd vdd sg13_lv_pmos w=4u l=5u       $ pMOS unit, 10 nA at V_SG near 0.27 V
XMoff2 vbp enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ vbp to vdd while asleep
.ends bias
