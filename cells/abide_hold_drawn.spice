* abide-hold as drawn: the hard macro's netlist, OTA follower and sampler with nothing else
* abide_hold.spice is the same IP for simulation, with the signal wells that extraction misses.
.include ota.spice
.include sampler.spice

.subckt abide_hold vdd vss ibias vin en track hold trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vout
Xota vdd vss ibias en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] hn vout vout ota
Xsampler vdd vss vin hn vout track hold sampler
.ends abide_hold
