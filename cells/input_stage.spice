* abide-hold input stage: non-tailed bulk-driven pMOS pair
.subckt input_stage vdd vss inp inn vbn vbp en n1 nd

* en into the 0.5 V domain
XMi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* pMOS source rail
* The pMOS sources sit on sp, about 22 mV below vdd, so that the source-to-well junctions of the
* bulk-driven devices stay further from 0.23 V at 0.525 V with vin 0.30 V. An nMOS on the 1.2 V en
* is deep in triode, and its drop holds within 1 mV over the corners (a pMOS on 0.5 V of drive is
* near threshold). vg1 and vg2 follow sp through the replicas, so sp moves no current.
XMsp vdd en sp vss sg13_lv_nmos w=1u l=50u        $ 80 nA, 22 mV

* gate replicas
* Each side has its own gate node. MR2, whose well sits on inp, sets the M2 gates so that M2 carries
* 1.5 I_B when inn equals inp: inp drives the pair through MR2's well and M2's gate, inn through
* M2's wells, and the pair current stays at 1.5 I_B over the whole input range. One shared gate node
* carried inn into the M1 gates through the M2 gate-to-well capacitance, against the loop.
XMR1 vg1 vg1 sp vdd sg13_lv_pmos w=6.4u l=10u     $ 10 nA, wide so vg1 sits near vg2 (see M1A/B)
XMR2 vg2 vg2 sp inp sg13_lv_pmos w=2.67u l=10u    $ 2/3 of M2; the only well on hn, 2.67 um of source junction
* replica sinks
* A millivolt between MC1 and MC2 moves the offset by 4.4 mV, so each is two units of the bias
* mirror, drawn interleaved between dummies.
XMC1A vg1 vbn ns vss sg13_lv_nmos w=1u l=50u      $ I_B in two bias units
XMC1B vg1 vbn ns vss sg13_lv_nmos w=1u l=50u
XMC2A vg2 vbn ns vss sg13_lv_nmos w=1u l=50u
XMC2B vg2 vbn ns vss sg13_lv_nmos w=1u l=50u
* input devices
* M1A/B only source 1.5 I_B, with wells at vdd. With their wells and MR1's on inp, as first drawn,
* the replica cancelled their bulk drive, and they only loaded hn with junction and capacitance.
* M1 and MR1 are 2.4 times wider than M2 and MR2, so vg1 sits near vg2 and the sinks MC1 and MC2
* see the same drain voltage. At equal widths the 30 to 40 mV between them gave 4 to 6 mV of offset.
XM1A n1 vg1 sp vdd sg13_lv_pmos w=9.6u l=10u      $ I_D1 = 15 nA, 1.5 x MR1
XM1B n1 vg1 sp vdd sg13_lv_pmos w=9.6u l=10u
* M2 is 40 um2 for 0.35 mV gate-referred sigma, and 4 um wide rather than 8 um, because the
* forward-biased source junctions of M2 (wells on inn) and MR2 (well on inp) leak and scale with
* the source width. Narrower still raises n_p (1.8 at 2 um) and costs g_mb2.
XM2A nd vg2 sp inn sg13_lv_pmos w=4u l=10u        $ I_D2 = 15 nA
XM2B nd vg2 sp inn sg13_lv_pmos w=4u l=10u

* nMOS loads
XM3A nd nd vss vss sg13_lv_nmos w=2u l=50u        $ 100 um2 each, V_GS 0.18 V keeps n1 off the rail
XM3B nd nd vss vss sg13_lv_nmos w=2u l=50u
XM4A n1 nd vss vss sg13_lv_nmos w=2u l=50u
XM4B n1 nd vss vss sg13_lv_nmos w=2u l=50u

* power-down switch of the replica sinks
XMs ns en vss vss sg13_lv_nmos w=1u l=0.13u       $ 20 nA at 1.2 V drive

* Sleep clamps
* vg1, vg2, sp and ns go to vdd, so MC1 and MC2 see no voltage and only Ms leaks. n1 and nd go to
* vss through identical clamps: awake, at zero drive, their leaks cancel through the M3/M4 mirror.
XMcl_sp sp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_vg1 vg1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_vg2 vg2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_ns ns en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_nd nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcl_n1 n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends input_stage
