# abide-hold

abide-hold is a 0.5 V sample-and-hold buffer on IHP SG13G2 for the maximum-power-point tracker of
an energy-harvesting PMU. On each enable it wakes from power-down, samples the divided
open-circuit voltage of the harvesting cell (0.30 to 0.38 V) onto a 2 pF hold capacitor and
drives the held value into the converter's comparator (10 pF) while the cell is loaded. It draws
under 400 nW awake and under 1 nA asleep, and flags ready 100 us after enable. A six-bit offset
trim, set once in production and kept in the PMU's one-time-programmable register, takes the held
error from about 13 mV to about 2 mV (|mean| + 3 sigma at tt).

The buffer is a three-stage reversed nested Miller OTA after Kulej and Khateb ("A 0.3-V 98-dB
Rail-to-Rail OTA in 0.18 um CMOS"), with a non-tailed bulk-driven pMOS input pair and a class-AB
output, on sg13_lv devices from the 0.5 V always-on rail. A pMOS T-switch samples onto a cap_cmim.
A signed current DAC, a MOS-only M-2M ladder after Bult and Geelen ("An Inherently Linear and
Compact MOST-Only Current Division Technique"), adds the trim current into the first stage's mirror.
A SystemVerilog sequencer on the PMU's 100 kHz clock runs the conversion.

## Block diagram

```
                 vdd 0.5 V                       en  track  hold    (1.2 V logic from the sequencer)
                    |                             |    |     |
 vin --[S1]--+--[S2]--+ hn --(+) input --n1-- second --n2-- output --+-- vout --> comparator, 10 pF
             |        |           stage   |    stage         stage    |
            mid      C_H 2 pF    (-)------|-----------------------------+
             |                    |       +--C_C2--n2    n1--C_C1--vout
             +--[S3]--------------+-- vout (hold: mid tied to vout)
                                  ^
 ibias 10 nA --> bias mirror --> vbn, vbp --> trim DAC --> nd or n1     trim[5:0] (1.2 V, static)
```

The ports are `abide_hold vdd vss ibias vin en track hold trim[5] trim[4] trim[3] trim[2] trim[1]
trim[0] vout`, and every bench of a specification row ties the trim pins low, the untrimmed IP. The OTA is a unity-gain follower
in every state, so the inn wells of M2A/B are vout. The hold node hn is the n-well of the replica
MR2, which sets the M2 gates, so hn sees no gate leakage and only that well's junctions.

ibias takes the PMU's 10 nA reference, sourced into the pin, within 9.1 to 10 nA: below 9.1 nA the
gbw row misses its limit at slow (U3 in `doc/design_review.rst`), and no run takes ibias above
10 nA. Asleep the bias clamps ibias to vss, so the PMU must switch its reference off while en is
low; a reference left on flows through the clamp into vss and counts in the power-down current
(sleep_current, at most 1 nA).

## Results

Both drawn leaves, the OTA and the sampler with its hold capacitor, are simulated from their
layouts (`build/layout/ota.gds` and `build/layout/sampler.gds`, extracted by signoff with Magic)
in every bench of `signoff/abide_hold.toml`, and `abide_hold.spice` adds the junction
capacitance of the three signal wells (inp, inn and mid), which the extraction does not give. So
rows from the openloop and bulk benches are on the extracted OTA alone, the sampler's row on the
extracted sampler alone, `macro_held_error` on the whole extracted macro (Hard macro, below), and
every other transistor row on the two extracted leaves. The `model_*` rows other than
`model_wake` are figures of the real-number model, characterised from those same two netlists at
each corner, while `model_wake` compares the model with them. The logic rows come from the
sequencer's RTL, and the flow rows from its routed netlist.

Runs: **sign-off** is `make signoff` (`signoff run` on `signoff/ota.toml`,
`signoff/ota_unmarked.toml`, `signoff/sampler.toml`, `signoff/macro.toml` and
`signoff/abide_hold.toml`, every row at each corner that it names, 30-sample mismatch runs at
tt); **corners** is `make corners` (every bench at tt, slow and fast without mismatch); **mc** is
`make mc`. The same commit gives the same figures in each, because every seed is fixed. Where a
row has several inputs, the worst is given.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| awake_power | at most 400 nW | 230.2 nW | (193.2) | (259.3) | sign-off |
| awake_power_mc, every sample of 30 | at most 400 nW | 245.0 nW | | | sign-off |
| sleep_current | at most 1 nA | 0.195 nA | (0.005) | (8.05) | sign-off |
| dc_gain | at least 70 dB | 86.1 dB | 86.0 dB | 79.1 dB | sign-off |
| phase_margin | at least 45 deg | 78.3 deg | 83.8 deg | 71.2 deg | sign-off |
| gbw | at least 25 kHz | 31.8 kHz | 27.4 kHz | 34.1 kHz | sign-off |
| wake_time, to within 2 mV of vout 200 us after en rises | at most 120 us | 68.4 us | 92.0 us | 87.7 us | sign-off |
| held_error, abs(mean) + 3 sigma | within 25 mV | 12.1 mV (30) | | | sign-off |
| held_error, 200 samples at tt | within 25 mV | 13.7 mV | 13.7 mV (30) | 14.5 mV (30) | mc |
| function_typ, vin 0.34 V | within 25 mV | 0.85 mV | | | sign-off |
| function_corners | within 25 mV | 1.19 mV | 2.93 mV | 3.24 mV | sign-off |
| dc_gain_typ (stretch) | at least 80 dB | 86.1 dB | | | sign-off |
| droop (stretch), tt models at 70 C and 0.525 V | at most 20 mV over 1 ms | 2.77 mV | | | sign-off |
| model_wake, model against transistors | within 15 % | 5.3 % | (3.8 %) | (5.4 %) | sign-off |
| logic_bench, failed checks | 0 | 0 | | | sign-off |
| flow_setup_slack, slow and fast Liberty | at least 0 ns | 6999 ns | | | sign-off |
| flow_hold_slack, slow and fast Liberty | at least 0 ns | 0.106 ns | | | sign-off |
| flow_violations | 0 | 0 | | | sign-off |

The awake power and sleep current in brackets are outside the specification's conditions (it sets
both at tt and 27 C), and the sign-off reads them because the supply bench runs at every corner
for the sleep forward bias. At the fast corner (70 C) the power-down current is 8.05 nA, nearly
all of it the leakage of the short series switches and clamps (see Power-down). The model's wake
error in brackets is read at slow and fast too, though the specification holds it at tt alone.

Rows of the project's own configuration, from the design review:

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| eta_measured | at least 0.1 | 0.207 | 0.196 | 0.228 | sign-off |
| junction_areas | at least 1 um2 | 1.36 um2 | | | sign-off |
| low_end_flat | at most 0.5 dB | 0.028 dB | 0.035 dB | 0.008 dB | sign-off |
| gain_margin | at least 6 dB | 12.1 dB | 13.0 dB | 11.1 dB | sign-off |
| sleep_forward_bias, settled sleep state | at most 230 mV | 62.1 mV | 115.6 mV | 47.2 mV | sign-off |
| awake_forward_bias | at most 230 mV | 178.4 mV | 151.3 mV | 202.6 mV | sign-off |
| awake_forward_bias_mc, mean + 3 sigma of 30 | at most 230 mV | 185.2 mV | | 209.2 mV | sign-off |
| track_residue | within 1.5 mV | -0.044 mV | -0.177 mV | -0.105 mV | sign-off |
| ready_time | at most 120 us | 100 us | 100 us | 100 us | sign-off |
| ready_after_settle | at least 0 us | 31.6 us | 8.1 us | 12.3 us | sign-off |
| droop_fast, worst of vin 0.30 and 0.38 V | at most 20 mV over 1 ms | | | 6.73 mV | sign-off |
| hold_well_leakage, vin 0.30 V | at most 20 pA | 0.0017 pA | 0.00006 pA | 0.39 pA | sign-off |
| noise_share (stretch) | at most 1 mV, 3 sigma | 1.87 mV | 1.72 mV | 2.08 mV | sign-off |
| model_own_wake, worst of vin 0.30 and 0.38 V | at most 120 us | 74.5 us | 93.6 us | 83.9 us | sign-off |
| model_ready_after_settle | at least 0 us | 25.5 us | 6.4 us | 16.1 us | sign-off |
| model_held_error_low, vin 0.30 V | within 25 mV | 1.20 mV | 3.09 mV | 2.70 mV | sign-off |
| model_held_error_high, vin 0.38 V | within 25 mV | 1.25 mV | 1.37 mV | 3.32 mV | sign-off |
| model_droop, worst of vin 0.30 and 0.38 V | at most 20 mV over 1 ms | 1.14 mV | 0.83 mV | 7.21 mV | sign-off |
| model_wake_after_10us, model against transistors | within 15 % | 2.6 % | | | sign-off |
| model_wake_after_100us, model against transistors | within 15 % | 2.6 % | | | sign-off |
| trim_dac_power, code 0 | at most 5 nW | 2.46 nW | 1.93 nW | 3.27 nW | sign-off |
| trimmed_held_error_typ, abs(mean) + 3 sigma of 30 | within 5 mV | 1.75 mV | | | sign-off |
| trimmed_held_error_corners, abs(mean) + 3 sigma of 30 | within 8 mV | | 5.09 mV | 6.19 mV | sign-off |
| trim_code_margin, largest abs(code) of 30 | at most 29 | 8 | 10 | 8 | sign-off |
| model_trimmed_held_error_low, vin 0.30 V | within 5 mV | 0.27 mV | | | sign-off |
| model_trimmed_held_error_high, vin 0.38 V | within 5 mV | 0.32 mV | | | sign-off |
| model_trim_against_transistors | within 1 mV | 0.08 mV | | | sign-off |

Rows of the drawn leaves' and the macro's configurations, each on its own extracted netlist:

| Row | Configuration | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|---|
| phase_margin (locked), OTA alone | `signoff/ota.toml` | at least 45 deg | 78.3 deg | 83.8 deg | 71.2 deg | sign-off |
| phase_margin (locked), OTA alone without Activ's no-fill marking | `signoff/ota_unmarked.toml` | at least 45 deg | 78.2 deg | 83.7 deg | 71.1 deg | sign-off |
| trim_monotonic, smallest step of the code sweep | `signoff/ota.toml` | at least 0 mV | 0.77 mV | 0.69 mV | 0.79 mV | sign-off |
| trim_step, largest step of the code sweep | `signoff/ota.toml` | at most 1.2 mV | 1.12 mV | | | sign-off |
| trim_range_down, code 0 to -31 | `signoff/ota.toml` | at least 21.5 mV | 26.8 mV | 24.0 mV | 31.4 mV | sign-off |
| trim_range_up, code 0 to +31 | `signoff/ota.toml` | at least 21.5 mV | 31.3 mV | 27.7 mV | 36.8 mV | sign-off |
| switch_resistance, S1 and S2 in series, worst of vin 0.30 and 0.38 V | `signoff/sampler.toml` | at most 1.8 MOhm | 0.142 MOhm | 1.236 MOhm | 0.026 MOhm | sign-off |
| macro_held_error, whole macro, worst of vin 0.30 and 0.38 V | `signoff/macro.toml` | within 25 mV | 1.17 mV | 2.93 mV | 3.07 mV | sign-off |

The droop over 1 ms at the fast corner (0.525 V, 70 C) is 6.86 mV at vin 0.38 V, where hn falls,
and 2.11 mV at 0.30 V, where it rises. hn floats in hold, and three currents of the models meet
there. The dummy switch Sd is on in hold with its gate at 0 V and its channel at hn, so its gate
oxide passes a current out of hn that grows with hn (22.6 pA at 0.38 V, 12.6 pA at 0.30 V, fast).
MR2's source junction on hn, forward-biased by sp - hn, and the gate overlap of S2, whose gate is
at vdd, feed current in, and they grow as hn falls (8 pA at 0.38 V, 20 pA at 0.30 V). These
figures come from a DC run in the hold state with a sense source on every terminal of hn (a
study deck outside the project's benches, schematic cells and the fast corner's models),
against the circuit before the source rail sp was lowered, which cut MR2's part by a third. On
typical models at the same supply and temperature the droop is 2.76 mV (stretch row `droop`,
vin 0.30 V). The junction of MR2's drawn well to the substrate leaks another 0.39 pA at 70 C by
the kit's diode model, an estimate read with ngspice's gmin lowered to 1e-18 S (leakage bench,
fast corner). The extracted netlist has no well diodes, so the droop runs leave it out.

The forward bias in hold is largest at fast with vin 0.30 V. The pMOS sources of the input stage
sit on sp, 22 to 23 mV below vdd at every corner (see Power-down), so MR2's junction on hn sits at
sp - vin, 203 mV at fast, and a negative offset takes the M2A/B junctions on vout a little
further: 209.9 mV at mean plus three sigma of 30 samples, and 209.2 mV in the largest of 30
samples of `make mc`.

### Power-down

Power-down is plain gating, and every node of the OTA has a defined voltage while asleep. Gate
nodes go to the rail that turns their devices off: n1, nd and n2 to vss, vbp, vg1, vg2 and n7 to
vdd. A node between a long device and its series switch (ns under MC1 and MC2, s8 under M8, s10
under M10, s12 under M12, and the source rail sp) goes to vdd, so the long device sees no voltage
and only the short switch stands across the supply. A DC run of single kit devices at zero drive with
0.5 V across (a study deck outside the project's benches, tt models) reads 81 pA for a 2/50 device and 110 pA for a 1/6.25 one at tt, against 14 pA
for a 1/0.13 switch, so a clamp to vss there would have cost more than the switch saves. The
pMOS clamps take the 1.2 V en and are hard off while awake. The nMOS clamps take their block's
0.5 V enb, and the two on n1 and nd are identical, so their leakage while awake, 3.5 and 3.8 pA at
tt and 148 and 157 pA at fast, cancels through the M3/M4 mirror to about 9 pA, 0.05 mV of offset.
The second stage lost its series switch, because with n1 and n2 clamped to vss M6 sees no
voltage. Each clamp is 0.5/0.13 um.

The trim DAC is gated the same way. Asleep its ladder's gates are on vbp, which goes to vdd, and
its sum and dump nodes are clamped to vdd by pMOS on en, so every node above its two short power-down
switches (Mst and Msd, 0.15/0.13 um on en) sits at vdd and only those two have the rail across
them. The node between Mst and the sign switches follows nd or n1 to vss. The supply bench lists
the sleep voltage of every DAC node, from the copy built from the block schematics.

The supply bench starts from the sleep operating point and reads the sleep current in the 19 us
before en rises, which is the settled state, and refuses a current that moves there. No run of
the sign-off, `make corners` or `make mc` falls back to a transient operating point. The clamp
currents come from the copy of the circuit built from its block schematics, and the node voltages
from the IP itself (sign-off run):

| Node | Asleep | Clamp current, tt | slow | fast |
|---|---|---|---|---|
| vbn | vss | 0.75 pA | 0.10 pA | 8.7 pA |
| ibias | vss | 17.4 pA | 0.21 pA | 826 pA |
| vbp | vdd | 4.6 pA | 0.90 pA | 26 pA |
| s12 | vdd | 14.0 pA | 0.15 pA | 580 pA |
| sp | vdd | 6.2 pA | 0.25 pA | 228 pA |
| vg1, vg2 | vdd | 3.7, 1.7 pA | 0.74, 0.32 pA | 22, 11 pA |
| ns | vdd | 14.2 pA | 0.17 pA | 582 pA |
| nd, n1 | vss | 8.3, 8.3 pA | 0.76, 0.89 pA | 295, 196 pA |
| n2 | vss | 15.4 pA | 1.24 pA | 455 pA |
| n7 | vdd | 0.24 pA | 0.04 pA | 1.6 pA |
| s8, s10 | vdd | 14.0, 33.8 pA | 0.15, 0.34 pA | 579, 1317 pA |
| vout (park switch) | vdd | 15.7 pA | 0.61 pA | 533 pA |
| trim DAC: tsum, dmp | vdd | 2.3, 4.1 pA | 0.02, 0.34 pA | 192, 203 pA |
| Sleep current of the IP | | 0.195 nA | 0.005 nA | 8.05 nA |

The ibias clamp carries the leakage of the PMU's own switched-off reference leg. The current
50 us after en falls is a few percent above the settled one (0.195 nA at tt), because vout and
the wells are still returning.

Two wells float asleep by design: hn, the well of MR2, and mid, the well of the sampler's
switches. They settle where their junction and gate currents balance, hn at 62, 116 and 47 mV
below vdd and mid at 46, 45 and 45 mV below vdd at tt, slow and fast. That puts MR2's source
junction at most 116 mV forward (row `sleep_forward_bias`), with 0.02 pA through it at tt and
0.9 pA at fast, so no well passes 0.23 V. At 0 C these currents are femtoamperes, and the supply
bench gives the two wells start hints for Newton's method, which converges to the same state from
other starts.

The held sample is not kept while en is low. The asleep bench (`make corners`) takes the IP to
ready, drops start and reads hn and vout for 1 ms with en low: vout parks at vdd within 10 us at tt
and fast and within about 100 us at slow, and hn steps up by 8 to 10 mV as en falls. It then
stays within about 2.5 mV of that over 1 ms at tt and slow, while at fast (70 C) it climbs
towards its sleep level near vdd, by 22 to 24 mV after 100 us and 90 to 150 mV after 1 ms.
Every conversion therefore starts with track.

The nMOS Msp (1/50 on en, deep in triode) feeds sp from vdd and drops 22 to 23 mV at 80 nA at every
corner, so the source-to-well junctions of the bulk-driven devices stay further from 0.23 V. vg1
and vg2 follow sp through the replicas MR1 and MR2, so the stage's currents do not change and
MC1 and MC2 keep equal drain voltages.

### Supply current by branch

The supply bench also builds the circuit from its block schematics, with a sense source in each
block's supply, and prints each branch's current in the same awake window (sign-off run). Every
stage current is a count of equal units of the 10 nA bias.

| Branch | Units | tt | slow | fast |
|---|---|---|---|---|
| Bias, with the ibias pin | 2 x M11, 2 x M12/M13 | 20.1 nA | 18.5 nA | 20.9 nA |
| Input stage | MR1, MR2, 2 x M1, 2 x M2 | 79.2 nA | 71.0 nA | 74.0 nA |
| Second stage | 6 x M13 in M5 | 60.8 nA | 54.6 nA | 65.3 nA |
| Output M7/M8 | M9/8 | 33.2 nA | 29.4 nA | 36.2 nA |
| Output M9/M10 | 4 x M6 in M10 | 261.5 nA | 228.5 nA | 289.7 nA |
| Sampler drivers | | 0.03 nA | 0.01 nA | 1.13 nA |
| Trim DAC, code 0 | 14 ladder units | 4.92 nA | 4.07 nA | 6.22 nA |
| Awake power of the IP | | 230.2 nW | 193.2 nW | 259.3 nW |

### Wake-up

The bias sets the wake-up. When en rises, vbn charges the gates of the eight 1/50 units of M11,
M12, MC1 and MC2 from the 10 nA of ibias, and is within 2 mV of its final value 28 to 35 us after
en over the three corners (cycle bench, vin 0.30 V). vbp, vg1 and vg2 start from vdd, where their
clamps held them, and are pulled down by M12, MC1 and MC2 once vbn arrives: vbp settles 33 to
58 us after en and vg1 and vg2 39 to 64 us after en. Until the replicas conduct, M1 and M2 are off,
n1 stays near vss and M10 off, so vout stays within 35 mV of its parked vdd. It then slews once
down to hn, which is tracking vin: it leaves vdd 12 to 56 us after en and is within 2 mV 52 to
75 us after en at vin 0.30 V. At slow with vin 0.38 V the slew ends in a slow first-order tail,
and wake_time reads 92.0 us there, with 8.1 us left before ready rises at 100 us. At fast with
vin 0.38 V the last excursion is the step when track falls at 80 us (87.7 us).

The clamps cost the wake-up about 8 us at tt and 14 us at slow against the earlier circuit whose
nodes floated asleep, because vg1 and vg2 now start from vdd and are discharged by the 10 nA
replica sinks. We added no start-up boost, because the worst margin to ready is still 8.1 us and
the bias is settled before the sample at every corner.

### Held error

The held error is budgeted at abs(mean) + 3 sigma. The offset rests on four matched groups, each
referred to the gate of M2 and then divided by eta to the body, with the kit's mismatch of
2.2 mV um (pMOS) and 3.9 mV um (nMOS):

| Group | Areas | Gate sigma |
|---|---|---|
| MR2 against M2A + M2B | 26.7 and 80 um2 | 0.49 mV |
| M1A + M1B against MR1 | 192 and 64 um2 | 0.32 mV |
| Loads M3A + M3B against M4A + M4B | 200 and 200 um2 | 0.39 mV |
| Sinks MC1 against MC2 | 100 and 100 um2 | 0.55 mV |
| Sum | | 0.89 mV |

With eta = 0.207 this is 4.3 mV of sigma at the body, 12.9 mV at 3 sigma. The 200-sample run
(mc) reads 3.9 to 4.1 mV of sigma at tt:

| Corner | vin | Samples | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|---|
| tt | 0.30 V | 200 | 1.30 mV | 3.90 mV | 12.98 mV |
| tt | 0.38 V | 200 | 1.32 mV | 4.12 mV | 13.69 mV |
| slow | 0.30 V | 30 | 2.09 mV | 3.89 mV | 13.75 mV |
| slow | 0.38 V | 30 | 0.46 mV | 4.09 mV | 12.72 mV |
| fast | 0.30 V | 30 | 2.17 mV | 3.36 mV | 12.25 mV |
| fast | 0.38 V | 30 | 2.58 mV | 3.97 mV | 14.48 mV |

The run before the trim DAC read 4.1 to 4.4 mV of sigma at tt and 16.8 mV at worst. The drawn OTA
now holds the DAC's 42 devices, so each seed draws the mismatch of a different set of devices in
another order, and 200 samples resolve sigma to about 5 %. Of the systematic terms below only the
offset at fast moved, by 0.2 mV, which is the DAC's leak into nd at code 0 (sign-off run).

The sigma is a few percent above that of the circuit before the clamps and the split bias units
(3.9 to 4.1 mV). A 200-sample DC run of the follower's offset on the schematic at tt (a deck outside
the project's benches, run once) gives 3.99 mV of sigma with the split units, 4.24 mV with single
2/50 devices and 3.94 mV with the pMOS sources on vdd, so neither change adds mismatch that such a
run resolves (about 5 % of sigma for 200 samples).

The mean is the sum of the systematic terms, which the model bench measures at zero mismatch in
its hold runs (`model/decks/ip_hold.sp` at 0.30 and 0.38 V, extracted OTA and sampler, sign-off
run). Each is given at 0.30 / 0.38 V:

| Term | Budget | tt | slow | fast |
|---|---|---|---|---|
| Systematic offset, vout minus hn in hold | in the 15 mV of offset | +1.10 / -0.24 mV | +2.98 / +0.27 mV | +0.57 / -0.68 mV |
| Pedestal, the step of hn as track falls | 3 mV | +0.16 / +1.72 mV | +0.12 / +1.13 mV | +1.73 / +5.45 mV |
| Droop of hn over 200 us of hold | 2 mV | -0.06 / -0.24 mV | -0.01 / -0.04 mV | +0.49 / -1.49 mV |
| Sum | | 1.20 / 1.24 mV | 3.09 / 1.37 mV | 2.79 / 3.28 mV |
| Held error at zero mismatch (hold bench) | | 1.17 / 1.19 mV | 2.93 / 1.29 mV | 2.73 / 3.24 mV |

The droop term is the leak of the hold node. At fast with vin 0.38 V the gate oxide of the dummy
Sd draws current out of hn (see the droop figures above), which takes 1.5 mV over 200 us, inside
its 2 mV share. At the same corner and input the pedestal is 5.4 mV, nearly twice its share, and
the held error stays at 3.2 mV only because the droop and the negative offset take back 2.2 mV of
it. The sampler alone, with vout held at hn by an ideal buffer, gives 3.9 mV there (sampler
bench, Sampler layout below), so most of the pedestal is the switches' own charge and the rest
comes with the OTA's answer as track falls; its cause has not been studied further. The leakage of the
n1 and nd sleep clamps while awake, 3.5 and 3.8 pA at tt and 148 and 157 pA at fast (supply
bench, sign-off run), acts like a trim current on the first stage, and because the two clamps
are alike it cancels through the mirror to 0.3 pA at tt and 9 pA at fast, about 0.05 mV. The
tracking residue is -0.18 mV at worst (cycle bench, slow, vin 0.30 V). The whole budget:

| Term | Budget | Figure |
|---|---|---|
| Offset, 3 sigma | 15 mV | 12.4 mV at worst (3 x 4.12 mV, tt, vin 0.38 V, mc) |
| Pedestal, droop over 200 us, systematic offset, tracking residue | 3 + 2 + 1.5 mV | 2.58 mV at worst, the mean of the mc run (fast, vin 0.38 V) |
| Awake leak of the n1 and nd clamps | | 0.05 mV at fast, in the mc figure |
| Finite loop gain | 0.1 mV | 0.04 mV at 79 dB, in the mc figure |
| Offset, pedestal, droop, residue, leak and loop gain together | 21.6 mV | 14.5 mV at worst, abs(mean) + 3 sigma (mc) |
| Noise, 3 sigma | 1 mV | 2.1 mV at worst, an estimate from .noise (noise bench) |
| Reserve | 2.4 mV | |
| Sum | 25 mV | 16.6 mV with the noise added in full |

The output noise is twice its share. It is the follower's noise over 1 Hz to 10 MHz in hold with
10 pF, an estimate from `.noise` (ngspice has no periodic noise analysis), plus the kT/C of the
hold node, whose capacitance in hold the bench reads at 1 kHz: C_H with the devices and wiring on
hn, 2.12 pF at tt and 1.94 to 2.31 pF over the corners, so 0.12 to 0.15 mV at 3 sigma (sign-off
run). Most of it is a floor of about 2.5 uV per root hertz up to 30 kHz from the
input stage and bias, since the bulk-driven pair's transconductance is only eta times a gate's and
the replicas add their noise at the pair's gates (1.75 to 2.10 mV over the corners, sign-off
run). Four times the input-stage current, with C_C1 four times larger to keep the loop, brings it
only to 1.50 mV at tt for 344 nW (failure 20 has the three attempts), so we keep it and let the
reserve cover it (`noise_budget` in `signoff/pending`).

### Offset trim

Nearly all of the held error is the body-referred offset of the input stage, so a trim current
into the first stage's nMOS mirror takes most of it away. The DAC (`cells/trim_dac.spice`) adds
current into nd or into n1, which moves the follower's offset by I / g_m1 with g_m1 about
0.17 uA/V at tt: 0.15 nA for each 0.9 mV step. Currents that small are not drawn as single long
devices. A MOS-only M-2M ladder divides the current of 14 equal 0.8/5 um pMOS units with their
gates on vbp, which is exact in weak inversion while every branch's drain is saturated. One unit
is a fifth of the bias pMOS (4/5 um at 10 nA) and the ladder looks like two units, so it takes
4.9 nA from vdd at tt (2.46 nW, row `trim_dac_power`), and its branches carry I/2 to I/32.
Each bit steers its branch into the sum, through two 0.15 um nMOS on the 1.2 V trim level, or
into a dump to vss through a pMOS on the same pin. The sign then sends the sum into n1 (trim[5]
high) or nd (trim[5] low). The code is sign and magnitude:

| Pin | Meaning |
|---|---|
| trim[5] | sign: low steers into nd and raises vout, high steers into n1 and lowers vout |
| trim[4] to trim[0] | magnitude, trim[4] the most significant bit, 16 steps |
| all low | untrimmed (code 0), the state in which every row of the specification is judged |

The trim pins are static 1.2 V levels from the PMU's one-time-programmable register. trim[5]
high with a zero magnitude (-0) is a valid code a step's fraction from +0.

The step is set by I_trim / g_m1, and since both follow the bias, it grows as the absolute
temperature. The trim current also moves M2's current by up to a third, and g_m1 with it, so the
steps grow toward positive codes. The code sweep (`benches/trim_sweep.sp` on the extracted OTA,
an operating point of the follower at 0.34 V at each of the 64 codes, sign-off run) reads:

| Figure | tt | slow | fast |
|---|---|---|---|
| Mean step | 0.94 mV | 0.83 mV | 1.10 mV |
| Smallest step (row `trim_monotonic`, at least 0) | 0.77 mV | 0.69 mV | 0.79 mV |
| Largest step (row `trim_step` at tt, at most 1.2 mV) | 1.12 mV | 0.98 mV | 1.38 mV |
| Range from code 0 down to -31 | 26.8 mV | 24.0 mV | 31.4 mV |
| Range from code 0 up to +31 | 31.3 mV | 27.7 mV | 36.8 mV |

The range must cover abs(mean) + 4 sigma of the untrimmed held error, 21.4 mV at worst (fast,
vin 0.38 V, 30 samples of make mc before the DAC was added), which rows `trim_range_down` and
`trim_range_up` hold at 21.5 mV at every corner. The step limit holds at tt: at the fast corner's
70 C the largest step, at the top of the range, is 1.38 mV. Both ends cannot be met at once with
one linear code, because the range shrinks at 0 C as the step grows at 70 C.

Production test finds the code once, at 27 C, 0.5 V and vin 0.34 V. It runs a full conversion
at code 0 and reads the sign of vout minus vin, which sets the sign bit so that the trim opposes
the error. It then sets trim[4] to trim[0] in turn and keeps each bit while the comparator still
answers as at code 0, six conversions in all, and writes the code into the PMU's register. The
trim bench (`benches/trim.py`) does the same on each mismatch sample, on the corner's process,
then reads the held error with that code at the corner's own supply and temperature, at 0.30
and 0.38 V with the input stepped down 20 % after sampling as in the hold bench. Each conversion
is its own ngspice run with the same header and netlist, so it keeps the sample's mismatch,
because the co-simulated sequencer can't be run twice in one ngspice process. A sample takes
about 30 s of one core.

The mc run (`make mc`: 200 samples at tt, 30 at slow and fast, the same seeds as the hold runs,
so each sample's untrimmed and trimmed figures are of the same circuit) reads, in mV:

| Corner | vin | Untrimmed mean | sigma | abs(mean) + 3 sigma | Trimmed mean | sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|---|---|---|
| tt | 0.30 V | 1.30 | 3.90 | 12.98 | 0.45 | 0.51 | 1.97 |
| tt | 0.38 V | 1.32 | 4.12 | 13.69 | 0.43 | 0.54 | 2.04 |
| slow | 0.30 V | 2.09 | 3.89 | 13.75 | 0.53 | 0.74 | 2.76 |
| slow | 0.38 V | 0.46 | 4.09 | 12.72 | -1.17 | 0.78 | 3.50 |
| fast | 0.30 V | 2.17 | 3.36 | 12.25 | 3.69 | 0.52 | 5.26 |
| fast | 0.38 V | 2.58 | 3.97 | 14.48 | 4.36 | 0.61 | 6.19 |

The worse of the two inputs, which the rows judge, reads 2.10, 5.09 and 6.19 mV at tt, slow and
fast (at slow its sign changes between the two inputs, so its sigma is twice theirs). The largest
code magnitude is 12 of 200 samples at tt, 10 at slow and 8 at fast, far from the ends.

The trimmed error is not centred on zero: the search leaves up to one step of the first error's
sign, it runs at a constant 0.34 V while the read steps the input down, and at the fast corner the offset moves between 27 C, where the code is found,
and 70 C. The sign-off's rows over 30 samples read 1.75 mV at tt (row `trimmed_held_error_typ`,
within 5 mV) and 5.09 and 6.19 mV at slow and fast (row `trimmed_held_error_corners`, within
8 mV), at abs(mean) + 3 sigma of the worse of the two inputs. The largest code magnitude over
30 samples of the sign-off is 8 at tt, 10 at slow and 8 at fast (row `trim_code_margin`, at most
29).

The DAC is off while asleep with every node defined (Power-down), and awake its leaks stay small
against a step. A bit that is off leaves its nMOS pair's upper device 0.13 V under its source at
the fast corner (4.5 pA), and the switches on the 1.2 V levels are the kit's smallest, because
their gate oxide leaks into the branches: a bit that is on gains about 12 pA at the fast corner,
6 % of a step (failures 32 and 33, study decks outside the project's benches). At code 0 the DAC moves the offset
by less than 0.01 mV at tt and 0.2 mV at fast against the OTA without it (an operating point of
the follower on the schematic, a study deck outside the project's benches). Its capacitance on
n1 and nd and its noise are in every bench, because the OTA's netlist and layout hold it.

### Supply rejection

The rail is the PMU's always-on regulator, so ripple and steps on it reach vout while the IP
holds. The psrr bench runs the follower in hold with 10 pF at three held inputs and reads the
rejection from vdd to vout, -20 log10 |vout / vdd|. hn floats in hold, so each hold node gets its
DC value through 1 TH from a source at its input, which resonates with C_H near 0.11 Hz and loads
hn by about 1e-4 of C_H's admittance at 10 Hz, the bottom of the band read. `make corners`, vin
0.30 / 0.34 / 0.38 V:

| Frequency | tt | slow | fast |
|---|---|---|---|
| 10 Hz | 23.5 / 24.2 / 23.7 dB | 36.1 / 24.9 / 18.5 dB | 4.1 / 7.1 / 8.4 dB |
| 1 kHz | 24.3 / 24.2 / 24.1 dB | 28.0 / 23.4 / 18.1 dB | 24.2 / 23.8 / 23.6 dB |
| 10 kHz | 9.9 / 9.8 / 9.7 dB | 9.4 / 9.2 / 8.8 dB | 9.5 / 9.4 / 9.4 dB |
| 100 kHz | 3.9 / 4.2 / 4.4 dB | 4.7 / 4.9 / 5.2 dB | 2.9 / 3.3 / 3.6 dB |
| Worst over 10 Hz to 1 MHz | 2.1 dB at 60 kHz | 2.6 dB at 52 kHz | 1.1 dB at 63 kHz |

About 6 % of slow ripple reaches the output at tt. The rejection falls near the loop's unity-gain
frequency and is worst there, and above about 300 kHz the 10 pF load filters the ripple. At fast
and below a few hundred hertz the hold node itself follows the rail through its leakage at
70 C, so the rejection at 10 Hz is only 4 to 8 dB.

The supply_step bench steps the rail by 25 mV with 1 us edges during hold, 105 us after ready, and
back 400 us later (up first at tt and slow, down first at fast, so that each step stays within
0.475 to 0.525 V). The reference leg of the PMU steps with it. `make corners`, worst over the
three inputs:

| Figure | tt | slow | fast |
|---|---|---|---|
| Peak excursion of vout | 15.0 to 15.6 mV | 14.6 to 15.0 mV | 16.2 to 16.9 mV |
| Lasting shift of vout | 1.29 to 1.30 mV | 0.66 to 1.95 mV | 1.82 to 2.03 mV |
| Of which hn moved | 0.89 to 0.93 mV | 0.70 to 0.72 mV | 1.47 to 1.72 mV |
| Settled within 1 mV of the new value | 19.9 to 21.2 us | 22.2 to 23.1 us | 17.7 to 19.4 us |

Most of the lasting shift is charge moved onto hn through S2's gate overlap and the well
junctions, and stepping back undoes it.

### Hard macro

The IP is delivered as one hard macro, `abide_hold`, 140.8 x 177.0 um (24,923 um2), which a chip
team places and routes to. `layout/abide_hold.py` places the two drawn leaves, the OTA and the
sampler, and wires them by hand, and Magic writes its LEF abstract from the GDS (`layout/lef.tcl`).
`make macro_views` builds the leaves, the macro, its log and its LEF into `build/layout/`; GDS,
LEF and extracted netlists are never committed. `make macro` builds them and runs `signoff run
signoff/macro.toml`: zero DRC errors, an LVS match of 122 devices and 14 ports against
`cells/abide_hold_drawn.spice`, 1031 fF of extracted wiring, and the LEF check (14 pins, every
piece of metal under a PIN or an obstruction, 140.8 by 177.01 um). Its verdict is SIGNOFF PASS.

![Hard macro](doc/macro_layout.png)

The picture is written by `layout/abide_hold.py`. The OTA sits at the bottom between the rails,
and the sampler above it with its hold capacitor at the bottom, so that its hn pin lies straight
over the OTA's inp pin. Every port is a pin shape with its label on Metal3 at the macro's edge,
from the origin at the lower left corner (the script's output and the LEF):

| Pin | Direction | Layer | Edge | Position (um) |
|---|---|---|---|---|
| vss | inout, ground | Metal3 | left and right, bottom rail | y 0 to 2 |
| vdd | inout, power | Metal3 | left and right, bottom rail | y 3 to 5 |
| en | input | Metal3 | left | y 56.71 |
| ibias | input, analog | Metal3 | left | y 63.91 |
| trim[5], trim[4], trim[3] | input | Metal3 | left | y 47.57, 38.89, 33.99 |
| trim[2], trim[1], trim[0] | input | Metal3 | left | y 27.21, 20.63, 13.85 |
| vin | input, analog | Metal3 | top | x 61.11 |
| track | input | Metal3 | top | x 73.96 |
| hold | input | Metal3 | top | x 78.76 |
| vout | output, analog | Metal3 | right | y 103.11 |

vdd and vss are 2 um Metal3 rails along the bottom edge, which the chip's power grid reaches from
the left and the right, and 2 um Metal4 straps up both sides, with vss outside. Each leaf's rails
run out to the straps of their net. hn leaves the sampler on its Metal3 pin and runs down to the
OTA's inp on a Metal2 track that carries on the OTA's inp trunk, between two vss shields 0.6 um
away that carry on the OTA's shields. The only metal over it is the vss line that ties the two
shields. vout runs from
the OTA's out pin along one Metal3 line above the OTA to the OTA's inn, the sampler's vout pin
and the macro's right edge, to the right of hn's right shield, so it never crosses hn.

The macro's extraction in the sign-off run (`build/signoff/macro/netlists/abide_hold.spice`,
read with `layout/couplings.py`) gives hn 29.4 fF of wiring: 23.8 fF to vss, 2.70 fF to the M2
gates vg2, 1.19 fF to mid, 0.80 fF to sp, 0.29 fF to trackd, 0.28 fF to trackb, 0.26 fF to vout and 0.06 fF
to vdd. C_H (2 pF) and the devices on hn come on top of that. Magic gives no well capacitance,
so the macro's bench adds the junctions of the three signal wells (20.2 fF on hn, 44.4 fF on vout,
31.9 fF on mid), as `abide_hold.spice` adds them above the leaves in every other bench.
`macro_held_error` on the whole extracted macro reads 1.17, 2.93 and 3.07 mV at tt, slow and fast
(worst of vin 0.30 and 0.38 V), against 1.19, 2.93 and 3.24 mV for `function_corners` on the two
extracted leaves.

The macro and both leaves carry the kit's no-fill marking over the matched groups, MR2's well,
the compensation capacitors, the sampler's switches, C_H and hn's track between the leaves:
Activ and GatPoly on their datatype 23, and the metals and top metals on NoMetFiller (160/0),
which the kit's Metal and TopMetal fill scripts leave empty. The chip's fill supplies the
density elsewhere. The macro's densities, drawn and marked, are (the script's output):

| Layer | Drawn | No-fill | Kit's global range |
|---|---|---|---|
| Activ | 9.8 % | 24.6 % | 35 to 55 % |
| GatPoly | 9.8 % | 26.2 % | at least 15 % |
| Metal1 | 3.4 % | 26.2 % | 35 to 60 % |
| Metal2 | 3.9 % | 26.2 % | 35 to 60 % |
| Metal3 | 6.7 % | 26.2 % | 35 to 60 % |
| Metal4 | 5.9 % | 26.2 % | 35 to 60 % |
| Metal5 | 8.3 % | 26.2 % | 35 to 60 % |
| TopMetal1 | 7.6 % | 26.2 % | 25 to 70 % |
| TopMetal2 | 0.0 % | 26.2 % | 25 to 70 % |

Magic reads Activ's marking as an obstruction and extracts no capacitance to the substrate under
it, so the marked OTA extracts 902.7 fF of wiring where the same cell without that marking
extracts 953.5 fF (41.2 fF less on vss, 21.4 fF on vbn, 12.3 fF on vdd, 11.7 fF on nd, 6.8 fF on
vbp and 2.0 fF on n1; the sampler loses none). Every bench on the extracted OTA or macro
reads with that much less, which stands as a `tool:` row in `signoff/pending`. The locked phase
margin is judged again on the OTA without the marking (`signoff/ota_unmarked.toml`, built by
`layout/unmarked.py`): 78.2, 83.7 and 71.1 degrees against 78.3, 83.8 and 71.2 degrees with it.

### OTA layout

`layout/ota.py` draws the OTA as one flat cell from the kit's PCells and wires it by hand
(`doc/ota_layout.png`, written by `make gds`). The cell is 118.8 um x 90.8 um, 10788 um2, with two
blocks of device columns and a band of Metal3 bus lines between them, over no device. Every
Metal2 trunk runs in a channel between columns, so no metal above Metal1 lies over any gate, and
only the dummies carry Metal1 over theirs (a check of the drawn GDS). The logic lines (en and the
three enb nets) take the bottom of the bus band and leave their gates on the source side of each
column, beside the rails, so no channel carries both a logic trunk and nd, n1, vg1 or vg2.

![OTA layout](doc/ota_layout.png)

Its ports are Metal3 pin shapes with their labels at the cell's edges, and the kit cells' own pin
shapes are removed. vdd and vss are 1.2 um rails through the bus band from the left edge to the
right, with a pin at each end; en, ibias and trim[5] to trim[0] leave at the left edge; inp, inn
and out at the top.
inp runs from MR2's well to the top edge on its own Metal2 trunk, between two vss shields that
start on the vss rail, and inn and out lie to its right. The script checks that the shields run
the whole length of inp and that no metal above Metal1 lies over the input column.

| Group | Arrangement |
|---|---|
| M2A, MR2, M2B | stacked in that order, each in its own n-well and tap (inn, inp, inn), dummies above and below |
| M1A, MR1, M1B | one vdd well, MR1 in the middle, dummies at both ends beside the well taps |
| vbn units (lower long column) | dummy, M11A, M12A, MC1A, MC2A, MC2B, MC1B, M12B, M11B, dummy: one mirrored array of 1/50 units, so M11, M12, MC1 and MC2 share one centroid with MC1 and MC2 in the middle |
| Loads (same column) | dummy, M3A, M4A, M4B, M3B, dummy, then Msp on the top row |
| Clamps of n1 and nd | side by side between two dummies in their own column, at least 9 um from any well |
| M5A to M5F with M13, M9A to M9H with M7, M10A to M10D with M6 | units in columns, the reference device in the middle, dummies at the ends |
| C_C1, C_C2 | cap_cmim, C_C1 above C_C2, top plates on n1 through TopMetal1 |
| Trim DAC ladder | one column at the left edge in one vdd well: dummy, MS0A, MS1A, MS2A, MS3A, ML0, ML2, ML4, ML3, ML1, MLT, MS3B, MS2B, MS1B, MS0B, dummy, every unit with the same Metal1 and nothing above it, each series pair placed symmetrically about ML4 |
| Trim DAC switches | below the ladder, grouped by bit, each trim pin at the middle of its bit's switches |

The script also measures two of the kit's rules on what it drew. It grows the substrate ties in
0.5 um octagonal steps, as the kit's deck does, and the farthest N+ lies 14.1 um from a tie (LU.b
allows 20 um). It prints that the n-wells of M2A and M2B are tied to inn and MR2's to inp, not to
vdd. The closest metal beside a wide line is 0.45 um on Metal1 and 0.60 um on Metal5 (0.22 and
0.24 um are needed). It computes each signal well's junction capacitance from the kit's ddnwpsub
model at 0.34 V (20.2 fF for MR2's well on hn and 2 x 22.2 fF for the M2A/B wells on vout), which
`abide_hold.spice` carries, and prints its pins and densities. Each build gives the kit's PCell
library a temporary folder of its own, so builds can run at once (signoff builds the planted
faults in parallel), and writes its GDS without time stamps, so the same source gives the same
file.

The DAC's sign switches reach nd and n1 on two adjacent bus tracks, which run side by side for
about 70 um, so the coupling between n1 and nd rose from 6.3 to 19.0 fF and n1's wiring from 52.9
to 70.6 fF. The phase margin fell by 0.6 to 0.8 degrees with the DAC.

`make core` runs `signoff run signoff/ota.toml`: zero DRC errors, an LVS match of 111 devices and
13 ports, 902.7 fF of extracted wiring, phase margins of 78.3, 83.8 and 71.2 degrees on the
extracted OTA at tt, slow and fast, and the trim DAC's code sweep (Offset trim, below). Its
verdict is SIGNOFF PASS.

### Sampler layout

`layout/sampler.py` draws the sampler, 39.4 x 68.2 um (2687 um2), in the same way. S1, S2, the
dummy Sd and S3 stand side by side in one n-well on mid, 108.9 um2 with a perimeter of 50.8 um,
whose junction to the substrate is 31.85 fF at 0.34 V by the kit's ddnwpsub model
(`abide_hold.spice` carries 31.9 fF on mid). The well tap stands beside Sd as S1 stands beside S2,
so S2 and Sd have the same neighbours. The three gate drivers sit in a well of their own on vdd
above the switches, with their nMOS over a substrate tie row. C_H is one 36.5 x 36.5 um cap_cmim
at the bottom of the cell with hn on its top plate (TopMetal1), reached through TopVia1 from a
Metal5 island, and its Metal5 bottom plate on vss, so that vss shields hn from the substrate and
the wires below. hn runs from S2 and Sd down a via stack to that island and on Metal3 under the
bottom plate to its pin at the bottom edge, with no other signal beside or over it. vin, track
and hold leave at the top edge, hn and vout at the bottom, and vdd and vss are 1 um Metal3 rails
from edge to edge. The farthest N+ lies 1.12 um from a substrate tie.

`make sampler` runs `signoff run signoff/sampler.toml`: zero DRC errors, an LVS match of 11
devices and 7 ports, 44.7 fF of extracted wiring, and the project's row `switch_resistance` on the
extracted sampler alone (`benches/sampler.sp`: S1 and S2 in series from vin to hn with track
high, vout held at hn by an ideal buffer): 0.142, 1.236 and 0.026 MOhm at tt, slow and fast with
vin 0.30 V, against 1.8 MOhm for a 12 us track time constant. The same bench prints the sampler's
own pedestal without a row: 0.33 and 1.51 mV at tt, 0.15 and 0.84 mV at slow, 2.10 and 3.93 mV
at fast, for vin 0.30 and 0.38 V. At fast and 0.38 V that is above the pedestal's 3 mV share of
the held-error budget, on the sampler alone.

### Model

`model/abide_hold_model.sv` is a real-number SystemVerilog model of the buffer and hold for
simulation with the sequencer. Its ports are the IP's signals (vin and vout as `real`, en, track,
hold and trim[5:0] as logic). The supplies and ibias are not ports, and vdd is the parameter `VDD_V`. It
updates every 50 ns:

| State | Equation |
|---|---|
| en low | vout = VDD_V, and the bias charge drains as exp(-t / BIAS_DECAY_S) |
| en high | the bias charge rises at 1 / WAKE_DELAY_S up to 1, and vout stays at VDD_V until it is full |
| en high, bias full | vout moves towards hn + offset + code x TRIM_STEP_V at first order (TAU_FOLLOWER_S), at most SLEW_V_PER_S |
| track high | hn moves towards vin with the time constant (R_SOURCE_OHM + R_SWITCH_OHM) C_HOLD_F |
| track falling | hn steps by the pedestal |
| hold high | hn moves at the droop rate |

From a drained bias the wake-up takes WAKE_DELAY_S, and from a charge q it takes
WAKE_DELAY_S (1 - q). Offset, pedestal and droop rate are linear in hn between the two inputs at
which they were measured (VIN_LOW_V and VIN_HIGH_V), and keep their end values outside that range,
so the model never extrapolates them. The trim code is signed (trim[5] high makes it negative)
and adds code x TRIM_STEP_V to the offset. An X or Z on en, track, hold or trim makes vout NaN, and an
unknown track or hold makes hn NaN too, because the switches are then in an unknown state. Once
the controls are known again, vout is VDD_V while en is low or the bias is charging, hn restarts
from vin at the first step with track high, and a vout left unknown restarts from VDD_V. The
defaults in the file are the tt figures of the model bench.

The model bench (`model/bench.py`, a signoff command bench on the cells ota and sampler) measures
every parameter at the corner that signoff gives, from runs of the blocks through signoff's
header and netlist (the extracted OTA and sampler). No parameter is set by a run
that judges it:

| Deck | Circuit | Parameters |
|---|---|---|
| `model/decks/ota_follower.sp` | OTA alone as a follower at 0.34 V, waking, then a 5 mV step down, then en falling at 340 us | WAKE_DELAY_S and SLEW_V_PER_S from 10 % to 50 % of the last fall from vdd, TAU_FOLLOWER_S from the step's tail (50 % to 10 %), BIAS_DECAY_S from the slowest of vbn, vbp, vg1 and vg2 to within 10 % of its swing after en falls, divided by ln 10 |
| `model/decks/switch.sp` | sampler alone, 1 mV across S1 and S2 | R_SWITCH_OHM |
| `model/decks/ota_trim.sp`, at codes -16, 0 and +16 | OTA alone as a follower at 0.34 V, awake, at its operating point | TRIM_STEP_V, the offset's change from -16 to +16 divided by 32 |
| `model/decks/ip_hold.sp`, at 0.30 and 0.38 V | ota and sampler awake, a 10 mV input step while tracking, then sample and hold with the input stepped down 20 % | C_HOLD_F from the charge through the 1 MOhm source, pedestal, droop rate of hn over 200 us, offset (vout minus hn) |
| `model/decks/ip_wake.sp` | ota and sampler waking with track held high | none, the circuit that `model_wake` compares with |
| `model/decks/ip_sleep.sp`, asleep for 10 and 100 us | ota and sampler waking with track high, en and track falling together at 260 us and rising again after the sleep | none, the circuit that `model_wake_after_10us` and `model_wake_after_100us` compare with |

The bench then runs the model in Icarus (`model/tb_model.sv`). It wakes the model with track held
high like `ip_wake.sp`, puts it to sleep and wakes it again like `ip_sleep.sp`, and runs two
conversions with the sequencer at 0.30 and 0.38 V with the timing of the cycle, hold and droop
benches. The model writes its waveform as an ngspice wrdata table, so the same functions of
`benches/figures.py` read the model and the transistors: `wake_up()` for the three wake-up rows
(en to vout within 2 mV of its value 200 us later, the second wake-up for the two after a sleep),
and `cycle()`, `hold()` and `droop()` for the model's own rows. Model against transistors, both
from the sign-off run:

| Figure | tt | slow | fast |
|---|---|---|---|
| Wake-up with track high, transistors / model | 69.3 / 73.0 us | 87.8 / 91.1 us | 56.3 / 59.3 us |
| Wake-up after 10 us asleep, transistors / model | 71.2 / 73.0 us | 89.5 / 91.1 us | 57.7 / 59.3 us |
| Wake-up after 100 us asleep, transistors / model | 71.2 / 73.0 us | 89.8 / 91.1 us | 57.7 / 59.3 us |
| wake_time (sequencer), transistors / model | 68.4 / 74.5 us | 92.0 / 93.6 us | 87.7 / 83.9 us |
| Held error at 0.30 V, transistors / model | 1.17 / 1.20 mV | 2.93 / 3.09 mV | 2.73 / 2.70 mV |
| Held error at 0.38 V, transistors / model | 1.19 / 1.25 mV | 1.29 / 1.37 mV | 3.24 / 3.32 mV |
| Droop over 1 ms at 0.30 V, transistors / model | | | 2.13 / 2.12 mV |
| Droop over 1 ms at 0.38 V, transistors / model | | | 6.73 / 7.21 mV |
| BIAS_DECAY_S | 71 ns | 1.0 us | 17 ns |
| TRIM_STEP_V | 0.93 mV | 0.83 mV | 1.09 mV |
| Code that cancels the model's held error at 0.34 V | -1 | -3 | -3 |
| Held error at that code, 0.30 V, transistors / model | 0.25 / 0.27 mV | 0.63 / 0.61 mV | -0.61 / -0.56 mV |
| Held error at that code, 0.38 V, transistors / model | 0.24 / 0.32 mV | -1.22 / -1.11 mV | -0.71 / 0.07 mV |

The model's trim is linear in the code with the step measured at 0.34 V. At the fast corner and
0.38 V it misses the transistors by 0.78 mV, since it takes the step measured at 0.34 V for
every input and its droop is that of code 0; rows `model_trimmed_held_error_low` and `_high` and
`model_trim_against_transistors` judge it at tt, where the two agree within 0.08 mV.

The circuit's sleep state converges at every corner, so its wake-up runs start from it. The sleep
clamps pull every bias line to its rail as soon as en falls (vbn, vbp, vg1 and vg2 are there
within 0.25 us at tt, 3.1 us at slow and 0.1 us at fast in `ip_sleep.sp`, read from the model
bench's waveforms through `signoff sim` at each corner), so after 10 us of
sleep the bias starts cold again, and the model, whose bias drains with the measured
BIAS_DECAY_S, keeps nothing either. The review of the landed IP had read, on the circuit before
the clamps, a wake-up of 47.7 us at tt after 10 us asleep against 65.8 us for a model without
memory of sleep (a run of that circuit, not repeated on this one). What the circuit keeps now is
the hold node: the sample, about 10 mV more from the switches turning off, and a slow drift
(350.9 mV after 100 us at tt from a 340 mV sample, 367 mV at fast, in the same runs). It therefore wakes 1.5 to 2.1 us later after a sleep than from the benches'
cold start, whose hold node starts at 0 V. A cold start with hn at 0.35 V (a study deck outside
the project's benches, tt) takes 71.29 us, the same as after a sleep. The model leaves out vout's
slower return to vdd at slow, where it is still 10 mV below vdd 10 us after en falls, about 0.5 %
of the wake-up.

`make model` runs the model bench at tt and then `model/record.py`, which runs the model that the
bench characterised through a transfer (81 inputs from 0.30 to 0.38 V) and 1,000 conversions with
seeded random inputs, back to back from the previous held value, each with the input stepped down
20 % after sampling, into `build/model/record/summary.txt`. The transfer is a straight line within
the characterised range. At 0.38 V the pedestal takes hn 1.7 mV above VIN_HIGH_V, where the end
values hold, so the line bends there by about 0.01 mV. In the
record at tt (`make model`) the held error is 1.19 to 1.25 mV over the transfer and over the
1,000 conversions alike, 0.026 mV at most from a straight line, so a conversion keeps nothing
from the one before.

`logic/model_test.sv` checks the model alone in Icarus, because Verilator is two-state: X and Z on
each control give NaN, each recovery gives finite values again, hn outside the characterised
inputs gives the end values of offset, pedestal and droop, and a 2 us sleep wakes faster than a
cold start while a 200 us sleep wakes like one. The logic bench counts its failed checks.

### Sequencer and its flow

`rtl/abide_hold_sequencer.sv` runs each conversion from the 100 kHz PMU clock (see the timing in
the datasheet). start may come from a timer or comparator in another clock domain, so it passes a
two-flop synchroniser, and en and track rise at the third clock edge that sees it high, 20 to
30 us after start. rst_n clears every output at once without the clock and is released through a
two-flop reset synchroniser, whose output clears every other flop, the start synchroniser
included. With the benches' clock (rising at 5 us and every 10 us), rst_n released at 1 us and
start rising at 10 us, the reset is released at 15 us, the start synchroniser takes the edges at
25 and 35 us, and en rises at 45 us. Track falls 80 us, hold rises 90 us and ready 100 us after
en, so `ready_time` is counted from en, the IP's enable, and start to ready is 120 to 130 us.
When start falls, every output is low 20 to 30 us later.

start must stay low for at least three cycles (30 us) for en to fall before start rises again. A
shorter low is either missed, and ready then stays high on the old sample, or starts a whole new
conversion. TRACK_CYCLES, GAP_CYCLES and SETTLE_CYCLES must each be at least 1. In a
co-simulation deck rst_n must fall after time zero, because held low from the start it gives
Icarus no falling edge and the synchronisers start unknown (failure 28).

`logic/run.sh` (the logic bench, `make logic`) builds `logic/tb_sequencer.sv` in Verilator with
`-Wall` and runs the sequencer around the model. The bench keeps its own cycle count with both
synchronisers and checks every output against it, and the length of each state. It raises and
drops start at 23 points of the clock period (0.1 ns and 1 ns either side of the edge, then every
0.5 us), tries lows shorter than three cycles in every state, each of which must be ignored
entirely or give a whole new conversion, and checks that a low of exactly three cycles always
takes en low. A monitor checks at every ready that the same conversion had a whole track, gap
and settle. Ready must follow vout's settling within 2 mV, and reset is asserted in every state
and released at several phases with start low and held high. `logic/reset_test.sv` in Icarus
runs three copies of the sequencer with start X, 0 and 1 through reset and fails on any X or Z in
a flop or an output from the first assertion on. With `logic/model_test.sv` (see Model), the
bench prints the sum of the failed checks of the three as `failures`. In the sign-off run it
made 19,306 checks and 401 conversions with a settling check, and 30 of the short lows were
missed and 190 seen. It also measured the latencies that the datasheet gives: start rising to en
rising 20 to 30 us over 368 conversions, start falling to en falling 20 to 30 us over 337, and
rst_n rising to en rising with start held high 40 to 50 us over 33 releases.

`flow/run.sh` (the flow bench, `make flow`) takes the sequencer through the stock ORFS flow for
ihp-sg13g2 with the slow and fast Liberty corners (CORNERS = slow fast), a 5 % derate in
`flow/constraint.sdc`, and the track and clock-tree settings that the platform needs, on a fixed
94.6 um x 94.5 um die. It stops at the routed and filled 6_final, and then runs the flow's own
`make drc` (KLayout, deck sg13g2_minimal, about 5 s). The flow's own `make lvs` is left out
because it fails as installed. `flow/corner_timing.tcl` times the routed block once for each
corner with that corner's Liberty alone, and `flow/figures.py` prints the worst setup and hold
slack, the detailed router's violation count, the antenna count of the flow's last
check_antennas, and the flow DRC's total with its count for each rule (`drc_RULE`). The setup
slack is large because the clock is 100 kHz. Both corners use the platform's one nominal
parasitic extraction. Nothing that the flow builds is committed.

In the sign-off run the router reports no violation and the antenna check none. The flow's DRC
reports 15 markers, one for each of 15 density rules: the Activ and GatPoly fill rules (AFil.g/g1,
AFil.g2/g3, GFil.g), the global and windowed metal densities of Metal1 to Metal5 (M1.j/k to
M5.j/k, M1Fil.h/k to M5Fil.h/k) and of TopMetal1 and TopMetal2 (TM1.c/d, TM2.c/d). They stand,
because a block of 95 um can't reach a chip's density by itself: the chip's fill does that over
the whole die. No other rule fires. The synthesised block has 16 flops in 1417 um2 of cells.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, and judges
itself with it alone: only a last line of SIGNOFF PASS is signed off. Five configurations end in
SIGNOFF PASS: `signoff/ota.toml` (the drawn OTA alone, with its locked phase margin),
`signoff/ota_unmarked.toml` (the same without Activ's no-fill marking, see Hard macro),
`signoff/sampler.toml` (the drawn sampler alone), `signoff/macro.toml` (the hard macro with its
LEF) and `signoff/abide_hold.toml` (every row of the specification and the project's own, on the
two extracted leaves). `signoff/pending` keeps the project's two open items with their reasons:
the noise over its share (a stretch row), and the extraction that Magic gives under Activ's
no-fill marking (`no_fill_extraction`, a `tool:` row). The benches psrr, supply_step and asleep
have no rows, because no limit is set for their figures, so `signoff run` notes them as not run;
`make corners` runs them at the three corners for the README and the datasheet.

Each configuration plants faults in a copy of the project, and each is caught:

| Fault | Patch | Caught by |
|---|---|---|
| M2A/B and MR2 drawn in one shared n-well | `tests/faults/shared_input_well.patch` | LVS of `signoff/ota.toml` (inp and inn shorted) |
| C_C1 sized 7 x 7 um, a tenth, in schematic and layout alike | `tests/faults/small_compensation.patch` | `phase_margin` of `signoff/abide_hold.toml` (-38.0 degrees at fast) |
| The dummies beside the reference units M11A and M11B wired as two more reference units, in schematic and layout alike, so every mirrored current is about half | `tests/faults/reference_two_units.patch` | `model_own_wake`: the model, characterised from the faulty blocks, wakes in 155 us at slow |
| The hold capacitor drawn with hn on its bottom plate and vss on its top plate | `tests/faults/hold_cap_plates_swapped.patch` | LVS of `signoff/sampler.toml` (hn lacks a cap_cmim top plate) |
| The sequencer's track count one cycle short | `tests/faults/short_track.patch` | `logic_bench` (2424 failed checks) |
| The trim DAC's sign switches wired the wrong way round, trim[5] into nd and t5b into n1, in schematic and layout alike | `tests/faults/trim_sign_swapped.patch` | `trim_monotonic` of `signoff/ota.toml` (smallest step -0.98 to -1.37 mV, negative at every corner) |

## Set-up

The project needs a machine with these on its PATH: `ngspice` (45, with the kit's OSDI models),
`iverilog` and `vvp` (Icarus 13), `verilator`, `yosys` (with read_slang built in), `openroad`,
`klayout`, `magic`, `netgen`, `timeout` and `signoff`, the sign-off command installed on the
design machine. The project needs `signoff` and judges itself with it alone: only a last line of
SIGNOFF PASS is signed off. Three variables point at what is installed beside them:

| Variable | What it points at | Default in `.ci/run` |
|---|---|---|
| `PDK_ROOT` | the folder that holds the IHP SG13G2 kit as `ihp-sg13g2/` | `/opt/pdk` |
| `FLOW_HOME` | the ORFS `flow` folder, with its `Makefile` and the `ihp-sg13g2` platform | `/opt/orfs/flow` |
| `PYTHON_EXE` | a Python 3 that imports the `klayout` module, for the layout script | `python3` |

`.ci/run` checks each tool and both folders and stops with their names if one is missing, installs
`make` from Debian's packages where it is absent, and installs the Python packages that the
project imports (numpy, pytest, klayout and matplotlib) with pip. Then two commands build and judge
everything:

```
bash .ci/run      # install, then make check
make check        # tests, signoff run on each configuration, then signoff/pending
```

## Commands

| Command | What it does |
|---|---|
| `make typ` | builds the sequencer and the leaves' layouts and runs the whole circuit at typical (`signoff sim` of the hold bench at tt) |
| `make corners` | every bench that a corner bears on, at tt, slow and fast, no mismatch, into `build/corners/` |
| `make mc` | the held error with 200 samples at tt and 30 at slow and fast, for vin 0.30 and 0.38 V, untrimmed (hold bench) and at the code of the trim search (trim bench, into `build/mc/trim/`), summed up in `build/mc/summary.md` |
| `make crossings` | the openloop, cycle and supply benches at the crossing corners (`doc/crossings.rst`) |
| `make core` | builds the OTA layout and runs `signoff run` on `signoff/ota.toml` and `signoff/ota_unmarked.toml` |
| `make sampler` | builds the sampler's layout and runs `signoff run signoff/sampler.toml` |
| `make macro_views` | builds both leaves, the hard macro, its log and its LEF into `build/layout/` |
| `make macro` | builds the hard macro and its LEF and runs `signoff run signoff/macro.toml` |
| `make model` | the model bench at tt, then the model's transfer and 1,000 conversions into `build/model/record/` |
| `make logic` | the sequencer's Verilator bench around the model and the Icarus reset test, into `build/logic/` |
| `make flow` | the sequencer through the ORFS flow and its slack and violations, into `build/flow/` |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last `make signoff`, `make mc`, `make model` and `make corners`, and fails on a missing run or on runs of other sources |
| `make check` | the test command of CI: the project's tests, then `signoff run` on each configuration, then prints `signoff/pending` |

`make test` and `make signoff` run the two halves of `make check`. CI (`.ci/run`) installs what
the project uses and calls `make check`. A run on a clean clone of commit 4751994 with 8 cores
and an empty HOME took 14 min 58 s (556 tests, then the five configurations), most of it the trim
search's 90 samples in `signoff/abide_hold.toml`. `make corners` and `make crossings` fail when any row,
stretch rows too, is missed, after every corner has run. The datasheet (`doc/datasheet.rst`) is
written by `make datasheet` from the runs that it names, and is committed with its plots.

## Sizing

The input current comes from the dynamic-range equation (15) of Kulej and Khateb (section III.D),
with the range set at 55 dB. The bulk bench measures the bulk-driven device M2A at its operating
point on the extracted core at tt, with its source on sp: eta = 0.207, g_mb = 0.083 uA/V at
14.5 nA and n_p = 1.40 (sign-off run). With the figures of the core before the source rail
(eta = 0.210, g_mb = 0.085 uA/V at 14.7 nA), equation (15) asked 8.2 nA at f_GBW = 40 kHz, and
the new ones differ by under 3 %. We keep I_D1 = 15 nA because g_mb, not noise, sets the GBW here.

C_C1 was checked again against equation (5) of the same paper (section III), with C_C2 replaced by
C_C2 + C_o2. From the extraction of the core before the sleep clamps, n2 carries 35 fF of wiring to other nets and 8 fF to n1, and
the operating point adds 38 fF of M8's gate and about 20 fF of drain junctions, so C_C2 + C_o2 is
about 0.21 pF. With g_m1 = 2 g_mb = 0.17 uA/V, g_m2 = 1.4 uA/V (M6), g_m3 = 6.4 uA/V (M8 through
the 1:8 mirror) and 10 pF, equation (5) gives C_C1 = 0.33 pF for 60 degrees and 0.47 pF for
75 degrees. With 0.33 pF the schematic reads only 22 degrees at tt and 8 degrees at fast
(openloop bench, vin 0.30 V), because the equation leaves out the load of n1 and the poles at nd
and n7. C_C1 stays at 0.72 pF, which the loop-gain runs set at every corner and input for a
phase margin above 45 degrees and a gain margin above 6 dB. The design failures met on the way
are in `doc/failures.rst`, and the review findings with their tests in `doc/design_review.rst`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| openloop | `benches/openloop.sp` | dc_gain_db, lf_flat_db, gbw_khz, phase_margin_deg, loop_ugf_khz, gain_margin_db |
| bulk | `benches/bulk.sp` | eta, gmb_ua_v, gm_ua_v, id_na, np, junction_as_um2 |
| supply | `benches/supply.sp` | awake_nw; sleep_na and sleep_forward_mv in the settled sleep state, sleep_after_na 50 us after en falls, sleep_mid_forward_mv; each node's sleep voltage (sleep_NODE_mv), each clamp's current asleep (clamp_NODE_pa) and the input-stage clamps' awake (awake_clamp_NODE_pa); each branch's current (bias_na, input_na, second_na, m7_m8_na, m9_m10_na, sampler_na, trim_na) and the trim DAC's power (trim_nw) |
| cycle | `benches/cycle.sp` | settle_us, ready_us, ready_margin_us, residue_mv |
| hold | `benches/hold.sp` | error_mv, forward_mv |
| trim | `benches/trim.py` (command) | the production search on each sample and the held error at its code: code, code_abs, sign, error_low_mv, error_high_mv, error_mv (the worse of the two), untrimmed_mv (the first conversion's vout minus vin at 0.34 V and 27 C) |
| trim_sweep | `benches/trim_sweep.sp` (`signoff/ota.toml`) | over the 64 codes of the extracted OTA as a follower at 0.34 V: step_min_mv, step_max_mv, step_mean_mv, range_down_mv, range_up_mv, zero_sign_step_mv (-0 to +0), code0_offset_mv |
| macro_hold | `benches/macro_hold.sp` (`signoff/macro.toml`) | error_mv, forward_mv on the whole extracted macro, with the signal wells added; refuses a mid node that does not follow hn while tracking |
| sampler | `benches/sampler.sp` (`signoff/sampler.toml`) | r_on_mohm of S1 and S2 in series, pedestal_mv of the sampler alone |
| droop | `benches/droop.sp` | droop_mv |
| leakage | `benches/leakage.sp` | leakage_pa of MR2's drawn well, from the kit's diode model |
| noise | `benches/noise.sp` | out_noise_est_3sigma_mv, ktc_noise_3sigma_mv, total_noise_est_3sigma_mv, estimates from .noise |
| psrr | `benches/psrr.sp` (no rows) | rejection_FREQ_IN_db at 10 Hz, 1 kHz, 10 kHz and 100 kHz, worst_IN_db and worst_IN_hz over 10 Hz to 1 MHz, for each held input IN (low, mid, high: 0.30, 0.34 and 0.38 V) |
| supply_step | `benches/supply_step.sp` (no rows) | for each input and each of the two 25 mV steps of the rail in hold: the peak excursion of vout, its lasting shift, the time to settle within 1 mV, and the lasting shift of hn |
| asleep | `benches/asleep.sp` (no rows) | vout and the change of hn from its held value after 10 us, 100 us and 1 ms with en low, vin 0.30 and 0.38 V |
| model | `model/bench.py` (command) | wake_error_pct, circuit_wake_us, model_wake_us; wake_after_10us_error_pct and wake_after_100us_error_pct with the circuit's and the model's wake-up after each sleep; model_settle_us, model_ready_margin_us, model_error_low_mv, model_error_high_mv, model_droop_mv (worst of model_droop_low_mv and model_droop_high_mv); trim_step_mv from the follower at codes -16, 0 and +16, model_trim_code, model_trimmed_error_low_mv, model_trimmed_error_high_mv and the circuit's at the same code, trimmed_error_difference_mv; and the model's parameters (bias_decay_ns among them) |
| logic | `logic/run.sh` (command, no corners) | failures |
| flow | `flow/run.sh` and `flow/figures.py` (command, no corners) | setup_slack_ns, hold_slack_ns, violations (the router's), antenna_violations, drc_total and drc_RULE for each rule of the flow's DRC |

The conversion benches (cycle, hold, droop) run the sequencer in ngspice through d_cosim
(Icarus), with bridges at vdd_dig and 5 ns edges, vin through 1 MOhm, ibias from a kit pMOS
mirror leg that turns off with en, and 10 pF on vout. hn starts at 0 V, the far end from every
input. `benches/figures.py` reads each bench's output and prints its figures; its tests are in
`tests/test_figures.py`, `tests/test_noise_figures.py` and `tests/test_psrr_figures.py`, those of the trim search in `tests/test_trim.py`, and those of `benches/mc.py` and
`layout/rules.py` in `tests/test_mc.py` and `tests/test_layout_rules.py`, and the parallel layout builds in `tests/test_layout_builds.py`.
The pins of fresh builds of the leaves and the macro are tested in `tests/test_layout_pins.py`,
`tests/test_sampler_layout.py` and `tests/test_macro_layout.py` (which also holds the well
capacitances in `abide_hold.spice` and the macro's bench to the scripts' figures, and the drawn
netlist to the simulated one), `layout/couplings.py` in `tests/test_couplings.py`,
`layout/unmarked.py` in `tests/test_unmarked.py` and the sampler bench in
`tests/test_sampler_bench.py`. The model bench, the
model's equations and `model/record.py` are tested in `tests/test_model_bench.py`, the logic
bench's count in `tests/test_logic_bench.py`, `flow/figures.py` in `tests/test_flow_figures.py`
and the datasheet script in `tests/test_datasheet.py`.
