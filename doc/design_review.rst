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
       mirror pair keeps 40u/40u for flicker noise; its gate current is open for the corners.
     - ``integrators`` at fast_hot; ``gain`` at fast_hot.
