* abide-hold class-AB output stage
.subckt output_stage vdd vss n1 n2 vbp en out

* level shift into the pMOS mirror, 30 nA
XM8 n7 n2 s8 vss sg13_lv_nmos w=1u l=10u          $ V_GS near 0.2 V, so n2 leaves M5 and M6 in saturation
XM7 n7 n7 vdd vdd sg13_lv_pmos w=2u l=0.5u        $ pMOS unit; short, to keep the n7 pole far above GBW

* Quiescent current
* Every branch is a count of equal units, so the ratios hold at every corner. M10 is four units
* of M6 rather than one wide device, because the 1 um M6 has the narrow-channel threshold: one
* 5 um M10 carried 7.6 times M6's current, not 5 times. M9 balances M10 in the loop, and eight
* M9 units leave M7 and M8 an eighth of it.
XM9A out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u      $ 8 x M7, 240 nA
XM9B out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9C out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9D out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9E out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9F out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9G out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM9H out n7 vdd vdd sg13_lv_pmos w=2u l=0.5u
XM10A out n1 s10 vss sg13_lv_nmos w=1u l=6.25u    $ feedforward, 4 x M6 at the V_GS that M6 sets on n1
XM10B out n1 s10 vss sg13_lv_nmos w=1u l=6.25u
XM10C out n1 s10 vss sg13_lv_nmos w=1u l=6.25u
XM10D out n1 s10 vss sg13_lv_nmos w=1u l=6.25u

* power-down
XMs8 s8 en vss vss sg13_lv_nmos w=1u l=0.13u
XMs10 s10 en vss vss sg13_lv_nmos w=2u l=0.13u    $ wider, it carries the slewing current
XMpark out en vdd vdd sg13_lv_pmos w=1u l=0.13u   $ parks vout, the inn wells, at vdd while asleep

* Sleep clamps
* n7 to vdd turns M9 off. s8 and s10 go to vdd as well, so the long M8 and M10 see no voltage
* and only the short switches leak. Like Mpark, the clamps take the 1.2 V en and are hard off awake.
XMcl_n7 n7 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_s8 s8 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcl_s10 s10 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends output_stage
