* abide-hold trim DAC: sign and five bits of current into the input stage's mirror
* Code trim[5:0], sign and magnitude: trim[5] low steers into nd and raises vout, trim[5] high
* steers into n1 and lowers it; all low is the untrimmed IP. A step of current moves the
* follower's offset by I / g_m1, and g_m1 (about 0.17 uA/V) is set by M2's current, which the
* trim current itself moves by up to a third, so steps grow toward the nd end of the range.
.subckt trim_dac vdd vss vbp en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] nd n1

* trim[5] into the 0.5 V domain, for the sign's second switch
XMi5n t5b trim[5] vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi5p t5b trim[5] vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* M-2M ladder (Bult and Geelen), gates on vbp, n-well on vdd
* The ladder is itself the current source: one unit of W/L 0.16 is a fifth of the bias pMOS
* (4/5 um at 10 nA), and the ladder looks like two units, so it takes 4.9 nA from vdd (2.5 nW).
* Each node halves what reaches it, exactly in weak inversion while every branch's drain is
* saturated (about 0.1 V below its node, met at the slow corner with the dump at 0.36 V).
* 0.8/5 um units: 2.9 % current sigma each at V_SG of vbp. The largest step (bit 4 against
* bits 0 to 3) then has about 0.5 LSB of sigma. Every unit has the same size and surroundings.
XML4 b4 vbp vdd vdd sg13_lv_pmos w=0.8u l=5u       $ bit 4, I/2
XMS0A m1 vbp vdd vdd sg13_lv_pmos w=0.8u l=5u      $ series arm, two units side by side
XMS0B m1 vbp vdd vdd sg13_lv_pmos w=0.8u l=5u
XML3 b3 vbp m1 vdd sg13_lv_pmos w=0.8u l=5u        $ bit 3, I/4
XMS1A m2 vbp m1 vdd sg13_lv_pmos w=0.8u l=5u
XMS1B m2 vbp m1 vdd sg13_lv_pmos w=0.8u l=5u
XML2 b2 vbp m2 vdd sg13_lv_pmos w=0.8u l=5u        $ bit 2, I/8
XMS2A m3 vbp m2 vdd sg13_lv_pmos w=0.8u l=5u
XMS2B m3 vbp m2 vdd sg13_lv_pmos w=0.8u l=5u
XML1 b1 vbp m3 vdd sg13_lv_pmos w=0.8u l=5u        $ bit 1, I/16
XMS3A m4 vbp m3 vdd sg13_lv_pmos w=0.8u l=5u
XMS3B m4 vbp m3 vdd sg13_lv_pmos w=0.8u l=5u
XML0 b0 vbp m4 vdd sg13_lv_pmos w=0.8u l=5u        $ bit 0, I/32, 0.15 nA, 0.94 mV at tt
XMLT dmp vbp m4 vdd sg13_lv_pmos w=0.8u l=5u       $ terminating unit, always dumped

* Steering, each bit on its own pin
* A bit that is on passes two nMOS on 1.2 V; a bit that is off goes to the dump through a pMOS
* whose gate is then at 0 V, and a pMOS pull-up holds the middle of the nMOS pair at vdd. The
* pair's upper nMOS then has its source on tsum and its gate 0.13 V below it at the fast corner
* (4.5 pA), where one nMOS from a dumped branch near 0.03 V leaked 47 pA. The devices are the
* kit's smallest, because gate oxide at 1.2 V leaks into the branch: a 2 um dump pMOS gave
* 19 pA a bit at the fast corner, a tenth of the LSB, and 0.5 um about 12 pA.
XMN4A b4 trim[4] x4 vss sg13_lv_nmos w=0.15u l=0.13u
XMN4B x4 trim[4] tsum vss sg13_lv_nmos w=0.15u l=0.13u
XMU4 x4 trim[4] vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMD4 b4 trim[4] dmp vdd sg13_lv_pmos w=0.5u l=0.13u  $ passes 2.5 nA at V_SG 0.36 V, ss and 0 C
XMN3A b3 trim[3] x3 vss sg13_lv_nmos w=0.15u l=0.13u
XMN3B x3 trim[3] tsum vss sg13_lv_nmos w=0.15u l=0.13u
XMU3 x3 trim[3] vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMD3 b3 trim[3] dmp vdd sg13_lv_pmos w=0.5u l=0.13u
XMN2A b2 trim[2] x2 vss sg13_lv_nmos w=0.15u l=0.13u
XMN2B x2 trim[2] tsum vss sg13_lv_nmos w=0.15u l=0.13u
XMU2 x2 trim[2] vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMD2 b2 trim[2] dmp vdd sg13_lv_pmos w=0.5u l=0.13u
XMN1A b1 trim[1] x1 vss sg13_lv_nmos w=0.15u l=0.13u
XMN1B x1 trim[1] tsum vss sg13_lv_nmos w=0.15u l=0.13u
XMU1 x1 trim[1] vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMD1 b1 trim[1] dmp vdd sg13_lv_pmos w=0.5u l=0.13u
XMN0A b0 trim[0] x0 vss sg13_lv_nmos w=0.15u l=0.13u
XMN0B x0 trim[0] tsum vss sg13_lv_nmos w=0.15u l=0.13u
XMU0 x0 trim[0] vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMD0 b0 trim[0] dmp vdd sg13_lv_pmos w=0.5u l=0.13u

* power-down switches, on the 1.2 V en
XMst tsum en ts vss sg13_lv_nmos w=0.15u l=0.13u   $ 4.9 nA at 1 V of drive
XMsd dmp en vss vss sg13_lv_nmos w=0.15u l=0.13u

* Sign
* trim[5] high: an nMOS on 1.2 V into n1. trim[5] low: an nMOS on the 0.5 V level of t5b into
* nd, with 0.3 V of drive at the slow corner. A short one passes nothing there (a 1/0.13 um
* switch left the positive half of the range at 13 mV); at 0.5 um the kit's threshold falls. It
* stays 1 um wide, not longer: 8 um2 of gate leaked 70 pA into nd at the fast corner.
XMsn1 ts trim[5] n1 vss sg13_lv_nmos w=0.15u l=0.13u
XMsnd ts t5b nd vss sg13_lv_nmos w=1u l=0.5u

* Sleep clamps
* Asleep the ladder's gates are at vdd (vbp's clamp) and tsum and dmp go to vdd, so every node
* above the two power-down switches sits at vdd and only those two short switches have the rail
* across them; ts follows nd or n1 to vss through the sign switch that is on. The clamps take the
* 1.2 V en and are hard off while awake.
XMcl_t tsum en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMcl_d dmp en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends trim_dac
