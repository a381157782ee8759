Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the
requirements and the plan in hand, working concrete cases by hand calculation and a normalised
loop model. A second reading of the plan and the specification added cases 9 to 12. Case 13 was
found while designing the integrators, in simulation, and is kept here because it changes the
plan's sizing rules.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Input path at 1.08 V, ss, -40 C: a narrow long PMOS mirror diode needs about 1.25 V of
       stack, so the common-gate device falls into triode and the regulation loop opens while
       a peaking-based margin still looks good.
     - serious
     - Mirror pair at W/L = 1, L = 40 um. Booster output and common-gate gate are separate
       ports, so the loop gain is read with a Tian probe.
     - ``input_loop`` prints ``phase_margin_deg`` and ``cg_headroom_mv`` (at least 50 mV).
   * - 2
     - First summing node at 1.08 V: with gm/ID of 6 or less on the mirror output and the DAC
       cell, their cascoded stacks leave an 80 mV window for a 0.1 V state swing.
     - serious
     - Mirror and DAC at W/L = 1, L = 40 um. The state diode sits near its zero-TC point at
       0.54 to 0.57 V over corners.
     - ``gain`` prints the mirror and DAC output change over +-0.12 V; ``modulator`` at
       slow_cold.
   * - 3
     - RST at 0.9 uA: with b held at 0 the mirror's current flows through the state clamp and
       x1 starts near 6; the SR latch holds a stale decision after release.
     - serious
     - During RST the mirror output and the dark-bias cancellation go to a dump, both DAC
       outputs and the ID2/2 source go to a dump, and RST clears both latches.
     - ``modulator`` prints both state offsets at release and the bias-use rows at 0.9 uA.
   * - 4
     - Second state swing: for r of 0.32 or more the second state reaches 1.0 to 1.8, which
       on 5 pF is past the branch bias.
     - serious
     - C2 = 15 pF, C1 = 45 pF, r centred at 0.27.
     - Stability rows at 0.1, 0.5 and 0.9 uA; the model's scan of r (not built yet).
   * - 5
     - A scaled first-integrator output (c = 0.3) gave 35.6 dB into its next stage, and the
       second integrator had no current output.
     - serious
     - Every output is a 1:1 copy of the state current, taken from the state node itself.
     - ``integrators`` prints both gains and signed leaks.
   * - 6
     - A 0.5 % designed leak against a pair mismatch of 0.2 to 0.25 % turns negative in a few
       percent of parts.
     - serious
     - Leak set by the feedback mirror's length ratio; signed leak printed. The mismatch run
       of the leak is not built yet.
     - ``integrators`` prints the signed leak; a 40-sample run is listed as pending.
   * - 7
     - The 128-cycle window alone gives up to +0.0125, so 0.007 for other terms can reach
       0.0203; a model started from an ideal reset can differ by two counts.
     - serious
     - Other terms budgeted at 0.0025 together. The model is to start from the transistor
       run's state at release.
     - ``density_error_typical`` and ``density_error``; model agreement (not built yet).
   * - 8
     - A circuit fault that moves a model figure reruns 18 long runs; after drawing, the
       typical row is judged on the extracted core.
     - minor
     - Both stated in the budgets. CI time is recorded in the README.
     - CI time printed by ``.ci/run``.
   * - 9
     - The bias-use figure read through the cell's own I-V clips: a state driven far below
       cut-off reads 1.0 or less and passes.
     - serious
     - Past 90 % of the branch bias the figure grows with the voltage excursion, scaled to
       0.9 at the 90 % point, in either direction.
     - ``tests/test_measure.py`` (a state 0.4 V past a clipping I-V reads 2.0).
   * - 10
     - Mirror poles at ten times the integrator's unity-gain frequency lag the first output by
       about 1.2 periods, which cancels a share of k2.
     - serious
     - The outputs are taken from the state node directly, so no mirror sits in the k1 path.
       The feedback mirror's pole only adds to the state capacitance. The model's lag term is
       not built yet.
     - ``integrators`` prints the output's lag at 100 kHz.
   * - 11
     - The input stage's phase margin at no stated current: at 0.1 uA the IIN pole falls and
       the margin drops to about 24 degrees.
     - serious
     - Loop gain at Iin = 0 (kept alive by a 0.1 uA dark bias), 0.1, 0.5 and 0.9 uA in one
       run; the smallest margin is the figure.
     - ``input_loop``.
   * - 12
     - A signed density error passes an upper-limit row however low the count is.
     - serious
     - ``density_error`` is printed as a magnitude. The model's agreement figure will be too.
     - ``tests/test_measure.py`` (errors of either sign).
   * - 13
     - Thin-oxide gate tunnelling: a 1u/100u NMOS at 0.6 V draws 1 nA at tt and 6.6 nA at ff
       85 C, with 49 nS of slope per 100 um2. On the first summing node that is 0.001 of
       density per nA and several percent of integrator leak at ff 85 C. The plan's 40u/40u
       PMOS mirror pair draws 3.4 nA at tt and 8 nA at ff 85 C.
     - serious
     - State devices of 0.5u/40u (20 um2) at 0.55 V and PMOS feedback devices of 4u/16u. The
       mirror pair is nine 10u/10u units a side, 900 um2 against the plan's 1600 um2.
     - ``integrators`` at fast_hot; ``gain`` at fast_hot.

Review of the first cut for corners, mismatch and layout
--------------------------------------------------------

The first cut was read as netlists and waveforms, with short single-bench runs on copies. Two
proposed changes of architecture (an integrator without its diode and copy, and a DAC reference
whose pin is the dominant pole) were then read by one reviewer with only the specification and
the plan, who worked the cases by hand and checked the DAC's main loop and the integrator's
output headroom with scratch simulations of ideal-biased devices. The DAC's second cut, now in
the cells, was read again by one reviewer with only the specification, the plan and the new
netlists and benches, who ran ten single-corner simulations on a copy (operating point, IREF
steps with 10 pF, start-up with a late IREF and from forced states, switching with bit patterns)
and found no serious fault. Cases 27 and 28 are that review's findings. Cases marked open are in
``signoff/pending`` or stated there.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 14
     - DAC reference servo: a 2 % step of IREF overshoots 30 % at tt and 44 % at fast_hot;
       a Tian probe reads 38 degrees at fast_hot with 1 pF on the pin and 20 with 5 pF. Lower
       gain raises the margin but slows start-up, since the line and the pin are both slow
       poles.
     - serious
     - Fixed. The pin is the dominant pole (10.8 pF of MIM on the reference cascode's drain),
       a follower from the pin drives the line, and the servo works on the reference cascode.
       The smallest margin over both loops and 1 and 10 pF on the pin is 69.0 degrees
       (fast_hot), and start-up settles in 35.6 us, on the schematic in the whole sign-off run
       of commit dc59150.
     - ``feedback_loop_phase_margin`` and ``bias_startup`` rows.
   * - 15
     - Integrator leak under mismatch: 40 samples at fast_hot give sigma 1.25 % (integrator1)
       and 1.04 % (integrator2), a fifth of them negative. The 0.5 um wide state devices carry
       about 0.8 % of width mismatch each.
     - serious
     - Open. A diode-to-copy sigma of 0.3 % needs about 95 um2 per device, which costs 2.3 %
       of leak in gate tunnelling at fast_hot. The second-cut integrators carry 0.2u-wide
       columns, and their leak under mismatch has not been run.
     - A 40-sample leak row at slow_cold and fast_hot (pending).
   * - 16
     - DC offset at the first summing node: the dark-bias cancellation gave 1.9 nA sigma
       (0.0019 of density at one sigma).
     - serious
     - One 25 nA dark line sets both the dark sink and the cancel sink. Integrator1's own
       imbalance is still open.
     - ``input_offset_density`` on ``gain`` (40 samples, slow_cold); integrator1's part is
       pending.
   * - 17
     - The integrators bench holds each state at its replica level, the loop's operating point
       only at a density of 0.5, and leaves the input path and the DAC off the state node.
     - serious
     - Fixed. The bench holds each state at the loop's mean for D = 0.1, 0.5 and 0.9 with the
       input path, the DAC cells, the bias sources, integrator1's output and the comparator on
       the nodes, through an inductor hold whose offset a Newton search sets. Every point
       converges at the three corners and at ss, -40 C, 1.32 V. The worst is D = 0.9.
     - ``integrators``.
   * - 18
     - 107 of 238 MOS instances lie outside the models' valid range (L 0.13 to 10 um, W 0.15 to
       10 um).
     - serious
     - Fixed. Every MOS in the cells is in range, built from series stacks and parallel
       copies of equal units, with ratios set by count.
     - Every bench on the rebuilt cells.
   * - 19
     - RST release dips the replica lines (integrator1 from 0.56 V to -0.05 V) for about
       4 us; they set the feedback cascodes and the comparator's threshold.
     - moderate
     - Fixed. An always-on reset replica, joined to the state node by RST, leaves the line
       unswitched. The lines move by less than 0.5 mV at every corner.
     - ``integrator1_replica_release`` and ``integrator2_replica_release`` (within 10 mV).
   * - 20
     - Integrator1's output into the second state node is not cascoded; its conductance rises
       from 19 nS to 255 nS when the second state is low at fast_hot. An NMOS cascode there
       keeps only 21 to 45 mV at the second state's lowest excursion at fast_hot (reviewer's
       scratch simulation).
     - serious
     - Fixed. A regulated cascode, whose booster holds the output device's drain 0.15 to
       0.2 V below the state level.
     - ``integrators`` with the second state swept over its excursion.
   * - 21
     - The comparator is an integrating PMOS pre-stage driving a tail-less NMOS latch, a
       double-tail comparator, where the specification names a StrongARM.
     - moderate
     - Kept. A StrongARM with its own clocked tail kicked about 16 mV back into the diode
       loads and always decided one way; the pre-stage also cut the offset sigma from about
       30 nA to 8 nA. The cell and the README describe it as a double-tail stage.
     - ``decision`` block bench (offset under mismatch); modulator rows.
   * - 22
     - A circuit fault patched into a drawn cell's SPICE reaches no simulation, because the
       extracted netlist is simulated.
     - serious
     - Circuit faults go into cells that stay schematic (bias, input_stage, comparator,
       retiming_latch).
     - The ``faults`` item (pending).
   * - 23
     - MIM units of 75u x 90u (6,750 um2) break MIM.g (5,625 um2 per device).
     - moderate
     - Fixed. C1 is six and C2 two units of 75u x 66.6u (7.5 pF each).
     - DRC of the drawn core.
   * - 24
     - Integrators without the diode and the copy (proposed): the cell is no longer the lossless
       integrator of Figure 5 of the reference, and no binding row forces that on the old bench.
       The reviewer proposed keeping Figure 5 with a cascoded diode. On the real-driver bench two
       cascoded Figure 5 versions read 29.6 and 28.8 dB at fast_hot, D = 0.9.
     - serious
     - Figure 5 is kept, with the diode and the copy. A servo drives the PMOS return's gate
       line so that the copy's drain sits on the state node, so the cancellation tracks every
       corner without a cascode under the state. Worst gain 43.8 dB (integrator1, fast_hot,
       D = 0.9). This is a change of architecture, reviewed in the cases below.
     - ``integrators`` on the real-driver bench at every corner.
   * - 25
     - Crossing ss, -40 C, 1.32 V: the first cut's integrators read a negative leak (gain
       -1197 and -520 at 0.1 Hz), so no DC gain.
     - serious
     - Fixed. The second-cut integrators read a positive leak there, 60.6 and 58.6 dB.
     - ``make crossings``.
   * - 26
     - DAC second cut (pin as the dominant pole, follower-driven line, servo on the reference
       cascode): the servo's offset with small devices and the follower's power. Read on the
       cut now in the cells: systematic offset below 0.3 mV with 10u/10u inputs and 3 x 3
       loads, about 0.6 mV sigma by hand (0.24 % of out1 at 3 sigma), and 16.1 uW at tt
       against 13.0 uW for the first cut.
     - low
     - Sizes as stated. Power stays inside the 35 uW design budget.
     - ``gain`` with 40 samples; ``supply_power``.
   * - 27
     - DAC second cut, start-up: the start-up device lifts the servo's output only once the
       line is above its final level, so until then the reference cascode is off and the pin
       charges at 1 uA. With IREF applied 40 us after the supply at slow_cold and 10 pF on the
       pin, out1 peaked at 3.7 times its final current and took 24.3 us to settle within 1 %.
       In the startup bench's own case every branch bias reaches +166 % at 18 us, hidden while
       RST is high.
     - minor
     - Open. The README requires IREF to arrive with the supply. On the third cut the late
       case reads out1 peaks of 6.7, 6.8 and 1.14 times its final value at tt, slow_cold and
       fast_hot, and the currents settle 29 to 30 us after IREF arrives.
     - ``startup`` (``late_peak_ratio``, ``settle_late_us``).
   * - 28
     - Startup bench: ``settle_us`` cannot read below the 31.25 us RST hold, because out1, out2
       and ID2/2 are dumped during RST. The currents that RST does not move settle at 18.8 us
       (1 pF) and 24.3 us (10 pF) at slow_cold, so the margin to release (6.9 us) is not shown.
     - minor
     - Open. The bench now prints ``settle_unswitched_us``. On the second-cut integrators it reads
       31.26 us at every corner, because the input mirror's bias current still moves by more
       than 1 % at release (the others settle by 28.6 to 29.4 us at slow_cold), so the margin
       before release is not shown yet.
     - ``startup``.

Review of the second-cut integrators
------------------------------------

The integrators' second cut (a servo on the PMOS return's gate line, a regulated output cascode
on integrator1, always-on reset replicas) is a change of architecture. It was read by one
reviewer with only the specification, the plan, the netlists and the benches, who ran eight
single-corner scratch simulations on a copy (state sweeps, the servo's loop gain with the state
held and free, a release transient, one-sigma mismatch shifts at tt, and one modulator run at
fast_hot, 0.9 uA). The nominal cancellation (leak 0.04 to 0.19 % over corners), the servo's
systematic offset (under 0.5 nA at the first summing node), the booster loop (68 to 86 degrees)
and the headroom of the return and the clamp were found sound. The cases below are open and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 29
     - The return servo's phase margin falls with the state current: 65 degrees at the branch
       bias (299 nA) but 45.5 at 92 nA, 32 at 61 nA and 2.7 at 37 nA at fast_hot, and 33 at
       48 nA at slow_cold. With integrator1's state held at 24 nA (bias use 0.92, inside the
       row) the servo limit-cycles at 111 kHz, and the return swings from 0.2 to 68 nA. The
       loops bench holds each state at its replica level, so it reads only the 65 degree case.
       No modulator run reached that region (integrator1 stayed between 266 and 517 nA in the
       reviewer's fast_hot, 0.9 uA run).
     - serious
     - Fixed in the third cut. A matched 0.1 uA floor pair, exchanged with the rest, keeps
       current in the return input at an empty state. ``loops`` holds each state at 0.1, 1 and
       1.9 times its branch bias in each static half: the return servos read 61.1 deg at
       worst (fast_hot, 0.1). A scratch transient at fast_hot with the state below its range
       showed no ringing (design notes).
     - ``loops`` at every corner.
   * - 30
     - Mismatch of the 0.2u-wide state columns, from one-sigma shifts at tt: 7.7 nA sigma of
       DC offset at the first summing node (0.0077 of density, 0.023 at 3 sigma, against the
       plan's 0.0025 for everything besides the counting window) and about 2.2 % of leak sigma
       (33 dB at one sigma, half the parts with a negative leak). The first cut's offset sigma
       was 3.7 nA.
     - serious
     - Mended in the third cut: the diode and the copy, the return pair and the floor pair
       trade places on every clock edge (cases 33 to 42). Over 40 samples at slow_cold the
       offset reads -0.00022 to +0.00014 of density at 3 sigma and integrator1's leak -0.057
       to +0.110 %, so the smallest leak is still just negative there (pending).
     - ``exchange`` and ``hold`` rows, 40 samples.
   * - 31
     - Integrator1's regulated cascode holds the output device's drain at the booster's Vgs,
       which does not follow the state. At fast_hot the drain sits at 0.302 V against a
       0.520 V state, the output column is in triode above 0.13 uA, and the output gives
       278 nA for a 299 nA state, with an incremental copy gain of 0.78 at the branch bias
       (0.98 at slow_cold). This moves k1 by about 20 % over corners besides the spread of
       gm1, and the bias-use figure, read from this output's I-V, under-reads the diode's
       peak (0.528 read where the diode reached 0.73 above its bias).
     - moderate
     - Fixed in the third cut. The booster is a pair referenced to the diode's drain with an
       offset of about 0.12 V, so the output column follows the state. ``int1_copy_gain``
       reads 0.989 to 0.995 over the corners. The modulator reads bias use from a copy of the
       diode column.
     - ``integrators`` (``int1_copy_gain``); ``modulator``.
   * - 32
     - The first state is not settled at RST release: 26.6 mV below its replica at fast_hot,
       0.9 uA (x1 = -1.2), and -37, -21 and -91 mV in the integrators' own runs at tt,
       fast_hot and slow_cold. The bias line is up about 25 us after the supply starts, the
       servo holds the return off until about 20 us, and the clamp settles with a time constant
       near 5.6 us. The loop absorbs the offset within the 32 settling cycles.
     - minor
     - Open. A longer RST hold (at least 50 us), stated in the datasheet, or the offset at
       release printed as a row.
     - ``modulator`` (prints ``int1_release_offset_mv``).

Review of the third-cut integrators
-----------------------------------

The exchange of the matched pairs is a change of architecture. Its plan was reviewed before
design by hand calculation and three scratch runs of integrator1 at slow_cold (cases 33 to 37).
The cells were then read by one reviewer with only the specification, the plan and the cells,
who ran about thirty single-corner scratch simulations of the cells alone, with 10 to 20
mismatch samples where stated (cases 38 to 42). Case 43 was found by the exchange bench.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 33
     - Drain switches not exchanged: at slow_cold a 1u/0.13u NMOS switch carrying 0.3 uA drops
       about 106 mV, so its threshold mismatch becomes a drain offset, about 0.16 % of leak at
       3 sigma against a nominal leak of 0.038 %.
     - serious
     - The servo compares the two columns' own drains through Kelvin switches that carry no
       current.
     - ``exchange``, 40 samples.
   * - 34
     - The duty cycle of CLK sets the residual: a 0.5 + d duty leaves e times IB times 2d at
       the first summing node (2.3 nA at 3 sigma for 45/55).
     - moderate
     - CLK is bounded at 50 +- 1 % in the README. The reviewer of case 38 confirmed the
       formula within 0.001 nA on four samples.
     - ``hold`` at 49 and 51 % duty.
   * - 35
     - A floor pair outside the exchange puts its difference on the first summing node, about
       6.6 nA at 3 sigma.
     - moderate
     - The floor pair is exchanged on the same phases.
     - ``exchange`` (``int1_offset_density``).
   * - 36
     - A static ``.noise`` of one half over-reports the exchanged devices' flicker, which the
       exchange moves to 512 kHz.
     - low
     - The noise bench says so. The estimate stays conservative.
     - ``noise``.
   * - 37
     - The exchange at the rising edge acts in integrator2 as a small fixed comparator offset
       (about 0.2 nA), and integrator1's output device is not exchanged.
     - low
     - None needed. The output device's error shifts only the mean of x1.
     - ``modulator``.
   * - 38
     - Leak left by the exchange at slow_cold: the 1u transmission gates are nearly off in the
       middle of the swing (100 to 150 kohm), and their drops reach the return and floor
       devices' drains. Integrator1's mean leak +0.145 % with 0.156 % sigma over 20 samples,
       integrator2's +0.130 % with 0.113 %, so both are negative at mean - 3 sigma. 4u gates
       cut the sigma to 0.031 % but pump 9.3 fC a period (-4.2 nA).
     - moderate
     - The return pair and the floor pair are cascoded below their gates. The exchange bench
       now reads -0.057 to +0.110 % (integrator1) and -0.029 to +0.064 % (integrator2) at
       3 sigma over 40 samples, so the smallest leak is still just negative (pending).
     - ``exchange``, 40 samples at slow_cold and fast_hot.
   * - 39
     - Integrator1's nominal leak at slow_cold with 1u gates turns negative between the mean
       points (-0.175 % at 0.58 V).
     - low
     - Same cause and fix as case 38.
     - ``exchange`` at three mean points, ``integrators``.
   * - 40
     - Integrator1's copy gain at fast_hot falls below 0.97 under about 0.17 of the branch
       bias, where the booster loses its tail.
     - low
     - The booster's tail was raised to 0.2 uA and its pair made narrower. The booster loop
       reads 108 deg at fast_hot with the state at 0.1 of its bias, and ``int1_copy_gain``
       covers the mean points (0.1 to 0.9 of density).
     - ``loops``, ``integrators``.
   * - 41
     - Clock charge per period exceeds about 1 fC at the ends of the state range (-1.09 fC at
       1.9 times the bias at slow_cold, +4.5 fC at 0.17 times at fast_hot), about 0.2 % of
       extra leak there.
     - low
     - None. At the branch bias it is -0.79 fC at slow_cold and under 0.2 fC elsewhere.
     - ``hold``.
   * - 42
     - The clamp leaves the state 16 mV off its level 30 us after a cold start at slow_cold
       (1 mV at 60 us).
     - low
     - As case 32.
     - ``modulator`` (``int1_release_offset_mv``).
   * - 43
     - The servo's input offset is not exchanged: the Kelvin switches put the copy's drain at
       the diode's plus the offset in both halves, about 57 nA of hold current per volt. With
       a 2u/1u pair the clocked hold current read -2.3 to +0.9 nA at 3 sigma at slow_cold.
     - moderate
     - The servo pair is 4u/2u. The hold current reads -0.77 to +0.22 nA at 50 % duty and
       -1.25 to +0.41 nA at the duty bound, which stays pending.
     - ``hold``, 40 samples at slow_cold.
   * - 44
     - Integrator1 at ss, 1.08 V, 85 C, D = 0.9: with 0.34 V for the return stack its
       cascode is in triode, 35.9 dB.
     - serious
     - Return pair 6u/6u (W/L of 1) in both cells. 43.2 dB.
     - ``integrators`` in ``signoff/slow_hot_low.toml``.
