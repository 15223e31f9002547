* abide-hold as drawn: the hard macro's netlist, OTA follower and sampler with nothing else
* abide_hold.spice is the same IP for simulation, with the signal wells that extraction misses.
.include ota.spice
.include sampler.spice

.subckt abide_hold vdd vss ibias vin en track hold vout
Xota vdd vss ibias en hn vout vout ota
Xsampler vdd vss vin hn vout track hold sampler
.ends abide_hold
