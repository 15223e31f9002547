Design failures
===============

Each failure met while the schematic was brought up, with its cause and its fix. Figures are from
``signoff sim`` runs of the named bench at the named corner, schematic netlists.

1. Open-loop bench hid the follower's real loop
   The first openloop deck drove inp and read vout with the loop closed through a DC path at inn.
   That transfer skips the mirror pole at nd (about 70 kHz with 1.6 pF of load devices on nd) that
   the follower's own loop goes through. Fix: loop gain of the closed follower by Tian's method,
   broken at inn, which is what ``openloop.sp`` measures (``tests/cases/figures_tian.sp`` checks
   the arithmetic).

2. One gate replica with its well on inn: unstable
   A single replica set the gates of both pairs, with its well on vout. The gates then moved with
   the output and fed it back positively through M1. Phase margin read -23 degrees at tt. Fix:
   separate replicas for each side (items 3 and 10).

3. Shared gate node coupled inn into M1
   With one gate node for both pairs, inn reached the M1 gates through the gate-to-well capacitance
   of M2A/B and worked against the loop. Fix: a gate node for each side, each set by its own
   replica.

4. Replica wells on vdd: GBW varied twice over the input range
   With fixed gate bias, the non-tailed pair current follows the input common mode exponentially
   through the body effect, so g_mb and the GBW roughly doubled from vin = 0.38 to 0.30 V. Fix: the
   replica for the M2 gates has its well on inp, so the pair current stays at 1.5 I_B at every
   input.

5. C_C1 from equation (5) alone
   Equation (5) of Kulej and Khateb (section III) gives C_C1 near 0.2 to 0.4 pF with C_C2 + C_o2,
   but it assumes C_C much larger than the parasitic load of n1, and the first M6/M10 gates put
   about 1.6 pF there. The loop gain over corners and vin set C_C1 instead (item 9).

6. First version oscillated
   The first whole circuit rang at 45 kHz with about 70 mV peak-to-peak at vout; causes were items
   2 and 5. Fixed with them.

7. Minimum-length sampler switches too resistive at slow
   sg13_lv pMOS at L = 0.13 um has the higher threshold at ss: 3.3 MOhm at 0 C with vin = 0.30 V,
   against the 1.8 MOhm that a 12 us track time constant allows. Fix: L = 0.5 um.

8. Hold droop at fast from forward-biased source junctions on hn
   hn rose about 28 mV/ms at fast, 70 C, vin = 0.30 V (about 68 pA net into hn), against the plan's
   20 pA. The source junctions of every pMOS whose well is hn are forward biased by vdd - vin, and
   their current scales with the source width. Narrowing the inputs to 2 um / 20 um cut it but
   raised n_p to 1.77 and cut GBW to 16 kHz. First fix: inputs of 4 um / 10 um. Final fix: item 10.

9. Gain margin of 2 dB behind a phase margin of 57 degrees
   With the plan's output stage (g_m3 4.6 uA/V, output pole near 74 kHz) and M6, M10 drawn as large
   as the loads, the follower's loop gain came back to within 2 dB of unity near 90 kHz, and the
   cycle bench rang at about 90 kHz with +-5 mV at fast, vin = 0.30 V: settling took 137 us.
   Phase margin alone did not show it. Fix: M6 (1 um / 6.25 um) and M10 (5 um / 6.25 um) short,
   so the load on n1 fell about 16 times; C_C2 0.11 pF, C_C1 0.72 pF from loop-gain runs at every
   corner and vin; a project row holds the gain margin to at least 6 dB.

10. The replica cancelled M1's bulk drive
    With M1A/B and their replica MR1 all with wells on inp, MR1 set the M1 gates so that M1 carried
    1.5 I_B whatever inp was: M1 added no gain, only 10.7 um of forward-biased source junction and
    about 0.3 pF of gate-to-well capacitance on hn. With them on hn, a conversion at fast, vin =
    0.30 V, still drifted 2.8 mV in the 100 us after ready and settle_us read 128 us (limit 120).
    Fix: M1A/B and MR1 have their wells on vdd; inp drives the pair through MR2's well and the M2
    gates. hn now carries 2.67 um of source junction, and the droop over 1 ms at tt, 70 C, 0.525 V
    is 4.6 mV (``tests/test_droop.py``). The systematic offset rose from about 2 mV to 4.4 to 5.6 mV
    (the two replica sinks now sit 40 mV apart in drain voltage), until item 14.

11. Track from a discharged hold node at slow
    Started with hn at 0 V, S2 slews in weak inversion with its drain far below its source, and the
    10 um switches left hn 1.46 mV short of vin when track fell at slow, vin = 0.30 V (limit 1.5).
    Fix: S1 and S2 14 um wide: 0.12 mV.

12. Pedestal of 3.8 to 7.3 mV at fast
    When track falls, half of S2's channel charge and its gate overlap charge land on hn, and the
    charge grows with vin. Fix: a half-size dummy pMOS on hn driven by the inverse of S2's gate. The
    held error at fast fell from 10.8 to 12.5 mV (10 um switches, no dummy) to 8.3 to 9.6 mV with
    14 um switches and the dummy.

13. Sleep operating point fell back to a transient one
    Asleep, the input stage's source node is held only by off devices, and ngspice's Newton method
    did not find the operating point; it took a transient one from an arbitrary state instead, with
    vout at 0.28 V rather than parked at vdd. Fix: a start hint of 0 V on that node in the
    conversion benches, and hn held at 0 V for the operating point. tt and fast now converge. Slow
    still falls back, also with start hints on every OTA node at the values that a 20 ms sleep
    transient of the OTA settles to at slow. There the transient operating point leaves vout at
    0.27 V, and the park switch brings it to within 1 mV of vdd before en rises at 15 us (cycle
    bench, slow, vin = 0.30 V). In the sign-off run, 2 of the 60 mismatch samples of the hold
    bench at tt also fall back, with vout at vdd from the start. It stays listed in
    ``signoff/pending``.

14. Systematic offset from the replica sinks
    With the wells of M1A/B and MR1 on vdd (item 10) and MR1 as wide as MR2, vg1 sat 30 to 40 mV
    below vg2. The sinks MC1 and MC2 then ran at different drain voltages, so M1 and M2 no longer
    carried the same current at balance. In the hold bench the held error at zero mismatch read
    5.2 to 5.8 mV at tt and 8.3 to 9.6 mV at fast, and 19.6 mV (mean + 3 sigma of 30 samples) at
    tt. Fix: MR1 6.4 um
    and M1A/B 9.6 um wide, 2.4 times MR2 and M2, which lifts vg1 to vg2 at mid-range. The held
    error is now 0.65 to 1.0 mV at tt, 1.9 to 2.3 mV at slow and fast, and 12.9 mV over 30
    samples. Gain, GBW and phase margin moved by less than 1 dB, 1 kHz and 1.5 degrees.

15. Output stage at 1.5 times its quiescent current
    The output stage drew 460 nA in M9/M10 at tt where 300 nA was meant, and the whole circuit
    369 nW. M10 was one 5 um device against the 1 um M6 that sets n1, and the narrow M6 has the
    higher narrow-channel threshold, so M10 carried 7.6 times M6's current, not 5 times. The drain
    voltages (n2 at 0.27 V, vout at 0.34 V) account for only about 5 %. Fix: every ratio in the
    output stage is a count of equal units. M10 is four 1 um / 6.25 um units of M6 and M9 eight
    units of M7, so M9/M10 carry 262 nA and M7/M8 33 nA, and the whole circuit draws 228 nW at tt
    (supply bench, schematic). Phase margin, gain margin and GBW moved by less than 2 degrees,
    1 dB and 1 kHz.

16. No operating point with two sleeping copies
    The supply bench also builds the circuit from its blocks, with a sense source in each block's
    supply, to print the branch currents. With both copies asleep at the start, ngspice found no
    operating point and fell back to a transient one, and the sleep current read 0.368 nA instead
    of 0.343 nA. Each copy alone converged. Fix: the copy starts awake and tracking, and holds from
    100 us like the circuit, so the two agree in the awake window.

17. Ideal elements in a drawn block
    signoff's LVS refused the OTA because its schematic held the estimated wire loads
    (``cparasitic``), which it counts as ideal elements that can't be drawn. Fix: the drawn blocks
    lose their wire loads, since the extraction gives the wiring. The well junctions of inp and inn,
    which the kit's extraction does not give, moved to ``abide_hold.spice``.

18. PCell labels read as nets
    The kit's PCells write names such as "well" and "sub!" as text on drawn layers, and the
    extraction read them as nets, which split and merged nets against the schematic. Fix:
    ``layout/ota.py`` clears every text on drawn layers after flattening and keeps only the port
    labels.

19. Sleep operating point lost on the extracted OTA
    Once the OTA was simulated from its layout, the supply bench at tt, 17 of its 30 mismatch
    samples, and the cycle and hold benches at tt with vin = 0.30 V fell back to a transient
    operating point. The start hint named the schematic's node ``xin.ns``, and signoff maps inner
    names in ``v()`` but not in ``.nodeset``, so the hint was dropped. Fix: the hint names the
    extracted OTA's flat node ``xin_ns``, the supply bench hints the floating hold node (0.43 V at
    tt), and the Newton limit ``itl1`` is 3000 in place of 100 (one sample still needed more than
    1000). Every tt and fast run of the sign-off now converges. At slow the cycle and hold benches
    still fall back. ``rshunt`` (1e14 and 1e15 ohm) and ``gminsteps`` were tried on the schematic,
    and ``itl1`` up to 10000 and a smaller ``gmin`` on the extracted OTA. This is the fourth attempt
    at failure 13, and it stays in ``signoff/pending``.

20. Output noise twice its share
    The noise bench (an estimate from .noise, 1 Hz to 10 MHz) gives 1.8 to 2.2 mV at 3 sigma over
    the corners against the 1 mV share of the held-error budget. Most of it is a flat floor of
    about 2.5 uV per root hertz up to 30 kHz from the input stage and bias, because the bulk-driven
    pair's transconductance is eta (0.2) times a gate's, and the replicas MR1 and MR2 add their own
    noise at the pair's gates. Halving it would need about four times the input-stage current.
    Three attempts were run on the schematic at tt (``signoff sim`` of the noise, openloop and
    supply benches with ``--schematic``, on a copy of commit 73b6382), against the schematic's
    own 1.98 mV, 33.0 kHz and 228 nW:

    * input stage at twice its current (MC1 and MC2 two units each) with C_C1 doubled to keep the
      bandwidth: 1.70 mV, GBW 31.1 kHz, 267 nW;
    * four times the current with C_C1 four times larger (44 x 44 um): 1.50 mV, GBW 26.9 kHz
      (2 kHz from the limit at tt, so under it at slow), 344 nW;
    * C_C1 doubled alone: 1.58 mV, GBW 17.7 kHz, under the 25 kHz limit.

    The noise falls more slowly than the input pair's thermal noise would, so a fair part of it
    comes from elsewhere, and 1 mV is out of reach within the power and GBW limits.
    Not fixed: the held error's reserve covers it (README, held-error budget), and the stretch row
    ``noise_share`` prints it.

21. Model held error sloped where the circuit's is flat
    The model's first offset was one figure, vout minus vin of the OTA alone as a follower at
    0.34 V (0.48 mV at tt). Its held error then ran from 0.55 mV at vin 0.30 V to 2.01 mV at
    0.38 V at tt, while the hold bench reads 1.19 and 1.25 mV. In hold the follower's offset is
    1.14 mV at 0.30 V and -0.21 mV at 0.38 V (``ip_hold.sp``, vout minus hn after 200 us), and it
    cancels most of the pedestal's slope. Fix: the offset is measured in the hold runs at both
    inputs and is linear in hn like the pedestal and droop. The model's held error is now within
    0.17 mV of the hold bench's at every corner and both inputs (sign-off run).

22. A wider reference device could not be drawn in place
    The first circuit fault for the model bench drew M11 at 4 um in place of 2 um. The long nMOS
    column of ``layout/ota.py`` places its rows by fixed coordinates, so the wider row overlapped
    its neighbour and extraction found vdd shorted to vss. The fault now wires the dummy beside
    M11 as a second reference unit, the same doubled width, and LVS of the patched copy matches
    (``signoff run signoff/ota.toml --only lvs``).


23. Parallel layout builds deleted each other's PCell file
    signoff builds the planted faults' layouts at the same time, and the kit's PCell library
    writes each PCell's preprocessed code to one fixed name in the temporary folder and deletes it
    after loading. One build then found its file gone and stopped with FileNotFoundError, so CI
    failed on a clean clone once in a few runs (4 of 20 parallel OTA builds). Fix:
    ``layout/ota.py`` sets ``tempfile.tempdir`` to a folder of its own before the import, and writes
    its picture only where the caller names it. ``tests/test_layout_builds.py`` runs six builds at
    once.

24. Power-down left seven OTA nodes floating
    Asleep, n1, n2, nd, ns, n7, vg1 and vg2 were held only by off devices, so at slow no sleep
    operating point existed and every start hint and Newton limit of failures 13 and 19 only moved
    the problem. Fix: a clamp on every node. A first draft clamped the nodes between a long device
    and its series switch (ns, s8, s10, s12) to vss, across the switch. A DC run of single kit
    devices at zero gate drive (0.5 V across, a study deck outside the project's benches) showed
    why that is wrong: a 2/50 nMOS leaks 81 pA at
    tt and 0.78 nA at ff and 70 C, a 1/6.25 one 110 pA and 1.8 nA, against 14 pA and 0.56 nA for a
    1/0.13 switch, because the kit's short devices have the higher threshold. Those nodes now
    go to vdd, so only the switch sees the supply. The sleep current is 0.181 nA at tt, 0.005 nA at
    slow and 7.4 nA at fast (supply bench, sign-off run). The floating sampler well mid still
    needs a start hint in the supply bench at slow, where it is held by femtoamperes.

25. Forward bias of the input wells at three sigma
    At fast with vin 0.30 V, MR2's source junction sat at vdd - vin = 225 mV and a negative offset
    took M2A/B past 230 mV at mean plus three sigma. A pMOS from vdd with its gate at vss was
    tried first as the source drop: at 0.5 V of drive it is near threshold, and a 0.5/10 device
    dropped 0.07 V at fast but could not carry the 80 nA at all at tt or slow. Fix: an nMOS
    on the 1.2 V en (1/50), deep in triode, drops 22 to 23 mV at all three corners. All six pMOS
    of the input stage sit on that rail, so vg1 and vg2 move with it and MC1 and MC2 keep equal
    drain voltages. The row now reads 209.9 mV at fast (30 samples, 3 sigma).

26. Droop quoted at its best input
    The droop row ran at vin 0.30 V, where hn in fact rises at fast (3.55 mV over 1 ms). At
    0.38 V it falls 8.2 mV. A study deck outside the project's benches, with a sense source on every terminal of hn (DC
    in the hold state, schematic cells, fast, 0.38 V), found 22.6 pA leaving through the gate oxide of the dummy Sd, which is on
    in hold with its gate at 0 V, against 3.6 pA into hn from MR2's forward source junction and
    4.4 pA from S2's gate overlap (its gate at vdd). At 0.30 V the junction carries 14.8 pA and wins.
    These are the model's own currents; gmin does not reach them. Fix: both inputs are read, and
    the leak is named in the held-error budget. The lower source rail cuts MR2's junction current
    by a third, so the droop at 0.38 V grew from 8.2 to 8.5 mV.

27. LU.b measured with square ties
    The script grew the substrate ties with square corners, so an N+ square 26.9 um from a tie on
    the diagonal read 19.5 um and passed, where the kit's deck flags it. Fix: 0.5 um octagonal
    steps, as the deck sizes its ties, with a test of that case.

28. Co-simulated reset held low from time zero
    With the two-flop synchronisers in the sequencer, the cycle bench read ready 120 us after en
    and a tracking residue of -26.7 mV at tt: en and track pulsed high from 15 to 25 us and rose
    again at 35 us. The bench held rst_n low from time zero, so under d_cosim Icarus saw no
    falling edge on it, the reset synchroniser started unknown, and the unknown start
    synchroniser let the state machine leave IDLE. Fix: every deck that runs the sequencer drives
    rst_n high at time zero and low from 0.1 us to 1 us, and the model's Icarus testbench asserts
    it with a nonblocking assignment. en then rises at 45 us, as the synchronisers give.

29. No-fill marking read by Magic as obstructions
    The kit's fill leaves out datatype 23 of each layer, so the leaves were first marked with it
    on every layer. Magic reads those layers as obstruction types on the planes of the layers
    they mark. On the active plane the Activ marking painted over every gate's poly outside
    Activ and cut the gates from their contacts, so LVS of the sampler and the OTA failed (79
    nets in the OTA where there are 23). On the metal planes the markings hid wiring from the
    extraction: the OTA's wiring read 585.5 fF with them and 712.2 fF without, 13 to 16 fF less
    on each of out, nd, n1 and n2, and the phase margin rose by 0.7 to 0.9 degrees. Fix: the
    metals and top metals take NoMetFiller (160/0), which the kit's Metal and TopMetal fill
    scripts also leave empty and which Magic does not extract, and the Activ marking leaves out
    the poly outside Activ (``rules.mark_no_fill``).

30. The macro's LVS refused the IP's netlist
    ``abide_hold.spice`` carries the signal wells' junctions as ``cparasitic`` above the leaves,
    because Magic extracts no well capacitance. LVS of the macro against it failed: "the
    schematic holds ideal elements, which can't be drawn". Fix: ``abide_hold_drawn.spice`` is the
    IP as drawn, the macro's LVS netlist, and ``abide_hold.spice`` stays the simulation netlist;
    a test holds the two to the same leaves and nets. The macro's bench adds the wells to the
    extracted macro.

31. Macro pins deeper than the metal under them
    The first macro drew each top-edge pin 1 um deep over the sampler's pins, which are 0.75 um
    pads. The kit's deck flagged Pin.f_M3 (pin not enclosed by Metal3) three times and signoff's
    LEF check found vin, track and hold off their nets' metal. Fix: the macro takes the sampler's
    own pin shapes at the top edge.

32. Trim DAC's nd switch that did not conduct at the slow corner
    The sign's switch into nd takes the 0.5 V level of trim[5]'s inverter, so at the slow corner
    it has 0.3 V of drive from nd. Drawn 1/0.13 um, it passed almost nothing there: code +31 moved
    the offset 0.75 mV above code 0. A 0.3/0.5 um one reached 11.2 mV. Fix: 1/0.5 um, whose
    threshold at that length is low enough, and which reaches 27.7 mV above code 0 at slow. Found in
    study decks outside the project's benches, an operating point of the follower at each code;
    the code sweep (``benches/trim_sweep.sp``) reads the same figures.

33. Trim DAC's leaks at the fast corner
    The first steering had one nMOS from each bit's branch to the sum. A branch that is dumped
    sits near 0.03 V at ff and 70 C, so the nMOS of a bit that is off had almost no negative gate
    drive and leaked 47 pA out of the sum: the steps at fast ran from 0.03 to 1.7 mV. A long nd
    switch (2/4 um) drew 70 pA more into nd through its gate oxide, and a 2 um dump pMOS with
    1.2 V on its gate about 19 pA into each bit that was on. Fix: two 0.15 um nMOS in series for
    each bit with a pMOS pull-up on their middle, so the upper one is 0.13 V under its source
    (4.5 pA), the kit's smallest switches everywhere on the 1.2 V levels, a 0.5 um dump pMOS and
    a 1/0.5 um nd switch. The steps at fast are now 0.76 to 1.38 mV, and code 0 moves the offset
    by 0.2 mV there. Found in the same study decks.

34. No LEF for the bracketed trim pins
    ``layout/lef.tcl`` finds each port of the list in Magic's labels with Tcl's ``lsearch``, which
    matches a pattern by default, so ``trim[5]`` read as a character class never matched itself
    and no LEF was written. Fix: ``lsearch -exact``.

35. A trim search in one ngspice run
    The search was first one ngspice run per sample, with ``alterparam`` and ``reset`` between
    conversions. After a reset the co-simulated sequencer (d_cosim with Icarus) does not run
    again ("This VVP simulation has already run and can not be reused"), so en never rose. Fix:
    each conversion is its own run with the same header, netlist and instance order, which draws
    the same mismatch: the trim bench's read at code 0 equalled the hold bench's for the same
    seed, two seeds at each corner, in a study run on the schematic.

36. The bulk bench read nd inside the input stage
    With the trim DAC on nd, nd became a net of the OTA itself, and the extracted OTA names it
    ``nd`` rather than ``xin_nd``. The bulk bench read ``xdut.xin.nd`` and the sign-off's rows
    ``eta_measured`` and ``junction_areas`` had no value. Fix: the bench reads ``xdut.nd``, and the
    supply bench ``xdut.xota.nd``.
