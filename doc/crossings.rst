Crossing corners
================

The locked corners move process, passives, supply and temperature together: slow is ss with wcs
passives at 0.475 V and 0 C, fast is ff with bcs passives at 0.525 V and 70 C. A circuit can pass
both and still fail where the variables pull apart, so we also run each block's shortest bench at
the crossings that the specification's ranges (0.475 to 0.525 V, 0 to 70 C) allow. These runs are
outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives (res, cap, hbt)
     - vdd (V)
     - Temperature (C)
     - vdd_dig (V)
   * - ss_cold_high
     - ss
     - wcs
     - 0.525
     - 0
     - 1.32
   * - ff_hot_low
     - ff
     - bcs
     - 0.475
     - 70
     - 1.08
   * - sf
     - slow nMOS, fast pMOS
     - typ
     - 0.5
     - 27
     - 1.2
   * - fs
     - fast nMOS, slow pMOS
     - typ
     - 0.5
     - 27
     - 1.2
   * - tt_wcs
     - tt
     - wcs
     - 0.5
     - 27
     - 1.2
   * - tt_bcs
     - tt
     - bcs
     - 0.5
     - 27
     - 1.2

The benches are openloop (bias and the three OTA stages), cycle (sampler and the whole circuit
with its sequencer) and supply (awake and asleep). ``make crossings`` runs ``signoff sim`` on
``benches/crossings.toml``, which includes ``signoff/abide_hold.toml`` and adds the six corners,
so every row keeps the limit of the sign-off configuration. Each corner is its own ``signoff sim``
call with its own log. Mismatch rows are left out (``--samples 0``). The
openloop and supply decks run at their own input of 0.34 V, with the gain margin also at 0.30
and 0.38 V, and cycle runs at 0.30 and 0.38 V.

Results
-------

Every figure below comes from one run of ``make crossings`` on 2026-12-25 at commit edea336,
with the OTA extracted from its drawn layout and the sampler from its schematic (the kit's junction
areas and estimated wire loads). Rows marked "specification" carry the specification's limit, the others are
the project's own rows. A miss is in bold.

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 8 8 8 8 8 8

   * - Row
     - Limit
     - Set by
     - ss_cold_high
     - ff_hot_low
     - sf
     - fs
     - tt_wcs
     - tt_bcs
   * - dc_gain (dB), output at 0.34 V
     - at least 70
     - specification
     - 88.6
     - 75.7
     - 86.3
     - 86.2
     - 86.3
     - 86.3
   * - phase_margin (deg)
     - at least 45
     - specification
     - 78.0
     - 66.0
     - 73.4
     - 73.9
     - 77.0
     - 69.1
   * - gbw (kHz)
     - at least 25
     - specification
     - 30.7
     - 33.4
     - 32.6
     - 32.1
     - 29.9
     - 35.4
   * - wake_time (us), vin 0.30 V
     - at most 120
     - specification
     - 76.5
     - 85.9
     - 59.3
     - 58.7
     - 61.6
     - 59.0
   * - wake_time (us), vin 0.38 V
     - at most 120
     - specification
     - 69.6
     - 88.2
     - 84.0
     - 55.6
     - 58.6
     - 55.0
   * - awake_power (nW)
     - at most 400
     - specification
     - 224.5
     - 224.2
     - 227.5
     - 227.7
     - 228.0
     - 228.0
   * - sleep_current (nA)
     - at most 1
     - specification
     - 0.134
     - **7.575 missed**
     - 0.403
     - 0.467
     - 0.361
     - 0.352
   * - dc_gain_typ (dB), stretch
     - at least 80
     - specification
     - 88.6
     - **75.7 missed**
     - 86.3
     - 86.2
     - 86.3
     - 86.3
   * - gain_margin (dB), vin 0.30 V
     - at least 6
     - project
     - 9.45
     - 7.45
     - 8.56
     - 8.78
     - 9.35
     - 7.89
   * - gain_margin (dB), vin 0.34 V
     - at least 6
     - project
     - 9.68
     - 7.74
     - 8.81
     - 9.01
     - 9.60
     - 8.13
   * - gain_margin (dB), vin 0.38 V
     - at least 6
     - project
     - 9.90
     - 8.11
     - 9.06
     - 9.25
     - 9.85
     - 8.38
   * - low_end_flat (dB)
     - at most 0.5
     - project
     - 0.048
     - 0.003
     - 0.029
     - 0.029
     - 0.032
     - 0.026
   * - track_residue (mV), vin 0.30 V
     - within 1.5
     - project
     - -0.114
     - -0.073
     - -0.036
     - -0.015
     - -0.021
     - -0.024
   * - track_residue (mV), vin 0.38 V
     - within 1.5
     - project
     - -0.023
     - -0.139
     - -0.076
     - -0.033
     - -0.047
     - -0.054
   * - ready_time (us), vin 0.30 and 0.38 V
     - at most 120
     - project
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
   * - ready_after_settle (us), vin 0.30 V
     - at least 0
     - project
     - 23.5
     - 14.1
     - 40.7
     - 41.3
     - 38.4
     - 41.0
   * - ready_after_settle (us), vin 0.38 V
     - at least 0
     - project
     - 30.4
     - 11.8
     - 16.0
     - 44.4
     - 41.4
     - 45.0
   * - sleep_forward_bias (mV)
     - at most 230
     - project
     - 185.0
     - 133.1
     - 159.6
     - 159.7
     - 159.7
     - 159.5

Misses
------

Two rows are missed, both at ff_hot_low and both outside the conditions at which the
specification sets them.

The power-down current is 7.57 nA against 1 nA. The specification sets that limit at the typical
corner and 27 C only, and the miss is not particular to the crossing. The same supply bench at the
locked fast corner (``make corners``, same netlists) gives 7.85 nA.

The stretch row ``dc_gain_typ`` asks 80 dB at the typical corner. It is printed here because the
crossing run judges every row of its benches at the crossing, and ff_hot_low gives 75.7 dB. The
binding ``dc_gain`` row (70 dB) is met there.

Other findings
--------------

At ff_hot_low the open-loop gain falls to 69.6 dB with the output at 0.38 V (openloop bench, gain
margin run at vin 0.38 V). The ``dc_gain`` row is defined with the output at 0.34 V, where it is
75.7 dB, so this is no miss, but it is the smallest margin of the run.

At ss_cold_high the sleep operating point of the cycle and supply decks falls back to a transient
one ("Transient op started" in their logs), as it does at the locked slow corner (listed in
``signoff/pending``). The figures of those runs are still read from the waveforms.

The tightest timing is at ff_hot_low, with a wake time of 88.2 us and ready rising 11.8 us after
the output has settled (vin 0.38 V). The smallest gain margin is 7.5 dB, also at ff_hot_low.
