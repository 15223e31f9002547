Design review
=============

The plan was reviewed before the circuits were drawn, against the specification only. Each
finding is kept here with its failing case, how serious it was, what was done and the test or run
that now covers it. Rows R1 to R9 are the review of the plan; rows C1 and C2 came from a second
reading of the plan; row D1 came up in simulation. Later reviews follow in their own sections.

Runs named below: ``make signoff`` runs ``signoff run`` on ``signoff/ota.toml`` (the drawn OTA)
and on ``signoff/abide_hold.toml`` (every row at tt, slow and fast, with the OTA extracted and the
sampler from its schematic); ``make mc`` is the 200-sample held-error run; ``make crossings`` runs
the shortest benches at the crossing corners (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - eta taken as 0.3 from the 0.18 um reference; the kit's pMOS gives about 0.15 to 0.2, which
       doubles the body-referred offset and costs GBW.
     - high
     - Sized with the kit's eta. Input devices 40 um2, loads 100 um2, I_D1 = 15 nA, C_C1 from
       loop-gain runs (failures 5 and 9).
     - ``bulk`` bench prints eta and g_mb of M2A at its operating point (row ``eta_measured``,
       0.199 to 0.232 over the corners); ``held_error`` 30-sample mismatch run in ``make signoff``;
       ``gbw`` at every corner in ``make signoff``.
   * - R2
     - Equation (15) worked at 25 kHz, not at the design's GBW.
     - medium
     - Range set at 55 dB. With the measured eta and n_p, equation (15) asks 8.2 nA at 40 kHz;
       I_D1 = 15 nA, because g_mb for the GBW needs it.
     - Sizing arithmetic in ``README.md``.
   * - R3
     - vout pulled to vss while asleep forward-biases the M2 wells by the whole supply.
     - medium
     - vout parked at vdd while asleep (XMpark).
     - ``supply`` bench: ``sleep_current`` and ``sleep_forward_bias`` rows at tt.
   * - R4
     - A 10 nA bench current into an opened ibias pin, and an operating point that falls back to
       a transient one.
     - high
     - PMU reference leg with real compliance, off with en (``benches/fixture.inc``); start hint
       for the sleep operating point (failure 13).
     - ``sleep_current`` at tt; signoff notes every run whose operating point fell back. Slow
       fell back until every OTA node was clamped asleep (V2, failure 24); no run does now.
   * - R5
     - Open-loop bench with a 1 GH inductor resonating at 9 Hz, so the DC gain read is wrong.
     - medium
     - DC loop through 1 F; phase margin from the closed follower's loop gain (Tian).
     - ``low_end_flat`` row (gain at 0.01 Hz and 0.1 Hz within 0.5 dB) at every corner.
   * - R6
     - Minimum-width gating switches pass only a few nA at ss, 0 C.
     - medium
     - Series switches at minimum length and at least 1 um wide, nMOS ones on the 1.2 V en.
     - ``wake_time`` and ``function_corners`` at slow in ``make signoff``; ``sleep_current`` at tt.
   * - R7
     - Track time constant without C_H at wcs and hn's own capacitance.
     - low
     - Switches sized for 12 us at ss, 0 C; then widened to 14 um for the slew from a
       discharged hn (failure 11).
     - ``track_residue`` row (hn minus vin when track falls, within 1.5 mV) at every corner and
       vin; hn starts at 0 V in every conversion bench.
   * - R8
     - CPU budget of CI.
     - medium
     - Each deck has a fixed time step cap. The planted circuit fault aims at ``phase_margin``,
       one openloop run a corner.
     - CI log wall time; run counts in ``README.md``.
   * - R9
     - At 0.525 V, vin = 0.30 V, the inn wells sit 0.225 V forward, and a -15 mV offset takes them
       past 0.23 V.
     - low
     - None; the margin is the specification's own range.
     - Rows ``awake_forward_bias`` and ``awake_forward_bias_mc`` (S3 below).
   * - C1
     - Ready rises by count at 100 us; a slow corner that settles at 115 us passes ``wake_time``
       while the comparator is told too early.
     - medium
     - Project rows ``ready_time`` (ready at most 120 us after en) and ``ready_after_settle``
       (ready no earlier than settle_us).
     - Both rows at every corner and vin in ``make signoff``; smallest margin 12.1 us (fast,
       0.38 V).
   * - C2
     - The model's wake-up, if read like settle_us, includes the pedestal after track falls and
       reads about 81 us whatever the wake-up was.
     - medium
     - Rule for the model: wake-up is en to vout within 2 mV of its settled tracking value, with
       track held high throughout, measured the same way on model and transistors.
     - ``model/bench.py`` wakes the circuit (``model/decks/ip_wake.sp``) and the model with en
       and track rising together, and reads both with ``figures.wake_up()``. ``model_wake`` is
       met in ``make signoff``: 7.1 % at tt. The model's own wake-up with the sequencer is the
       row ``model_own_wake``.
   * - D1
     - Phase margin of 57 degrees with a gain margin of 2 dB: the cycle bench rang for 137 us at
       fast, vin = 0.30 V.
     - high
     - Smaller M6 and M10, C_C1 0.72 pF, C_C2 0.11 pF (failure 9).
     - Project row ``gain_margin`` (at least 6 dB) at every corner and vin: 8.6 dB at worst.

Input-stage change
------------------

The input stage later moved M1A/B and their replica off the hold node (failure 10), which changes
the plan's input pair. The change was then reviewed on its own, from the cell, the plan and the
reference, with seven ``signoff sim`` runs at tt without mismatch (three variants of the cell).
Rows E1 to E5 are its findings. It ran no corner, mismatch or noise simulation, and it could not
check how the reference wires the input gates, because its figure is missing from the text copy.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Claim of failure 10: with M1A/B and MR1 all on inp, the replica cancels M1's bulk drive,
       so M1 adds no gain.
     - none
     - Confirmed. With them on inp the openloop bench gives 83.0 dB and 31.0 kHz at tt, against
       82.7 dB and 32.1 kHz on vdd. With M1 on inp and MR1 on vdd the offset moves by -109 to
       -173 mV, so M1's bulk drive acts only where no replica cancels it.
     - The three variant runs at tt.
   * - E2
     - The change raised the systematic offset from 2.2 mV to 4.4 to 5.5 mV at tt, and the held
       error at zero mismatch to 5.2 to 5.8 mV.
     - medium
     - MR1 and M1A/B widened so that the replica sinks see the same drain voltage (failure 14).
     - ``function_typ``, ``function_corners`` and ``held_error``; now 0.65 to 2.3 mV at zero
       mismatch over the corners, 12.9 mV over 30 samples.
   * - E3
     - The stage is no longer a pair in the plain sense. M1A/B are a current source and inp
       reaches M2 through MR2, a bulk-driven level shifter. The offset now rests on MR2 against
       M2A/B, MR1 against M1A/B and MC1 against MC2, while the plan's common centroid covers the
       four input devices only.
     - medium
     - Rule for the drawn core: M2A/B and MR2 in common centroid with MR2 in its own n-well,
       M1A/B with MR1, and MC1 with MC2 interdigitated.
     - ``layout/ota.py`` draws M2A, MR2 and M2B in that order, each in its own well, inside
       dummies; MR1 between M1A and M1B; MC1 and MC2 as two units each, interleaved with the
       bias units (V6); the loads as M3A, M4A, M4B, M3B. ``make core`` passes DRC and LVS.
   * - E4
     - Mismatch is run at tt only and with 30 samples, so the 3-sigma figure is uncertain by about
       13 %. MC1 had 78 mV of drain headroom at tt before failure 14 lifted vg1 by about 30 mV;
       its headroom at slow and 0 C has not been read.
     - medium
     - ``make mc``: 200 samples at tt, 30 at slow and fast, both inputs. MC1's headroom is
       covered by ``function_corners`` at slow.
     - ``make mc`` (README, held error).
   * - E5
     - Droop was measured on typical models only, while the fast corner leaks most.
     - low
     - None needed.
     - Project row ``droop_fast`` runs the droop bench at the fast corner (0.525 V, 70 C).

The review also noted that the replicas' noise reaches the M2 gates, scaled by 1.5, so the input
noise is above that of a plain pair. The noise bench confirms it (failure 20).

Review of the first circuit
---------------------------

The landed circuit was read as netlists and waveforms and run at the three corners. Rows R10 to
R14 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The bulk-driven wells were the kit's ``ddnwpsub``, which no layout draws and no LVS
       matches. signoff's schematic reader stopped on it, so every row over a corner of another
       supply errored and stand-in tests judged them. In ngspice each of its junctions also carried
       gmin (1.2 pA at 0.3 V), more than the model's own leakage at 70 C.
     - high
     - Each well junction became its capacitance from the kit's model at the well's voltage, an
       estimated wire load. Once drawn, the signal wells of inp and inn are carried in
       ``abide_hold.spice`` (S4). The stand-in tests were deleted.
     - Every row judged by ``make signoff`` at every corner it names. Row ``droop_fast`` (fast
       corner) and row ``hold_well_leakage`` (the drawn well's own leakage from the kit's diode
       model, 0.39 pA at fast).
   * - R11
     - The output stage carried 460 nA in M9/M10 at tt, not 300 nA, and the circuit drew 369 nW,
       up to 395 nW over 60 mismatch samples.
     - high
     - The cause was the narrow-channel threshold of the 1 um M6 against one 5 um M10 (failure
       15). Every output ratio is now a count of equal units, M10 four units of M6 and M9 eight of
       M7: 228 nW at tt.
     - Supply bench prints each branch's current (README). Row ``awake_power_mc``: every one of
       30 samples at most 400 nW, 239 nW at worst.
   * - R12
     - vout dipped to 0.36 V after en, returned to vdd near 20 us and settled near 60 us.
     - low
     - Explained in the README's wake-up section: vbp follows vbn, which charges four 100 um2
       gates from 10 nA, and until vbp arrives the second stage's load is off. No start-up boost:
       vbp is within 2 mV of its final value 28 to 39 us after en (cycle bench, vin 0.30 V, each
       corner), at least 40 us before the sample.
     - ``wake_time`` at every corner and input, 88 us at worst (fast, vin 0.38 V, the
       track-to-hold step).
   * - R13
     - README figures were stale (300 nA output stage, and signoff's reader said not to know
       ``cparasitic``).
     - low
     - Every README figure re-read from the run that it names.
     - Reading of the README against ``make signoff``, ``make corners`` and ``make mc``.
   * - R14
     - Leaf blocks drawn one by one would leave C_C1, C_C2 and the n1, n2 and vout wiring out of
       every layout.
     - medium
     - The OTA is drawn as one cell, ``ota``, listed in place of its four blocks.
     - ``make core`` (DRC, LVS, extraction, phase margin of the extracted OTA), and every bench
       simulates the extracted OTA.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The offset budget counted the input devices and loads only, while the balance also rests
       on MR2 against M2A/B, M1A/B against MR1 and MC1 against MC2.
     - medium
     - The README's held-error budget counts the four groups: 0.89 mV at the gate, 4.2 mV of
       sigma at the body with the measured eta.
     - ``make mc``: 200 samples at tt and 30 at slow and fast (README, held error).
   * - S2
     - vbn carries four 100 um2 gates charged from 10 nA, so the bias sets the wake-up, and a
       lower-power output stage could slow it.
     - medium
     - The output stage change left the bias as it was. No start-up boost was added.
     - ``wake_time`` and ``ready_after_settle`` at every corner and input (12 us of margin at
       worst).
   * - S3
     - At 0.525 V with vin 0.30 V, MR2 sits 0.225 V forward and a negative offset takes M2A/B
       past the 0.23 V that the input range is meant to keep.
     - medium
     - Printed as rows. They pass, so the sources stay at vdd. The margin at fast is under
       1 mV over 30 samples, but only the M2A/B junctions (on the driven vout) move with the
       offset, and MR2's junction on hn stays at vdd - vin.
     - Rows ``awake_forward_bias`` (every corner, 223 mV at fast) and ``awake_forward_bias_mc``
       (30 samples at tt, 205 mV); ``make mc`` reads 229.2 mV over 30 samples at fast.
   * - S4
     - The kit's Magic extraction gives no well capacitance, so hn and vout would lose their
       well junctions once the OTA's wire loads go.
     - low
     - ``layout/ota.py`` computes each signal well's junction from the drawn wells, and
       ``abide_hold.spice`` carries them (20.2 fF on hn, 44.4 fF on vout).
     - ``make gds`` prints the well areas, perimeters and capacitances.

Review of the landed IP
-----------------------

The landed IP was read as netlists, layout and waveforms and run on a clean clone. Rows V1 to V7
and V10 are the findings that concern the circuit and its core; the review of the revised plan
added T1 to T3. Figures below are from ``make signoff`` on the extracted OTA unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - CI failed on a clean clone. signoff builds the planted faults' layouts at once, and the
       kit's PCell library writes and deletes one fixed file name in the temporary folder, so one
       build stopped with FileNotFoundError. Four of twenty parallel OTA builds failed that way.
     - high
     - ``layout/ota.py`` gives the library a temporary folder of its own before the import and
       removes it at exit. The picture is written only where the caller names it, so parallel
       builds do not share ``doc/ota_layout.png`` either (failure 23).
     - ``tests/test_layout_builds.py`` starts six builds at once into separate folders, and every
       one must succeed. CI on a clean clone, twice.
   * - V2
     - Asleep, n1, n2, nd, ns, n7, vg1 and vg2 floated. At slow no sleep operating point
       existed, and the supply, cycle and hold decks started from ngspice's transient fallback.
     - high
     - Every node of the OTA is clamped while asleep: n1, nd and n2 to vss, vg1, vg2, vbp and n7
       to vdd, and the nodes between a device and its series switch (ns, s8, s10, s12, and the
       new source rail sp) to vdd, so that only the short switch sees the supply (T2). The
       start hints on the OTA and the Newton limit are gone (failure 24).
     - No run of ``make signoff``, ``make corners`` or ``make mc`` notes the transient fallback;
       ``sleep_op_slow`` left ``signoff/pending``. The supply bench prints every node's sleep
       voltage at each corner.
   * - V3
     - The sleep rows were read 50 to 70 us after en fell, while the current still decayed, and
       the sleep forward bias at tt only.
     - medium
     - The supply bench starts from the sleep operating point and reads the first 19 us, and the
       figure script refuses a sleep current that moves by more than 2 % there. The current 50 us
       after en falls is printed beside it. The only nodes left floating are the wells hn and
       mid, which settle at 67 and 47 mV below vdd at tt, 142 and 44 mV at slow, 48 and 45 mV at
       fast; MR2's junctions pass 0.02 pA into hn at tt and 0.9 pA at fast.
     - Supply bench at the three corners: 0.181 nA asleep at tt, 0.005 nA at slow, 7.4 nA at
       fast. Row ``sleep_forward_bias`` at every corner: 142 mV at worst (slow).
   * - V4
     - ``awake_forward_bias_mc`` took the largest of 30 samples, 229.2 mV at fast against 230 mV;
       at mean plus three sigma it reads about 234 mV.
     - medium
     - The pMOS sources of the input stage sit on sp, fed from vdd through an nMOS on the 1.2 V
       en that drops 22 mV at tt and within a millivolt of that at every corner. vg1 and vg2
       follow sp through the replicas, so the stage's currents do not move (failure 25).
     - Row ``awake_forward_bias_mc`` with the ``3sigma`` statistic at tt and fast: 209.9 mV at
       fast with vin 0.30 V. ``awake_forward_bias``: 202.6 mV.
   * - V5
     - The droop was quoted at vin 0.30 V only, 3.55 mV over 1 ms at fast. At 0.38 V it is
       8.2 mV, about 16 pA leaving hn.
     - medium
     - The leak is the gate current of the dummy switch Sd, which is on in hold with its gate at
       0 V and its channel at hn (22.6 pA out of hn at fast, 0.38 V). MR2's forward source
       junction and S2's gate overlap feed current back in, so at 0.30 V hn rises. Named in the
       README's held-error budget (failure 26).
     - Rows ``droop_fast`` and ``model_droop`` at vin 0.30 and 0.38 V: 8.5 mV and 9.3 mV at fast,
       0.38 V.
   * - V6
     - MC1 and MC2 were single adjacent rows, so a gradient across them gave a systematic offset
       of about 12 mV for each mV/um, which no mismatch run sees.
     - medium
     - Every device on vbn is now a count of 1/50 units. M11, M12, MC1 and MC2 are two units each,
       drawn as one mirrored array (dummy, M11A, M12A, MC1A, MC2A, MC2B, MC1B, M12B, M11B, dummy)
       with one centroid for every group.
     - ``make gds`` and LVS of ``signoff/ota.toml``; ``held_error`` and ``make mc`` on the new
       extraction.
   * - V7
     - A Metal3 bus covered 44 % of M3A's gate and 10 % of M4A's and none of M3B or M4B, and en
       ran along nd (1.05 fF to nd, 3.95 fF to n1).
     - medium
     - The bus lines run in a band between the two blocks of columns, over no device, and every
       trunk runs in a channel between columns. Gates on en and enb leave on the source side, by
       the rails. Only the end dummies carry Metal1 over their gates.
     - A check of the drawn GDS: no metal above Metal1 over any gate, and Metal1 over the dummies'
       gates alone. Extraction: en to nd 0.085 fF, en to n1 0.088 fF.
   * - V10
     - The LU.b measurement grew the ties with square corners, so it passed an N+ square 26.9 um
       from a tie on the diagonal (it reported 19.5 um), which the kit's deck flags.
     - low
     - The ties grow in 0.5 um octagonal steps, as in the kit's deck. The printed figure names
       the n-wells tied to signals (M2A and M2B on inn, MR2 on inp).
     - ``tests/test_layout_rules.py``: the diagonal case fails LU.b with its Euclidean distance,
       and a case at 19.8 um on the diagonal passes (failure 27).
   * - T1
     - An nMOS clamp on n1 leaks at zero drive while awake, like a trim current, and the leak
       grows with temperature (173 pA at ff and 70 C is about 1 mV of offset).
     - medium
     - The n1 and nd clamps are identical and drawn alike, so their leaks cancel through the
       M3/M4 mirror. Every pMOS clamp takes the 1.2 V en and is hard off while awake.
     - Supply bench, awake clamp currents: 3.5 and 3.8 pA on nd and n1 at tt, 148 and 157 pA at
       fast (9 pA apart, about 0.05 mV); the pMOS clamps pass below 0.001 pA. Trim bench, row
       ``trimmed_held_error_corners``: with the code found at 27 C, the held error at fast (70 C)
       is 6.19 mV at abs(mean) + 3 sigma of 30 samples, within 8 mV (sign-off run).
   * - T2
     - A clamp on the far side of a series switch opens a path around it, for example vdd, the vg2
       clamp, MC2 at zero drive, vss. A 2/50 nMOS at zero drive leaks 81 pA at tt and 0.78 nA at
       ff and 70 C, six times more than a 1/0.13 switch.
     - medium
     - Each node between a long device and its switch goes to vdd, so the long device sees no
       voltage and only the short switch leaks. MC1 and MC2 keep a switch (Ms) for that, while the
       loads M3/M4 and M6, whose drains are clamped to vss, lost theirs.
     - Supply bench prints each clamp's current asleep: 34 pA at most at tt (s10), 1.3 nA at fast.
       ``sleep_current``: 0.181 nA at tt.
   * - T3
     - The revised plan defined five of the seven floating nodes and left nd and ns.
     - medium
     - nd and ns are clamped with the others (V2). In the trim DAC the sum and dump nodes are
       clamped to vdd, so the ladder, every branch and every pair sit at vdd above the two short
       power-down switches, and the node below them follows nd or n1 to vss.
     - No transient fallback at any corner; the supply bench lists every node's sleep voltage,
       the DAC's 18 nodes too (at vdd, and ts at vss, sign-off run).

Sequencer, model, flow and datasheet
------------------------------------

Rows V11 to V17 are the rest of the review of the landed IP, and T4 came from the review of the
revised plan. Figures are from ``make signoff`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V11
     - The model had no memory of sleep. Before the sleep clamps, the circuit woke in 47.7 us at
       tt after 10 us asleep, and the model in 65.8 us, because it always woke from a cold bias.
     - medium
     - The model keeps a bias charge that drains while en is low with BIAS_DECAY_S, measured from
       the OTA alone as en falls. With the clamps the circuit keeps no bias either: every bias
       line is at its rail within 0.25 us at tt and 3.1 us at slow, and after 10 us asleep the
       circuit wakes in 71.3 us, 1.9 us later than from the benches' cold start, because its hold
       node starts at the sample and not at 0 V.
     - Project rows ``model_wake_after_10us`` and ``model_wake_after_100us``, within 15 % at tt:
       2.4 % each (71.3 against 73.0 us). ``model_wake`` stays the cold start (5.3 %).
   * - V12
     - With en unknown the model drove vout from 0.5 V to 6 mV, an offset extrapolated far below
       0.30 V, and an unknown track or hold froze hn.
     - medium
     - An X or Z on en, track or hold makes vout NaN, and on track or hold makes hn NaN too. The
       model recovers in a stated way once the controls are known. Offset, pedestal and droop
       keep their end values outside the characterised inputs.
     - ``logic/model_test.sv`` in Icarus, part of ``logic_bench`` (41 checks, none failed), and
       ``tests/test_model_bench.py``, which runs it on four broken copies of the model that must
       each fail.
   * - V13
     - No synchroniser. A start edge that the state flops take and the count flops miss leaves
       the state in TRACK with count 0, so ready rises 30 us after en on a stale sample.
     - high
     - Two-flop synchroniser on start. rst_n asserted asynchronously and released through two
       flops, whose output clears every other flop. en rises at the third edge that sees start.
     - Logic bench: start raised and dropped at 23 points of the clock period, a whole-track
       check at every ready, reset in every state released at several phases; the reset test with
       start X, 0 and 1 (19,306 checks, none failed). ``ready_time`` (100 us) and
       ``ready_after_settle`` (8.6 us at worst) at every corner and input.
   * - V14
     - The flow's violation figure read only the detailed router, while the flow's own DRC on the
       routed and filled block reports 15 density rules, and the antenna count was not read.
     - low
     - ``flow/run.sh`` runs the flow's ``make drc``, and ``flow/figures.py`` prints its total,
       its count for each rule and the antenna count beside the router's violations.
     - Flow bench: 0 router violations, 0 antenna violations, 15 DRC markers, one for each of 15
       density rules, which stand because a block of 95 um can't meet them alone (README).
   * - V15
     - The datasheet had no supply-rejection figure, though the rail is the PMU's regulator and a
       step on it moves vout while holding.
     - medium
     - Bench ``psrr`` (rejection from vdd to vout in hold over 10 Hz to 1 MHz, hn held at its DC
       value through 1 TH) and bench ``supply_step`` (25 mV steps of the rail in hold, 1 us
       edges). No limit is set.
     - ``make corners`` at tt, slow and fast. 24 dB from 10 Hz to 1 kHz at tt, at worst 1 to
       3 dB near 60 kHz; a 25 mV step moves vout by 15 to 17 mV, which settles within 1 mV in 18
       to 23 us and leaves 0.7 to 2.0 mV (README, datasheet).
   * - V16
     - While en is low the held sample is not kept, and nothing told the integrator.
     - low
     - The datasheet says what becomes of the sample, from a run.
     - Bench ``asleep`` in ``make corners``: hn steps up 8 to 10 mV as en falls and drifts, by 90
       to 150 mV over 1 ms at fast; vout parks at vdd.
   * - V17
     - The datasheet named a commit older than its sources, some captions did not say which
       netlists they came from, and it listed no digital pins. The README had no set-up section.
     - low
     - The datasheet is regenerated from the runs of the commit that it names, with a digital
       interface section and the netlists and run in every caption. The README has a set-up
       section with PDK_ROOT, FLOW_HOME, PYTHON_EXE and the tools that ``.ci/run`` checks.
     - ``make datasheet``, which refuses runs of other sources; reading of the datasheet and the
       README.
   * - T4
     - With the synchroniser, start to en takes two to three cycles, so start to ready is up to
       130 us, and a start low for less than three cycles may be missed, with ready staying high
       on the old sample.
     - medium
     - ``ready_time`` stays counted from en. The datasheet gives start to ready (120 to 130 us)
       and the minimum low time of start (three cycles, 30 us).
     - Logic bench: lows shorter than three cycles in every state, each ignored entirely or
       followed by a whole conversion, and a low of exactly three cycles always taking en low.

Hard macro
--------------------------

V8 and V9 are answered by the hard macro. Figures are from ``make signoff`` (``signoff run`` on
``signoff/ota.toml``, ``signoff/sampler.toml`` and ``signoff/macro.toml``) and from the layout
scripts' own output.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V8
     - The core can't be placed: its ports are labels without pin shapes, the kit cells' own pin
       shapes are left in, inp sits in the middle of the cell, and vdd and vss reach no edge.
     - high
     - Every port of ``ota`` and ``sampler`` is a Metal3 pin shape with its label at the cell's
       edge, and the kit cells' pin shapes are removed. vdd and vss are rails from edge to edge.
       inp leaves the OTA at its top edge on its own Metal2 track between two vss shields, with no
       metal above Metal1 over the input column. ``layout/abide_hold.py`` places both leaves,
       carries hn from the sampler to inp on that track with its shields, and puts every port of
       the IP at the macro's edge. Magic writes the LEF.
     - ``signoff run signoff/macro.toml``: LEF check passed (a PIN on its own net's Metal3 for
       each of the 8 ports), DRC 0, LVS match, SIGNOFF PASS. Pin tests on fresh builds of both
       leaves and the macro.
   * - V9
     - No fill exclusion, so the chip's fill would land asymmetrically over the matched devices
       and the hold node, outside the extracted view.
     - medium
     - The kit's no-fill marking (Activ and GatPoly on datatype 23, the metals on NoMetFiller)
       over the matched groups, MR2's well, the capacitors, the sampler's switches, C_H and hn's
       track, and every script prints its densities. Magic reads Activ's marking as an
       obstruction and extracts 46.4 fF less wiring in the OTA; that stands as the ``tool:`` row
       ``no_fill_extraction`` in ``signoff/pending``, and the phase margin is judged again on the
       OTA without that marking (``signoff/ota_unmarked.toml``).
     - Densities and no-fill shares printed by each script (README, datasheet);
       ``tests/test_layout_rules.py`` on the marking's layers.

Trim DAC in the drawn core
--------------------------

T5 is answered by the offset trim, which draws the DAC in the OTA cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T5
     - A trim DAC inside ``ota`` that the core layout does not draw would fail LVS, or leave the
       extracted OTA without a DAC.
     - medium
     - The DAC is drawn in the OTA cell: its 14 ladder units in one column between two dummies,
       each series pair placed symmetrically about the middle, every unit with the same Metal1
       and nothing above it. Its six pins are at the cell's left edge and the macro brings them
       out.
     - LVS of ``ota`` (111 devices, 13 ports) and of the macro (122 devices, 14 ports); the code
       sweep on the extracted OTA: smallest step 0.77, 0.69 and 0.79 mV at tt, slow and fast
       (``trim_monotonic``), largest 1.12 mV at tt (``trim_step``, sign-off run). The planted
       fault ``trim_sign_swapped.patch`` is caught by ``trim_monotonic``.

Review of the circuit repairs
-----------------------------

The IP after the circuit repairs was read with its measured figures. U1 is the fault of V13 and
T4 seen from another edge. U2 to U4 concern the tolerances of the PMU that the IP will meet, and
stay open until that work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - start fed the state, count, en and track flops directly, so an edge in the setup window
       could leave the state in TRACK with count 0 and raise ready 20 us after en on the sleep
       state's hn.
     - high
     - The synchronisers of V13.
     - Logic bench, as V13, with its whole-track check at every ready.
   * - U2
     - Asleep the bias clamps ibias to vss, so a PMU leg that stays on while en is low drives
       10 nA into the clamp, and an off leg still leaks into it (826 pA of the 7.37 nA at fast).
     - medium
     - Open, with the PMU tolerances: ibias held at vdd while asleep. Until then the datasheet's
       pin table asks the PMU to switch the reference off while en is low.
     - A supply case with the PMU leg left on asleep.
   * - U3
     - GBW and the wake-up scale with ibias, and ready is a count of clock periods, but the
       benches use exactly 10 nA and 100 kHz. At slow the GBW row fails below 9.1 nA, and a clock
       9.4 % fast raises ready before vout settles.
     - medium
     - Open, with the PMU tolerances: ibias within 20 % and the clock within 10 % stated, and the
       rows kept there. Until then the datasheet's operating conditions state ibias 9.1 to 10 nA.
     - gbw, wake_time and ready_after_settle at slow with ibias 20 % low and the clock 10 % fast;
       awake power at tt with ibias 20 % high.
   * - U4
     - Nothing bounds the hold: at fast with vin 0.38 V the dummy switch's gate oxide takes
       22.6 pA out of hn, so the held error passes 25 mV after about 1 ms, and ready stays high.
     - medium
     - Open, with the PMU tolerances: the longest hold within 25 mV at each corner in the
       datasheet, and ready falling after a maximum hold count.
     - Held error against hold time at each corner; the logic bench checks that ready falls at
       the count.
