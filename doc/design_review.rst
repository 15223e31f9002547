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
       still falls back (failures 13 and 19): listed in ``signoff/pending``.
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
       dummies; MR1 between M1A and M1B; MC1 beside MC2; the loads as M3A, M4A, M4B, M3B.
       ``make core`` passes DRC and LVS.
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
