abide-hold model: resistance of the track switches
.include header.spice
.include cells.spice
.param vin=0.34

* S1 and S2 in series, track high; the far side is 1 mV above the input
Vdd vdd 0 {vdd}
Vtrack track 0 {vdd_dig}
Vhold hold 0 0
Vin vin 0 {vin}
Vhn hn 0 {vin+1m}
Vout vout 0 {vin}
Xsampler vdd 0 vin hn vout track hold sampler

.control
op
* Vhn drives the switches, so its current reads negative
let switch_ohm = -1m / i(Vhn)
echo "switch_ohm = $&switch_ohm"
.endc
.end
