* abide-hold: OTA follower and sampler, for simulation
* abide_hold_drawn.spice is the same IP as drawn, without the signal wells below.
.include ota.spice
.include sampler.spice

.subckt abide_hold vdd vss ibias vin en track hold trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vout
Xota vdd vss ibias en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] hn vout vout ota
Xsampler vdd vss vin hn vout track hold sampler

* Signal wells of the drawn leaves
* The kit's extraction gives no well capacitance, so each signal well's junction to the substrate
* is carried here. Values from layout/ota.py and layout/sampler.py, the kit's ddnwpsub model at
* 0.34 V. mid is inside the sampler, so its well is reached by the node's flattened name.
Xwell_inp hn vss cparasitic c=20.2f               $ MR2's well, 41.2 um2, 31.6 um
Xwell_inn vout vss cparasitic c=44.4f             $ M2A and M2B wells, 2 x 57.9 um2, 2 x 34.3 um
Xwell_mid xsampler.mid vss cparasitic c=31.9f     $ the switches' well, 108.9 um2, 50.8 um
.ends abide_hold
