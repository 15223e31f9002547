# abide-hold

abide-hold is a 0.5 V sample-and-hold buffer on IHP SG13G2 for the maximum-power-point tracker of
an energy-harvesting PMU. On each enable it wakes from power-down, samples the divided
open-circuit voltage of the harvesting cell (0.30 to 0.38 V) onto a 2 pF hold capacitor and
drives the held value into the converter's comparator (10 pF) while the cell is loaded. It draws
under 400 nW awake and under 1 nA asleep, and flags ready 100 us after enable.

The buffer is a three-stage reversed nested Miller OTA after Kulej and Khateb ("A 0.3-V 98-dB
Rail-to-Rail OTA in 0.18 um CMOS"), with a non-tailed bulk-driven pMOS input pair and a class-AB
output, on sg13_lv devices from the 0.5 V always-on rail. A pMOS T-switch samples onto a cap_cmim.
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
 ibias 10 nA --> bias mirror --> vbn, vbp
```

The ports are `abide_hold vdd vss ibias vin en track hold vout`. The OTA is a unity-gain follower
in every state, so the inn wells of M2A/B are vout. The hold node hn is the n-well of the replica
MR2, which sets the M2 gates, so hn sees no gate leakage and only that well's junctions.

## Results

The OTA is simulated from its drawn and extracted layout (`build/layout/ota.gds`, extracted by
signoff with Magic) in every bench. The sampler is still its schematic, with the kit's junction
areas and estimated wire loads, and `abide_hold.spice` adds the junction capacitance of the two
signal wells of the drawn OTA, which the kit's extraction does not give. So rows from the openloop
and bulk benches are on the extracted core alone, and every other transistor row is on the
extracted OTA with the schematic sampler. The `model_*` rows other than `model_wake` are figures
of the real-number model, characterised from those same two netlists at each corner, while
`model_wake` compares the model with them. The logic rows come from the sequencer's RTL, and the
flow rows from its routed netlist.

Runs: **sign-off** is `make signoff` (`signoff run` on `signoff/ota.toml` and on
`signoff/abide_hold.toml`, every row at each corner that it names, 30-sample mismatch runs at
tt); **corners** is `make corners` (every bench at tt, slow and fast without mismatch); **mc** is
`make mc`. The same commit gives the same figures in each, because every seed is fixed. Where a
row has several inputs, the worst is given.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| awake_power | at most 400 nW | 228.0 nW | (191.4) | (254.8) | sign-off (corners) |
| awake_power_mc, every sample of 30 | at most 400 nW | 239.0 nW | | | sign-off |
| sleep_current | at most 1 nA | 0.356 nA | (0.158) | (7.85) | sign-off (corners) |
| dc_gain | at least 70 dB | 86.3 dB | 86.4 dB | 79.0 dB | sign-off |
| phase_margin | at least 45 deg | 73.6 deg | 79.8 deg | 63.4 deg | sign-off |
| gbw | at least 25 kHz | 32.4 kHz | 28.4 kHz | 35.4 kHz | sign-off |
| wake_time | at most 120 us | 60.1 us | 77.8 us | 87.9 us | sign-off |
| held_error, abs(mean) + 3 sigma | within 25 mV | 12.2 mV (30) | | | sign-off |
| held_error, 200 samples at tt | within 25 mV | 13.5 mV | 13.7 mV (30) | 14.3 mV (30) | mc |
| function_typ, vin 0.34 V | within 25 mV | 0.87 mV | | | sign-off |
| function_corners | within 25 mV | 1.25 mV | 2.48 mV | 2.85 mV | sign-off |
| dc_gain_typ (stretch) | at least 80 dB | 86.3 dB | | | sign-off |
| droop (stretch), tt models at 70 C and 0.525 V | at most 20 mV over 1 ms | 5.10 mV | | | sign-off |
| model_wake, model against transistors | within 15 % | 7.1 % | (16.6 %) | (7.9 %) | sign-off (corners) |
| logic_bench, failed checks | 0 | 0 | | | sign-off |
| flow_setup_slack, slow and fast Liberty | at least 0 ns | 6997.8 ns | | | sign-off |
| flow_hold_slack, slow and fast Liberty | at least 0 ns | 0.112 ns | | | sign-off |
| flow_violations | 0 | 0 | | | sign-off |

The awake power and sleep current in brackets are outside the specification's conditions (it sets
both at tt and 27 C). At the fast corner (70 C) the power-down current is 7.85 nA. The model's wake
error in brackets is read at slow and fast too, though the specification holds it at tt alone. At
slow the circuit's own run starts from ngspice's transient operating point (`sleep_op_slow` in
`signoff/pending`), with vout not yet parked when en rises, so its wake-up differs in shape.

Rows of the project's own configuration, from the design review:

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| eta_measured | at least 0.1 | 0.210 | 0.199 | 0.232 | sign-off |
| junction_areas | at least 1 um2 | 1.36 um2 | | | sign-off |
| low_end_flat | at most 0.5 dB | 0.029 dB | 0.037 dB | 0.010 dB | sign-off |
| gain_margin | at least 6 dB | 8.67 dB | 9.64 dB | 7.15 dB | sign-off |
| sleep_forward_bias | at most 230 mV | 159.6 mV | | | sign-off |
| awake_forward_bias | at most 230 mV | 199.9 mV | 175.1 mV | 223.4 mV | sign-off |
| awake_forward_bias_mc, every sample of 30 | at most 230 mV | 205.4 mV | 179.6 mV | 229.2 mV | sign-off at tt, mc at slow and fast |
| track_residue | within 1.5 mV | -0.050 mV | -0.122 mV | -0.121 mV | sign-off |
| ready_time | at most 120 us | 100 us | 100 us | 100 us | sign-off |
| ready_after_settle | at least 0 us | 39.9 us | 22.2 us | 12.1 us | sign-off |
| droop_fast, vin 0.30 V | at most 20 mV over 1 ms | | | 3.55 mV | sign-off |
| hold_well_leakage, vin 0.30 V | at most 20 pA | 0.0017 pA | 0.00006 pA | 0.39 pA | sign-off |
| noise_share (stretch) | at most 1 mV, 3 sigma | 1.98 mV | 1.82 mV | 2.22 mV | sign-off |
| model_own_wake, worst of vin 0.30 and 0.38 V | at most 120 us | 66.2 us | 83.5 us | 83.8 us | sign-off |
| model_ready_after_settle | at least 0 us | 33.8 us | 16.6 us | 16.2 us | sign-off |
| model_held_error_low, vin 0.30 V | within 25 mV | 1.21 mV | 2.64 mV | 2.57 mV | sign-off |
| model_held_error_high, vin 0.38 V | within 25 mV | 1.30 mV | 2.28 mV | 2.72 mV | sign-off |
| model_droop, vin 0.30 V | at most 20 mV over 1 ms | 0.43 mV | 0.25 mV | 3.34 mV | sign-off |

The droop over 1 ms is 3.55 mV at the fast corner (0.525 V, 70 C, vin 0.30 V) and 5.10 mV on
typical models at the same supply and temperature. The junction of MR2's drawn well leaks
0.39 pA at 70 C by the kit's diode model, an estimate read with ngspice's gmin lowered to 1e-18 S
(leakage bench, fast corner), against the 20 pA that the droop budget allows into hn.

The forward bias in hold is largest at fast with vin 0.30 V. There MR2's junction (on hn) sits at
vdd - vin = 225 mV whatever the offset, and a negative offset takes the M2A/B junctions (on vout)
further: 229.2 mV in the worst of 30 samples of `make mc`. A few of a larger run would pass
0.23 V at that corner. Those junctions face the driven output, not the hold node, so the cost is a
few picoamperes from the output stage, and the sources of the bulk-driven devices stay at vdd.

### Supply current by branch

The supply bench also builds the circuit from its block schematics, with a sense source in each
block's supply, and prints each branch's current in the same awake window (corners run). Every
stage current is a count of equal units of the 10 nA bias.

| Branch | Units | tt | slow | fast |
|---|---|---|---|---|
| Bias, with the ibias pin | M11, M12/M13 | 20.1 nA | 18.5 nA | 21.3 nA |
| Input stage | MR1, MR2, 2 x M1, 2 x M2 | 79.3 nA | 71.1 nA | 85.9 nA |
| Second stage | 6 x M13 in M5 | 60.9 nA | 54.6 nA | 62.6 nA |
| Output M7/M8 | M9/8 | 33.3 nA | 29.4 nA | 34.8 nA |
| Output M9/M10 | 4 x M6 in M10 | 262.2 nA | 229.1 nA | 279.5 nA |
| Sampler drivers | | 0.03 nA | 0.01 nA | 1.13 nA |
| Awake power of the IP | | 228.0 nW | 191.4 nW | 254.8 nW |

### Wake-up

The bias sets the wake-up. When en rises, vbn charges the gates of M11, M12, MC1 and MC2 (four
100 um2 devices) from the 10 nA of ibias, and vbp follows through M12. In the cycle bench with vin
0.30 V, vbn is within 2 mV of its final value 25 to 31 us after en and vbp 28 to 39 us after en
over the three corners. Until vbp arrives, the second stage's load M5 is off, so M6 holds n2 at
vss, M8, M7 and M9 are off and M10 alone pulls vout down from its parked vdd (to 0.41 V at tt and
0.26 V at slow, where the pull-down lasts longest). Once vbp comes down, n2 rises, M9 turns on
hard and vout rises again (to vdd about 25 us after en at tt and 15 us at fast, to 0.42 V about
35 us after en at slow). The closed loop then slews vout down to hn, which is tracking vin, and
the output is within 2 mV 57 to 60 us after en at tt. At slow hn itself charges slowly from 0 V through S1 and S2, and at fast
with vin 0.38 V the last excursion is the step when track falls at 80 us, so wake_time reads
77.8 us and 87.9 us there, with 22 and 12 us left before ready rises at 100 us. We added no
start-up boost, because the bias is settled at least 40 us before the sample at every corner.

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

With eta = 0.21 this is 4.2 mV of sigma at the body, 12.7 mV at 3 sigma. The 200-sample run
(mc) reads 3.9 to 4.1 mV of sigma at tt:

| Corner | vin | Samples | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|---|
| tt | 0.30 V | 200 | 1.12 mV | 3.88 mV | 12.75 mV |
| tt | 0.38 V | 200 | 1.17 mV | 4.12 mV | 13.53 mV |
| slow | 0.30 V | 30 | 2.25 mV | 3.75 mV | 13.51 mV |
| slow | 0.38 V | 30 | 1.92 mV | 3.92 mV | 13.69 mV |
| fast | 0.30 V | 30 | 2.42 mV | 3.30 mV | 12.32 mV |
| fast | 0.38 V | 30 | 2.57 mV | 3.92 mV | 14.32 mV |

The mean of 1 to 2.6 mV is the pedestal, the drift over 200 us of hold with the input stepped
down 20 %, and the systematic offset. The rest of the budget:

| Term | Budget | Figure |
|---|---|---|
| Offset (3 sigma), pedestal, droop over 200 us, tracking residue | 15 + 3 + 2 + 1.5 mV | 14.3 mV at worst, abs(mean) + 3 sigma (mc) |
| Noise, 3 sigma | 1 mV | 2.2 mV at worst, an estimate from .noise (noise bench) |
| Finite loop gain | 0.1 mV | 0.04 mV at 79 dB, already in the mc figure |
| Reserve | 2.4 mV | |
| Sum | 25 mV | 16.5 mV with the noise added in full |

The output noise is twice its share. It is the follower's noise over 1 Hz to 10 MHz in hold with
10 pF, an estimate from `.noise` (ngspice has no periodic noise analysis), plus the kT/C of C_H
(0.14 mV at 3 sigma). Most of it is a floor of about 2.5 uV per root hertz up to 30 kHz from the
input stage and bias, since the bulk-driven pair's transconductance is only eta times a gate's and
the replicas add their noise at the pair's gates. Four times the input-stage current, with C_C1
four times larger to keep the loop, brings it only to 1.50 mV at tt for 344 nW (failure 20 has
the three attempts), so we keep it and let the reserve cover it (`noise_budget` in
`signoff/pending`).

### Core layout

`layout/ota.py` draws the OTA as one flat cell from the kit's PCells and wires it by hand
(`doc/ota_layout.png`, written by the script). The cell is 97.1 um x 79.5 um, 7722 um2.

![OTA layout](doc/ota_layout.png)

| Group | Arrangement |
|---|---|
| M2A, MR2, M2B | stacked in that order, each in its own n-well and tap (inn, inp, inn), centres 5.755 um apart each way, dummies above and below |
| M1A, MR1, M1B | one vdd well, MR1 in the middle on a 9 um pitch, dummies at both ends |
| Long nMOS column | dummy, M11, M12, MC1, MC2, dummy, substrate tie, dummy, M3A, M4A, M4B, M3B, dummy |
| M5A to M5F with M13, M9A to M9H with M7, M10A to M10D with M6 | units in columns, the reference device in the middle, dummies at the ends |
| C_C1, C_C2 | cap_cmim, top plates on n1 through TopMetal1 |

The script also measures two of the kit's rules on what it drew. The farthest N+ lies 9.0 um
from a substrate tie (LU.b allows 20 um), and the closest metal beside a wide line is 0.45 um on
Metal1 and 0.60 um on Metal5 (0.22 and 0.24 um are needed). It computes each signal well's
junction capacitance from the kit's ddnwpsub model at 0.34 V (20.2 fF for MR2's well on hn and
2 x 22.2 fF for the M2A/B wells on vout), which `abide_hold.spice` carries.

`make core` runs `signoff run signoff/ota.toml`: zero DRC errors, an LVS match, 471.6 fF of
extracted wiring, and phase margins of 73.6, 79.8 and 63.4 degrees on the extracted OTA at tt,
slow and fast. Its verdict is SIGNOFF PASS.

### Model

`model/abide_hold_model.sv` is a real-number SystemVerilog model of the buffer and hold for
simulation with the sequencer. Its ports are the IP's signals (vin and vout as `real`, en, track
and hold as logic). The supplies and ibias are not ports, and vdd is the parameter `VDD_V`. It
updates every 50 ns:

| State | Equation |
|---|---|
| en low | vout = VDD_V |
| en high, for WAKE_DELAY_S | vout stays at VDD_V |
| en high, after | vout moves towards hn + offset at first order (TAU_FOLLOWER_S), at most SLEW_V_PER_S |
| track high | hn moves towards vin with the time constant (R_SOURCE_OHM + R_SWITCH_OHM) C_HOLD_F |
| track falling | hn steps by the pedestal |
| hold high | hn moves at the droop rate |

Offset, pedestal and droop rate are linear in hn between the two inputs at which they were
measured (VIN_LOW_V and VIN_HIGH_V). The defaults in the file are the tt figures of the model
bench. The model bench (`model/bench.py`, a signoff command bench on the cells ota and sampler)
measures every parameter at the corner that signoff gives, from runs of the blocks through
signoff's header and netlist (the extracted OTA and the sampler's schematic):

| Deck | Circuit | Parameters |
|---|---|---|
| `model/decks/ota_follower.sp` | OTA alone as a follower at 0.34 V, waking, then a 5 mV step down | WAKE_DELAY_S and SLEW_V_PER_S from 10 % to 50 % of the last fall from vdd, TAU_FOLLOWER_S from the step's tail (50 % to 10 %) |
| `model/decks/switch.sp` | sampler alone, 1 mV across S1 and S2 | R_SWITCH_OHM |
| `model/decks/ip_hold.sp`, at 0.30 and 0.38 V | ota and sampler awake, a 10 mV input step while tracking, then sample and hold with the input stepped down 20 % | C_HOLD_F from the charge through the 1 MOhm source, pedestal, droop rate of hn over 200 us, offset (vout minus hn) |
| `model/decks/ip_wake.sp` | ota and sampler waking with track held high | none, the circuit that the model is compared with |

The bench then runs the model in Icarus (`model/tb_model.sv`). It wakes the model with track held
high like `ip_wake.sp`, and runs two conversions with the sequencer at 0.30 and 0.38 V with the
timing of the cycle, hold and droop benches. The model writes its waveform as an ngspice wrdata
table, so the same functions of `benches/figures.py` read the model and the transistors:
`wake_up()` for `model_wake` (en to vout within 2 mV of its value 200 us later), and `cycle()`,
`hold()` and `droop()` for the model's own rows. Model against transistors, both from the
sign-off run:

| Figure | tt | slow | fast |
|---|---|---|---|
| Wake-up with track high, transistors | 60.4 us | 69.7 us | 49.7 us |
| Wake-up with track high, model | 64.7 us | 81.2 us | 53.6 us |
| wake_time (sequencer), transistors / model | 60.1 / 66.2 us | 77.8 / 83.5 us | 87.9 / 83.8 us |
| Held error at 0.30 V, transistors / model | 1.19 / 1.21 mV | 2.48 / 2.64 mV | 2.64 / 2.57 mV |
| Held error at 0.38 V, transistors / model | 1.25 / 1.30 mV | 2.15 / 2.28 mV | 2.85 / 2.72 mV |
| Droop over 1 ms at 0.30 V, transistors / model | | | 3.55 / 3.34 mV |

At slow the circuit's wake-up run starts from ngspice's transient operating point (`sleep_op_slow`
in `signoff/pending`), and the ota and sampler wake with vout pulled to 0.26 V before the bias
arrives, while the OTA alone, whose sleep state converges, stays above 0.34 V. The model, built
from the OTA alone, wakes 17 % later there.

`make model` runs the model bench at tt and then `model/record.py`, which runs the model that the
bench characterised through a transfer (81 inputs from 0.30 to 0.38 V) and 1,000 conversions with
seeded random inputs, back to back from the previous held value, each with the input stepped down
20 % after sampling, into `build/model/record/summary.txt`. The model's offset, pedestal and droop
are straight lines in hn, so its transfer is a straight line by construction. In the record at tt
(`make model`) the held error is 1.21 to 1.30 mV over the transfer and over the 1,000 conversions
alike, so a conversion keeps nothing from the one before.

### Sequencer and its flow

`rtl/abide_hold_sequencer.sv` runs each conversion from the 100 kHz PMU clock (see the timing in
the datasheet). rst_n clears every output at once and must be released in step with clk, and
start comes from the same clock domain, because the sequencer has no synchroniser of its own. The
flow times both as inputs with 30 % of the period. TRACK_CYCLES, GAP_CYCLES and SETTLE_CYCLES must
each be at least 1.

`logic/run.sh` (the logic bench, `make logic`) builds `logic/tb_sequencer.sv` in Verilator with
`-Wall` and runs the sequencer around the model: every output against a cycle count kept in the
bench, the length of each state, ready only after vout has settled within 2 mV and stayed there,
start falling in every state, reset asserted in every state with start low and held high, and
release. `logic/reset_test.sv` in Icarus fails on any X or Z output during and after reset. The
bench prints the sum of the failed checks of both as `failures`.

`flow/run.sh` (the flow bench, `make flow`) takes the sequencer through the stock ORFS flow for
ihp-sg13g2 with the slow and fast Liberty corners (CORNERS = slow fast), a 5 % derate in
`flow/constraint.sdc`, and the track and clock-tree settings that the platform needs, on a fixed
94.6 um x 94.5 um die. It stops at the routed and filled 6_final; the flow's own `make lvs` is
left out because it fails as installed. `flow/corner_timing.tcl` then times the routed block
once for each corner with that corner's Liberty alone, and `flow/figures.py` prints the worst
setup and hold slack and the detailed router's violation count. The setup slack is large
because the clock is 100 kHz. Both corners use the platform's one nominal parasitic extraction.
Nothing that the flow builds is committed.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, and judges
itself with it alone: only a last line of SIGNOFF PASS is signed off. `signoff/ota.toml` (the
drawn core) and `signoff/abide_hold.toml` (every row of the specification and the project's own)
both end in SIGNOFF PASS. `signoff/pending` keeps the project's open items with their reasons:
the sleep operating point at slow, which ngspice finds only through its transient fallback
(signoff notes it on each such run), and the noise over its share (a stretch row).

Each configuration plants faults in a copy of the project, and each is caught:

| Fault | Patch | Caught by |
|---|---|---|
| M2A/B and MR2 drawn in one shared n-well | `tests/faults/shared_input_well.patch` | LVS of `signoff/ota.toml` (inp and inn shorted) |
| C_C1 sized 7 x 7 um, a tenth, in schematic and layout alike | `tests/faults/small_compensation.patch` | `phase_margin` of `signoff/abide_hold.toml` (-57.6 degrees at fast) |
| The dummy beside the reference diode M11 wired as a second reference unit, in schematic and layout alike, so every mirrored current is about half | `tests/faults/reference_two_units.patch` | `model_own_wake`: the model, characterised from the faulty blocks, wakes in 140.7 us at slow |
| The sequencer's track count one cycle short | `tests/faults/short_track.patch` | `logic_bench` (172 failed checks) |

## Commands

| Command | What it does |
|---|---|
| `make typ` | builds the sequencer and the core layout and runs the whole circuit at typical (`signoff sim` of the hold bench at tt) |
| `make corners` | every bench that a corner bears on, at tt, slow and fast, no mismatch, into `build/corners/` |
| `make mc` | the held error with 200 samples at tt and 30 at slow and fast, for vin 0.30 and 0.38 V, summed up in `build/mc/summary.md` |
| `make crossings` | the openloop, cycle and supply benches at the crossing corners (`doc/crossings.rst`) |
| `make core` | builds the OTA layout and runs `signoff run signoff/ota.toml` |
| `make model` | the model bench at tt, then the model's transfer and 1,000 conversions into `build/model/record/` |
| `make logic` | the sequencer's Verilator bench around the model and the Icarus reset test, into `build/logic/` |
| `make flow` | the sequencer through the ORFS flow and its slack and violations, into `build/flow/` |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last `make signoff`, `make mc` and `make model`, and fails on a missing run or on a sign-off report of other sources |
| `make check` | the test command of CI: the project's tests, then `signoff run` on each configuration, then prints `signoff/pending` |

`make test` and `make signoff` run the two halves of `make check`. CI (`.ci/run`) installs what
the project uses and calls `make check`. On a clean clone of commit 1d8f02b with 8 cores and an
empty HOME it took 3 min 4 s. `make corners` and `make crossings` fail when any row, stretch rows too, is missed, after
every corner has run. The datasheet (`doc/datasheet.rst`) is written by `make datasheet` from the
runs that it names, and is committed with its plots.

## Sizing

The input current comes from the dynamic-range equation (15) of Kulej and Khateb (section III.D),
with the range set at 55 dB. The bulk bench measures the bulk-driven device M2A at its operating
point on the extracted core at tt: eta = 0.210, g_mb = 0.085 uA/V at 14.7 nA and n_p = 1.40.
With those, equation (15) asks 8.2 nA at f_GBW = 40 kHz. We keep I_D1 = 15 nA because g_mb, not
noise, sets the GBW here.

C_C1 was checked again against equation (5) of the same paper (section III), with C_C2 replaced by
C_C2 + C_o2. From the extraction, n2 carries 35 fF of wiring to other nets and 8 fF to n1, and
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
| supply | `benches/supply.sp` | awake_nw, sleep_na, sleep_forward_mv, and each branch's current (bias_na, input_na, second_na, m7_m8_na, m9_m10_na, sampler_na) |
| cycle | `benches/cycle.sp` | settle_us, ready_us, ready_margin_us, residue_mv |
| hold | `benches/hold.sp` | error_mv, forward_mv |
| droop | `benches/droop.sp` | droop_mv |
| leakage | `benches/leakage.sp` | leakage_pa of MR2's drawn well, from the kit's diode model |
| noise | `benches/noise.sp` | out_noise_est_3sigma_mv, ktc_noise_3sigma_mv, total_noise_est_3sigma_mv, estimates from .noise |
| model | `model/bench.py` (command) | wake_error_pct, circuit_wake_us, model_wake_us, model_settle_us, model_ready_margin_us, model_error_low_mv, model_error_high_mv, model_droop_mv, and the model's parameters |
| logic | `logic/run.sh` (command, no corners) | failures |
| flow | `flow/run.sh` and `flow/figures.py` (command, no corners) | setup_slack_ns, hold_slack_ns, violations |

The conversion benches (cycle, hold, droop) run the sequencer in ngspice through d_cosim
(Icarus), with bridges at vdd_dig and 5 ns edges, vin through 1 MOhm, ibias from a kit pMOS
mirror leg that turns off with en, and 10 pF on vout. hn starts at 0 V, the far end from every
input. `benches/figures.py` reads each bench's output and prints its figures; its tests are in
`tests/test_figures.py` and `tests/test_noise_figures.py`, and those of `benches/mc.py` and
`layout/rules.py` in `tests/test_mc.py` and `tests/test_layout_rules.py`. The model bench, the
model's equations and `model/record.py` are tested in `tests/test_model_bench.py`, the logic
bench's count in `tests/test_logic_bench.py`, `flow/figures.py` in `tests/test_flow_figures.py`
and the datasheet script in `tests/test_datasheet.py`.
