abide-hold psrr: supply rejection of the follower in hold
.include ../cells/abide_hold.spice
.include fixture.inc
.param vlow=0.30 vmid=0.34 vhigh=0.38

* rail, with the PMU's reference legs on it
Vdd vdd 0 dc {vdd} ac 1

* hold state: en and hold high, track low
Ven en 0 {vdd_dig}
Vtrack track 0 0
Vhold hold 0 {vdd_dig}

* one IP for each held input, each with its own bias leg, source and load
Xpmulow vdd en ibiaslow pmu_leg
Vslow vslow 0 {vlow}
Rslow vslow vinlow 1meg
* trim[5:0] low: the untrimmed IP
Xlow vdd 0 ibiaslow vinlow en track hold 0 0 0 0 0 0 voutlow abide_hold
CLlow voutlow 0 10p

Xpmumid vdd en ibiasmid pmu_leg
Vsmid vsmid 0 {vmid}
Rsmid vsmid vinmid 1meg
Xmid vdd 0 ibiasmid vinmid en track hold 0 0 0 0 0 0 voutmid abide_hold
CLmid voutmid 0 10p

Xpmuhigh vdd en ibiashigh pmu_leg
Vshigh vshigh 0 {vhigh}
Rshigh vshigh vinhigh 1meg
Xhigh vdd 0 ibiashigh vinhigh en track hold 0 0 0 0 0 0 vouthigh abide_hold
CLhigh vouthigh 0 10p

* Held DC points
* hn floats in hold, so each hold node gets its DC value through 1 TH from a source at its
* input. The top-level node xlow.hn is the flattened name of hn inside Xlow, so the inductor
* reaches the IP without a port. With C_H it resonates near 0.1 Hz, so at 10 Hz its admittance
* is 1.3e-4 of the hold capacitor's and less above, and hn floats over the band.
Vheldlow heldlow 0 {vlow}
Lheldlow heldlow xlow.hn 1T
Vheldmid heldmid 0 {vmid}
Lheldmid heldmid xmid.hn 1T
Vheldhigh heldhigh 0 {vhigh}
Lheldhigh heldhigh xhigh.hn 1T

.ac dec 50 10 1meg

.control
set wr_singlescale
set wr_vecnames
run
let fixture_inductance = real(v(vdd)) * 0 + @lheldmid[inductance]

* hn's capacitance at mid input, read at 1 kHz from the mid hold node's source with the
* inductor made small, because an extracted sampler's devices are renumbered
alter @lheldmid[inductance] = 1e-9
alter @vdd[acmag] = 0
alter @vheldmid[acmag] = 1
ac lin 1 1k 1k
let cap = -imag(i(vheldmid)) / (2 * pi * 1k)
set hold_cap = $&cap
setplot ac1
let hold_cap = real(v(vdd)) * 0 + $hold_cap
wrdata psrr.dat v(vdd) v(voutlow) v(voutmid) v(vouthigh) hold_cap fixture_inductance
.endc
.end
