* abide-hold sampler: pMOS T-switch onto the hold capacitor
.subckt sampler vdd vss vin hn vout track hold

* gate drivers, 0.5 V domain
XMt_n trackb track vss vss sg13_lv_nmos w=0.5u l=0.13u
XMt_p trackb track vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMh_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMh_p holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMd_n trackd trackb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ dummy gate, the inverse of trackb
XMd_p trackd trackb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* T-switch, every well on mid
* With the gate at 0 V the pMOS sees only vin as drive (0.30 V), so the width sets R_on: 1.8 MOhm at ss,
* 0 C is the limit for a 12 us track time constant. L = 0.5 um, because the minimum length has the
* higher threshold at ss (3.3 MOhm there). The wells follow the signal, so there is no body effect.
* 14 um, not the 10 um that the small-signal time constant needs: from a discharged hn, S2 runs in
* weak inversion with hn far below its source and slews, and at 10 um it left 1.46 mV at slow.
XS1 vin trackb mid mid sg13_lv_pmos w=14u l=0.5u   $ input side, 0.6 MOhm at ss, 0 C, 0.30 V
XS2 hn trackb mid mid sg13_lv_pmos w=14u l=0.5u    $ hold side, its channel and overlap charge set the pedestal
XS3 vout holdb mid mid sg13_lv_pmos w=4u l=0.5u    $ ties mid to vout in hold, so S2 sees no voltage
* Dummy, source and drain on hn, turned on as S2 turns off. Half of S2: it takes back the half of
* S2's channel charge that goes to hn, and its two overlaps cancel S2's. Without it the pedestal
* was 3.8 to 7.3 mV at fast (10 um switches), growing with vin as the channel charge does.
XSd hn trackd hn mid sg13_lv_pmos w=7u l=0.5u

* hold capacitor, hn on its top plate
XCH hn vss cap_cmim w=36.5u l=36.5u                $ 2.0 pF
.ends sampler
