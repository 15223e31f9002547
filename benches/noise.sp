abide-hold noise: follower in hold, output noise as an estimate from .noise
.include ../cells/ota.spice
.include ../cells/sampler.spice
.include fixture.inc
.param vin=0.34

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is a
* small-signal estimate around the hold operating point. ngspice refuses .noise under KLU, so the
* sparse solver is pinned here in case the project's options ever select KLU.
.options sparse

* supplies and bias
Vdd vdd 0 {vdd}
Vpmu vpmu 0 {vdd}
Xpmu vpmu en legout pmu_leg
Vib legout ibias 0

* hold state: en and hold high, track low
Ven en 0 {vdd_dig}
Vtrack track 0 0
Vhold hold 0 {vdd_dig}

* input, follower, sampler and load
Vs vs 0 {vin}
Rs vs vin 1meg
* trim[5:0] low: the untrimmed OTA
Xota vdd 0 ibias en 0 0 0 0 0 0 hn vout vout ota
Xsampler vdd 0 vin hn vout track hold sampler
CL vout 0 10p

* Held DC point
* hn floats in hold. A noiseless 1 TH inductor from a source at vin gives it its DC value and
* leaves it floating over the band (it resonates with C_H near 0.1 Hz). A resistor would add noise.
Vheld held 0 dc {vin} ac 1
Lheld held hn 1T

* The band runs from 1 Hz, below which flicker drifts like offset, to 10 MHz, over two decades past the loop's unity gain.
.noise v(vout) Vheld dec 20 1 10meg

.control
set wr_singlescale
set wr_vecnames
run
* hn's capacitance in hold, read at 1 kHz with the inductor made small, because an extracted
* sampler's devices are renumbered and C_H can't be read by name
alter @lheld[inductance] = 1e-9
ac lin 1 1k 1k
let cap = -imag(i(vheld)) / (2 * pi * 1k)
set hold_cap = $&cap
setplot noise1
let hold_cap = onoise_spectrum * 0 + $hold_cap
wrdata noise.dat onoise_spectrum hold_cap
.endc
.end
