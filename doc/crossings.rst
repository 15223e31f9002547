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

Every figure below comes from one run of ``make crossings`` on 2026-12-25 at commit a9ba64d,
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
     - 88.4
     - 75.8
     - 86.1
     - 86.0
     - 86.1
     - 86.1
   * - phase_margin (deg)
     - at least 45
     - specification
     - 81.6
     - 75.5
     - 79.2
     - 78.9
     - 81.6
     - 75.6
   * - gbw (kHz)
     - at least 25
     - specification
     - 30.3
     - 32.4
     - 32.1
     - 31.6
     - 29.4
     - 34.8
   * - wake_time (us), vin 0.30 V
     - at most 120
     - specification
     - 69.2
     - 85.1
     - 68.1
     - 68.9
     - 71.2
     - 65.9
   * - wake_time (us), vin 0.38 V
     - at most 120
     - specification
     - 80.5
     - 88.6
     - 65.2
     - 67.7
     - 69.6
     - 63.6
   * - awake_power (nW)
     - at most 400
     - specification
     - 224.7
     - 229.3
     - 227.9
     - 226.6
     - 227.6
     - 227.6
   * - sleep_current (nA)
     - at most 1
     - specification
     - 0.005
     - **7.042 missed**
     - 0.222
     - 0.306
     - 0.181
     - 0.181
   * - dc_gain_typ (dB), stretch
     - at least 80
     - specification
     - 88.4
     - **75.8 missed**
     - 86.1
     - 86.0
     - 86.1
     - 86.1
   * - gain_margin (dB), vin 0.30 V
     - at least 6
     - project
     - 12.14
     - 11.77
     - 11.89
     - 11.94
     - 12.52
     - 11.21
   * - gain_margin (dB), vin 0.34 V
     - at least 6
     - project
     - 12.39
     - 12.06
     - 12.15
     - 12.20
     - 12.78
     - 11.47
   * - gain_margin (dB), vin 0.38 V
     - at least 6
     - project
     - 12.63
     - 12.47
     - 12.43
     - 12.47
     - 13.06
     - 11.75
   * - low_end_flat (dB)
     - at most 0.5
     - project
     - 0.047
     - 0.001
     - 0.028
     - 0.028
     - 0.031
     - 0.025
   * - track_residue (mV), vin 0.30 V
     - within 1.5
     - project
     - -0.106
     - -0.076
     - -0.036
     - -0.014
     - -0.020
     - -0.024
   * - track_residue (mV), vin 0.38 V
     - within 1.5
     - project
     - -0.020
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
     - 30.8
     - 14.9
     - 31.9
     - 31.1
     - 28.8
     - 34.1
   * - ready_after_settle (us), vin 0.38 V
     - at least 0
     - project
     - 19.5
     - 11.4
     - 34.8
     - 32.3
     - 30.4
     - 36.4
   * - sleep_forward_bias (mV)
     - at most 230
     - project
     - 179.5
     - 45.6
     - 64.4
     - 69.4
     - 67.5
     - 67.5

Misses
------

Two rows are missed, both at ff_hot_low and both outside the conditions at which the
specification sets them.

The power-down current is 7.04 nA against 1 nA. The specification sets that limit at the typical
corner and 27 C only, and the miss is not particular to the crossing: the leakage of the short
series switches and clamps at 70 C sets it, and the same supply bench at the locked fast corner
(sign-off run, same netlists) gives 7.37 nA.

The stretch row ``dc_gain_typ`` asks 80 dB at the typical corner. It is printed here because the
crossing run judges every row of its benches at the crossing, and ff_hot_low gives 75.8 dB. The
binding ``dc_gain`` row (70 dB) is met there.

Other findings
--------------

At ff_hot_low the open-loop gain falls to 69.7 dB with the output at 0.38 V (openloop bench, gain
margin run at vin 0.38 V). The ``dc_gain`` row is defined with the output at 0.34 V, where it is
75.8 dB, so this is no miss, but it is the smallest margin of the run.

Every run starts from its operating point: no log of this run notes ngspice's transient fallback.
The supply bench needs its start hints on the floating wells hn and mid at ss_cold_high as at the
locked slow corner.

The tightest timing is at ff_hot_low, with a wake time of 88.6 us and ready rising 11.4 us after
the output has settled (vin 0.38 V). The smallest gain margin is 11.2 dB, at tt_bcs.
