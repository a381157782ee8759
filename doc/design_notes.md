# Design notes

Failures met while building the first cut, each with its cause and the fix that went in. Figures are from schematic runs through `signoff sim` at the corner named.

## Integrators

- **Leak of 2.2 % where 0.5 % was designed (tt).** On this kit's models the output conductance of a long NMOS stays near 1 % of its gm whatever its length (1u/80u and 4u/320u alike). The state diode's own gds adds that straight to the leak, and the feedback copy, whose drain sits on the PMOS diode, adds about 0.5 % more. Fix: the feedback mirror's output device is 1.4 % shorter than its input (15.78 um against 16 um) to cancel the diode's gds, and the copy is cascoded from a level one Vgs above the replica, so its drain follows the diode's Vds where the supply allows.
- **Cascoded state diode in triode at fast_hot.** A gm/ID near 5 is needed for class A over the 0.12 V swing, which puts the diode's Vdsat at 0.37 V at fast_hot against a Vgs of 0.54 V. No cascode fits under the diode or the 1:1 outputs. Fix: the diode and its outputs are plain, and the gds is cancelled as above.
- **Leak of 3 to 6 % at fast_hot only.** Gate tunnelling: a 1u/100u thin-oxide NMOS at 0.6 V draws 1 nA at tt and 6.6 nA at ff 85 C, with a slope of 49 nS per 100 um2, against a gm of 1.3 uS. Fix: state devices of 0.5u/40u (20 um2, 77 pA at tt), and feedback PMOS of 4u/16u in place of 10u/40u, which also kept their gate current out of the feedback.
- **Feedback mirror cascode in triode at fast_hot.** With 10u/10u cascodes the input cascode had 0.14 V against a Vdsat of 0.16 V, so the mirror ratio moved with current. Fix: 20u/5u cascodes in weak inversion and a 2u/20u cascode diode.
- **DC imbalance of 4 nA at the operating point.** The shortened mirror output that cancels the gds in small signal also returns 1.4 % too much current. A first fix, an NMOS stack on the replica line sinking from the state node, put 650 um2 of gate on the replica and pulled it 12 mV low at fast_hot. Fix: two 0.5u/100u PMOS from the branch-bias line feed the 4 nA into the mirror's input diode, a low-impedance node where gate current does no harm. The imbalance is now -0.1, +0.8 and +0.9 nA at the three corners.
- **States 0.45 V short of their level at RST release.** The replica branch (0.3 uA) had to charge 45 pF through the clamp, about 7 mV/us. Fix: during RST the replica runs at eight times the branch current at the same current density. One 28u device gave 5.6 times a 4u device, not 7, and left the reset level 28 mV low, so the extra source is seven 4u/16u copies. An NMOS switch in series with the extra diodes leaked 16 nA at fast_hot with its source at 0 V, so only the extra diodes' gates are switched now. Reset and running levels agree within 1 to 5 mV.
- **DC gain bench read -2159 for integrator1.** Its output went into the second state node, whose conductance at 0.1 Hz is a few nS, so that node swung by 1e11 V in the ac solution and the output device's gds dominated the ammeter. Fix: the next stage's state is held at its replica level while the output current is read.
- **Gain read in +-20 pA DC steps was noise.** The step sat below reltol times the branch current. Fix: a 0.1 Hz ac run with the state held at its replica level by a servo filtered at 1e9 s.

## Input path, DAC and decision

- **Mirror gain 2.5 % low at 1 uA with a plain diode input.** The output device had 0.17 V across it against the diode's 0.52 V. Fix: both sides of the 40u/40u pair are cascoded from one gate line. At slow_cold with the output at 0.73 V the NMOS-only pass switch ran out of gate drive, so the output passes a transmission gate.
- **Dark-bias cancellation moved 8 nA over the summing-node swing.** The long NMOS sink has an Early voltage near 5 V. Fix: the sink hangs below the output cascode, with its own cascode copying the diode's drain voltage.
- **Mirror pair gate current.** The 40u/40u pair draws 3.4 nA at tt and 8 nA at fast_hot at 0.9 uA, which shows as -0.66 % of full-scale gain at fast_hot. A 10u/10u pair would cut it but about quadruple the flicker noise. It stays open for the corner work.
- **A diode-connected DAC reference could not match the cells to 0.1 %.** On this kit's models the 40u/40u unit gains 3.7 % of current between Vds = 0.17 and 0.3 V. Fix: the reference's drain is servoed to the out1 cell's drain by a small PMOS-input amplifier that drives the reference line.
- **DAC switching charge of 1 to 4 fC per transition** against 1 fC planned, mostly a slow recovery of the switch level after the drivers switch. Open; the density at tt stays inside its row.
- **First StrongARM always decided q = 0.** About 0.26 V of common-mode and 16 mV of differential kickback hit the high-impedance diode loads, and the SR latch loaded the two outputs unequally. Fix: 150 fF of MIM on each input, identical output gates, and a PMOS integrating pre-stage mirrored from the loads ahead of the NMOS StrongARM latch, which also cut the offset sigma from about 30 nA to 8 nA.

## Bias tree

- **IB1 and ID2/2 into the second summing node 19 % and 30 % high.** Narrow PMOS (1.2u and 0.5u at L = 16 um) run rich against the 4u diode. Each 34 nA there moves the first state's mean by one unit. Fix: IB1 is made exactly as integrator1 makes its branch bias (NMOS sink into a 4u/16u PMOS diode and a 4u/16u copy), and ID2/2 uses a 1.2u-wide NMOS with the ratio set by length. A 0.5u NMOS drifted by 28 nA over corners.
- **Copies at L = 10 um off the L = 40 um reference by a factor of 4.** In weak inversion the threshold difference between the lengths is 50 mV. Fix: one 40u/40u copy of the reference is the only gate on the reference line, and the tree works from its PMOS line.

## Benches and tools

- **Leaf cells missing from a deck that uses only the top cell.** signoff includes the listed cells that a deck names. Fix: decks `.include $ROOT/cells/cobcurrentsigma.spice`, which signoff follows.
- **`{vdd}` and `iin` inside `.control`.** Braces are not expanded there, and `iin` resolved to the node v(iin). Fix: `.csparam` vectors with names of their own.
- **`-i(vdd)` after another vector in `wrdata`.** It was read as a subtraction and silently merged two columns. The post's field count caught it. Fix: the current is a named vector first.
- **Modulator run of 5 min 42 s.** `tran 5n` also capped the step at 5 ns, and gear at reltol 1e-4 is slower than needed for a one-bit count. Fix: `tran 50n` with a 200 ns cap and the default integration, 1 min 48 s at tt before the step control of the next note was added.
- **Modulator runs stopped with 'timestep too small' 30 to 40 ns after a rising clock edge**, at 0.1 to 0.9 uA and at random cycles, naming iin or iref. The solver had grown its step to 2.6 ns while the comparator's ramps rose and then failed as the latch regenerated. Trapezoidal integration, rshunt and itl4 = 100 did not help, and looser error control (trtol 7) also gave 24 uW against 12 uW and a second-integrator bias use of 0.89 against 0.24. Fix: gear at reltol 5e-4 and trtol 3, which reproduce the reltol 1e-4 figures, and a bench source whose corners are breakpoints every 4 ns through the regeneration window. One run in twelve still stopped, at a point where Newton failed on iin or iref, both high-impedance nodes inside high-gain loops (1 mV on the DAC's reference line moves iref by volts). Fix: vntol 1e-5 and abstol 1e-11, and 1 pF on the IREF pin for the pin and its source.
- **CI printed zero CPU time.** `times | tail` ran `times` in a subshell of the pipe, which has no children of its own. Fix: `times` writes to a file that `tail` reads.
- **Two of 40 mismatch samples of the gain bench at +-50 to 112 %.** Their first operating point failed, and ngspice fell back to a transient solution with every current near zero. Fix: more operating-point iterations, and the post refuses a summing-node level or DAC current that is not physical.

## Figure 5 with the real drivers

A rewrite of the integrators bench was tried that holds each state at the loop's mean for densities of 0.1, 0.5 and 0.9, with the input mirror, the DAC cells and the bias sources on the state nodes. Two cascoded versions of the lossless integrator of Figure 5 of "Electronically tunable MOS-only current-mode high-order band-pass filters" (Section 2.1) were run on it, each with in-range output stacks (three 0.3u/8u in series, cascoded). Neither is in the cells yet, and the committed cells are still the first cut.

- **Cascodes of the diode and the copy on the replica line: 29.6 dB at fast_hot, D = 0.9 (schematic, tt and fast_hot only).** At D = 0.9 the first state sits 74 mV below the replica, which leaves the diode's cascode 70 mV of Vds. It drops into triode, its stack's drain moves while the copy's does not, and the copy returns 3.3 % more than the diode sinks. The same cell read 42.8 dB at tt.
- **Self-cascoded diode and copy (cascode gates on the state node, 2u/1u): 28.8 dB at fast_hot, 40.2 dB at tt.** The two composite devices see the same gates, but the copy's cascode drain sits on the PMOS mirror's input, 0.4 V from the state node, and the PMOS return adds its own gds.
- **Without the diode and the copy** (MIM array, one cascoded output stack and the clamp on the node) the same bench read 58.7 and 57.3 dB at tt and 40.7 and 50.5 dB at fast_hot, but its operating point failed at slow_cold and no modulator run was made. That cell is no longer the lossless integrator of Figure 5, and it needs the architecture review before it can replace the first cut.

## DAC and bias tree, second cut

The DAC and the bias tree are built from 10u/10u units. The IREF pin is the drain of the reference cascode and carries the loop's dominant pole (10.8 pF of MIM), an NMOS follower from the pin drives the gate line, and the drain servo drives the cascode's gate. Figures are from `signoff sim` on the schematic.

- **Diode-connected reference failed at fast_hot.** With the pin as the gate line itself (one pole, no follower), the line sat at 0.160 V and out1's drain at 0.162 V, so the reference cascode had no Vds and the servo left the reference drain 3.4 mV off. Fix: the follower (20u/10u, 3 uA) lifts the pin 0.19 to 0.33 V above the line.
- **Bias branches 7 to 15 % rich (ib_int1 0.345 uA for 0.3).** The tree's copy of the line had its drain on a PMOS diode at 0.55 V while the reference sits near 0.13 V, where a unit gains 0.13 % per mV, and the NMOS sinks ran at 0.6 V against their diode's 0.25 V. Fix: the copy is cascoded like a DAC cell and every 0.3 uA sink is cascoded from a diode stacked on the NMOS line. ib_int1 is 0.302 to 0.303 uA at the three corners.
- **Start-up deadlock of the cascoded copy.** Its cascode gate is the DAC's switch level, which the tree itself feeds. Fix: the switch level comes from a separate uncascoded copy.
- **Series stacks do not divide current by their height.** A four-high 4u/8u PMOS stack gave 0.533 uA against a two-high diode at 1 uA. Fix: ratios are parallel counts of identical stacks.
- **Input-path sources 5 to 9 % low.** The new PMOS line sat 9 to 16 mV lower in Vsg than the first cut's. Fix: two 4u/9u in series, within 1 mV of the first cut's level at the three corners.
- **ID2/2 a few percent rich.** A stack with its drain on the PMOS diode does not match out2, whose drain sits at the cell level. Fix: the ID2/2 stack sits in the DAC array, cascoded from the switch level, and a DAC port (`half`) feeds it to the tree's PMOS mirror into the second summing node.
- **Servo offset of 0.9 mV sigma** with single 1u/10u loads. Fix: each load is three stacks of three units. The larger loads cut the servo's margin from 77 to 62 degrees, and 2.4 pF of compensation in place of 1.35 pF brought it back to 69 to 72 degrees.
- **The modulator stopped on iref at fast_hot, 0.3 uA,** 17 ns after a rising clock edge with the pin static to six digits, and a 1 fF change of a wire load let the run pass that point. A diode from the pin into the reference drain also let it pass, but then one gain-bench mismatch sample of 40 lost its operating point at slow_cold. The diode was taken out again, because the cause was the solver's step during regeneration (next section).

## Solver stops at the clock edges

- **'Timestep too small' naming iin or iref, 3 runs in 12.** In runs that saved every node, the named node and the input path were static to 10 uV over the last 20 us. ngspice names the last node that failed its Newton test in node order, and iin is the deck's second node. Every stop lay 17 to 19 ns after a rising clock edge (the comparator regenerating) or 0.6 ns after a falling edge (the retiming latch switching), where the solver arrived with steps of 190 to 200 ns because the slow bias lines let it cross the quiet half of each period in a few steps. Fix: the step-control source has breakpoints every 2 ns from 4 to 60 ns after each rising edge and through the first 20 ns after each falling edge. The three stopped runs of the input path's second cut (tt 0.3 uA, fast_hot 0.5 uA, slow_cold 0.9 uA) and the DAC's stopped run (fast_hot 0.3 uA) then finished, with the maximum step left at 200 ns. A cap of 20 ns on the step also let two of those runs pass; its run time was not compared.
- **Integrators bench gave no value in CI after the DAC's second cut landed.** Its deck still instantiated the DAC and the bias tree with the first cut's ports ('Too few parameters for subcircuit type "dac"'). The gain, noise and integrators decks and the top cell each repeat the two port lines, and only the first two had been updated. Fix: the integrators deck joins the new ports as the top cell does. The repetition stays, so a port change must be carried into every deck that instantiates the DAC or the bias tree.
- **Waveform time stamps repeated.** With 2 ns breakpoints the solver takes steps that six printed digits cannot tell apart, and the post refused a time scale that did not increase (slow_cold, 0.5 uA). Fix: the modulator deck writes twelve digits (`numdgt`).

## Input path, second cut

The input path is built from in-range units. Each side of the mirror pair is three parallel stacks of three 10u/10u PMOS, and both sides are cascoded from one line. One dark line, fed by the bias tree at 0.2 uA into sixteen 2u/10u columns, sets both the input stage's dark sink and the mirror's cancel sink at 25 nA, and it reaches the mirror through its `dark` port. The input stage's two 2 pF compensation capacitors return to VDD, and the mirror's cascode line has 2 pF to VSS. The bias tree's two input-path sources are each ten units of its PMOS line (4u/9u) in series.

Block figures of this cut, on the schematic, from `signoff sim signoff/cobcurrentsigma.toml BENCH --corner C`:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Input loop phase margin, smallest over Iin = 0 to 0.9 uA | 68.0 deg | 69.9 deg | 86.8 deg |
| Common-gate headroom, smallest | 416 mV | 175 mV | 668 mV |
| Input noise at 0.1, 0.5 and 0.9 uA | 54.3, 59.7, 64.6 pA | 56.0, 61.2, 66.1 pA | 51.5, 56.8, 61.9 pA |
| Full-scale gain error, mean +-3 sigma of 40 samples | | -1.17 to +1.00 % | |
| Offset at the first summing node as density at 0.3 uA, mean +-3 sigma of 40 samples | | -0.0016 to +0.0010 | |
| Modulator density error at 0.3 uA | 0.0047 | 0.0047 | 0.0031 |
| First integrator's bias use, worst of 0.1, 0.5 and 0.9 uA | 0.652 | 0.804 (0.1 uA stopped) | 0.669 |
| Second integrator's bias use, worst of 0.1, 0.5 and 0.9 uA | 0.427 | 0.535 (0.1 uA stopped) | 0.379 |

Earlier builds of this cut, from the same sizes, met the block rows but did not stay in the cells. Their two faults and those found in this build are below.

- **Input stage dead for 90 to 120 us after power-up (earlier build, slow_cold).** With the compensation capacitors on VSS, the booster load slewed the booster output at 25 nA into them, about 6 mV/us, while it had to reach 0.37 to 0.55 V. The common-gate device stayed off and the photodiode pulled IIN below VSS. Fix: the capacitors return to VDD, so the booster output rises with the supply and is pulled down to its level. VDD is small-signal ground, so the loop gain and the noise do not change.
- **First integrator's bias use of 1.016 at slow_cold, 0.9 uA (earlier build), 0.895 in this build.** The peak came three cycles after RST release, and this build also read a density error of 0.017 at 0.9 uA. A scratch copy of the modulator deck that saved the mirror's output current showed 2.42 uA for 0.9 uA at release, 1.18 uA 2 us later and 0.93 uA after 4 us, which is about three units of x1. The cause is the mirror's cascode line, a PMOS diode fed from the bias tree. At slow_cold the tree comes up 15 to 20 us after the supply, because the DAC's reference pin charges its 10.8 pF at 1 uA. Until then the line sat at VDD and the cascodes were off, so the photodiode drew its current from the mirror's input node (about 15 pF of gate) through the common-gate device and pulled IIN to -0.135 V. When the line came up, the mirror diode started from 1 V of Vsg. Fix: 2 pF from the cascode line to VSS, so the line starts at VSS and the diode only lets it creep up (0.42 V at 5 us, 0.60 V at 20 us, at slow_cold). IIN now stays between 0.22 and 0.31 V from 8 us, the mirror returns 0.919 uA at release and 0.901 uA 4 us later, and the same scratch deck read a bias use of 0.735. On the committed cells the modulator bench reads 0.804 at slow_cold, 0.9 uA, and its peak now falls 72 to 80 cycles after release, in the loop's own pattern, while the first eight cycles reach 0.59.
- **Start-up bench stopped with 'timestep too small' at slow_cold** (1 us ramp, 1 pF, 11.6 us, naming node set). The input-path sources were twenty 4u/9u units in series each for 0.1 uA, 1440 um2 of gate on the PMOS line, and the stop came as that line fell from VDD to about 0.3 V when the tree woke. With the first cut's single 0.4u/22u sources the same bench passed (31.6 us). Ten units at 0.2 uA also passed (31.6 us), so the sources are ten units each, and the dark diode and the mirror's local diode take sixteen columns so that the dark sink stays at 25 nA.
- **Modulator at slow_cold, 0.1 uA stopped with 'timestep too small' on iref**, 217.8 us into the run (cycle 95 of 161 after release, 27 ns after a rising clock edge), in the comparator's regeneration window, like the stops under "Solver stops at the clock edges". The first-cut input path passed this run. Up to the stop the two bias uses read 0.478 and 0.224. The cause was not traced, and the run was not repeated.

## Second cuts not yet in the cells

These second cuts were built and run on their own. The integrators in this revision follow the second of them (see "Integrators, second cut"), and the others are not in the cells.

- **Integrators without the diode and its copy.** Gate tunnelling costs 0.165 nS/um2 at ff 85 C (13 nS for a 1u/80u stack against gm = 1.36 uS), so every 10 um2 on a state node adds 0.12 % of leak at fast_hot, while a 0.3 % sigma of the diode-to-copy ratio needs about 95 um2 per device. The cut that drops the diode and the copy leaves the MIM array (six 75u x 66.6u units for C1, two for C2, each under MIM.g), one 7.2 um2 output stack and the clamp on each state node. Integrator1's output is a regulated cascode (0.2 to 0.8 nS over corners against 9 to 20 nS for a plain 8u/4u cascode at 0.4 uA), and the reset current comes from a second replica at seven times the branch bias that is always on, so the replica line is never switched at release. Its bench operating point failed at slow_cold with the comparators as loads.
- **Cascoded Figure 5 with the return input held on the state node.** Cascoding the state diode, the feedback copy and the output from the replica line puts their drains on one DC level, but the diode's cascode drain (the state node) moves +1 V/V while the copy's (the return's diode-connected input) moves about -0.45 V/V, and near the knee that gave leaks from -1.1 to +2.5 %. In the next cut an amplifier drives the PMOS return's gate line so that the return's input sits on the state node, integrator1's output cascode is regulated, the state devices are 0.2u/16u columns (9.6 um2 of gate on the node, about 0.022 % of leak per um2 at fast_hot), and the reset replica is always on. On a rewritten integrators bench (each state at the loop's mean for D = 0.1, 0.5 and 0.9, every real driver on the node) it read a worst of 54.6 dB (integrator1) and 56.9 dB (integrator2) at tt and 45.8 and 49.0 dB at fast_hot. The bench's mean-point search failed at slow_cold and at ss, -40 C, 1.32 V, and the modulator at fast_hot, 0.9 uA, stopped with 'timestep too small' on a deck without the 2 ns breakpoints. The two amplifiers are feedback amplifiers that the loops bench must then cover, and the change needs the architecture review before it replaces the first cut.
  - **Leak and offset under mismatch, not solved.** 36 samples at tt of that cut gave integrator1 a smallest leak over D of -0.30 % mean and 1.66 % sigma (21 negative), integrator2 +0.42 % and 1.68 %, and 9.4 nA sigma of offset at the first summing node (0.0094 of density). The 0.2u-wide state columns carry about 3 % of current mismatch between diode and return, and more gate area raises the fast_hot leak in proportion (0.022 % per um2). Swapping the diode and the copy from cycle to cycle, an architecture change, is the one way seen to a positive leak at 3 sigma. The cut also took a modulator run at tt to 17 min against the 5 min budget.

## Integrators, second cut

This cut is in the cells. Both integrators keep the lossless topology of Figure 5 of "Electronically tunable MOS-only current-mode high-order band-pass filters" (Section 2.1): state diode, feedback copy, PMOS return and a 1:1 output. The return's input is no longer a diode. A small NMOS-input servo (0.05 uA tail, 0.94 pF Miller capacitor across the return input) drives the return's gate line so that the copy's drain sits on the state node. The copy then sees the diode's Vds and both return devices see the same Vsd, so the diode's gds is cancelled at every corner without a length trim. The other changes:

- Every device is in the models' range. The diode, copy, output and replicas are columns of two 0.2u/8u, which leaves 9.6 um2 of state-device gate plus the servo's 2 um2 input on each state node.
- Integrator1's output is a regulated cascode. The booster (0.5u/8u at 0.3 uA) holds the output device's drain 0.15 to 0.2 V below the state level, so that the cascode keeps its Vds on the second state node.
- C1 is six and C2 two cap_cmim units of 75u x 66.6u (7.5 pF each, under MIM.g).
- The reset clamp draws from a second replica at seven times the branch bias that is always on, so neither replica line is switched at RST release.
- The cell ports gain the servo output and the return gate line (`drive`, `gate`), and for integrator1 the booster output and the cascode gate (`boost`, `cascode`). The top cell joins them, so the loops bench can break each loop.

The integrators bench now holds each state at the loop's mean operating point for D = 0.1, 0.5 and 0.9 with every real driver on the node, and runs b low and b high at each point. Schematic figures (`signoff sim signoff/cobcurrentsigma.toml integrators --corner C`, the crossing from a copy of the crossings configuration with only that corner):

| Corner | int1 worst (dB) | int2 worst (dB) | int1 leak, D = 0.1 / 0.5 / 0.9 (%) | int2 leak (%) |
|---|---|---|---|---|
| tt | 54.9 | 56.1 | 0.067 / 0.096 / 0.179 | 0.157 / 0.126 / 0.095 |
| slow_cold | 55.4 | 56.7 | 0.038 / 0.062 / 0.169 | 0.146 / 0.106 / 0.061 |
| fast_hot | 43.8 | 49.7 | 0.236 / 0.372 / 0.646 | 0.327 / 0.301 / 0.281 |
| ss, -40 C, 1.32 V | 60.6 | 58.6 | 0.027 / 0.041 / 0.093 | 0.117 / 0.082 / 0.042 |

Every leak is positive, including the crossing where the first cut read a negative one. The return loops (loops bench, Tian probe at each servo's output) have 67 deg of phase margin at tt, 68 deg at slow_cold and 65 deg at fast_hot, and integrator1's cascode loop 84 to 85 deg. The startup bench reads 31.5 us at tt and 31.7 us at slow_cold. It times the bias currents only, so the servos' own start-up is shown by the modulator runs below, which start from a supply ramp.

Modulator runs on this cut (`signoff sim signoff/cobcurrentsigma.toml modulator --corner C --at iin=X`, schematic, user CPU time of the run):

| Corner | Iin | density_error | int1_bias_ratio | int2_bias_ratio | Replica excursion 1 / 2 (mV) | CPU |
|---|---|---|---|---|---|---|
| tt | 0.3 uA | 0.0031 | 0.331 | 0.213 | -0.34 / -0.32 | 7 min 51 s |
| tt | 0.5 uA | 0.0000 | 0.249 | 0.186 | -0.37 / -0.34 | 8 min 46 s |
| tt | 0.9 uA | 0.0016 | 0.483 | 0.151 | -0.35 / -0.33 | 8 min 19 s |
| fast_hot | 0.1 uA | 0.0016 | 0.368 | 0.202 | +0.30 / +0.40 | 8 min 13 s |
| fast_hot | 0.3 uA | 0.0031 | 0.263 | 0.207 | -0.34 / -0.43 | 7 min 53 s |
| fast_hot | 0.9 uA | 0.0094 | 0.525 | 0.182 | -0.41 / -0.49 | 8 min 7 s |
| slow_cold | 0.1 uA | 0.0016 | 0.481 | 0.670 | -0.42 / -0.25 | 8 min 30 s |
| slow_cold | 0.3 uA | 0.0047 | 0.481 | 0.501 | -0.40 / -0.32 | 7 min 26 s |
| slow_cold | 0.9 uA | 0.0094 | 0.816 | 0.651 | -0.22 / +0.33 | 8 min 44 s |

The runs at slow_cold, 0.9 uA, and tt, 0.5 uA, are from the deck with `rshunt` (next list), and the others from the deck before it. The runs at tt, 0.1 uA, fast_hot, 0.5 uA and slow_cold, 0.5 uA were not made.

Failures met on the way:

- **Output device in triode behind the regulated cascode.** A 2u/2u booster held the output device's drain at 0.14 to 0.22 V, against a Vdsat near 0.3 V, and the output's transconductance fell to half at fast_hot. Fix: a 0.5u/8u booster, whose Vgs tracks the state level 0.15 to 0.2 V below it.
- **Mean point at -15 V at fast_hot.** A servo that drove the state from the error of the output current found a false operating point, and a bounded version of it failed to converge at all. Fix: the state is held by a source through 1e15 H at its replica level plus an offset, and the control section searches the offset by Newton steps (six at most, the post refuses an error above 0.1 nA).
- **Operating point lost at slow_cold and in one step of six at tt.** A 1 S hold through a filter failed, and so did the inductor hold on its own in one search step at tt. Fix: `rshunt = 1e12` (1 pS a node, about 1e-6 of gm), after which every point converged at tt, slow_cold, fast_hot and the crossing.
- **Integrator1 at 43.8 dB at fast_hot, D = 0.9 (aim 46 dB).** The leak grows from 0.24 % at D = 0.1 to 0.65 % at D = 0.9 with either b, as the state rises from 0.45 to 0.64 V. The drivers that grow with the state (gate tunnelling of the 11.6 um2 on the node and the input mirror's output at 0.9 uA) were not separated. Open.
- **Return loop at 9.5 deg of phase margin (tt).** With two-high 4u/8u return devices the servo drove 128 um2 of gate, so the second pole sat below the crossover, and the Miller zero (return gm over the 0.34 pF capacitor) was close to it. The first loops run read 372 deg, because the capacitor hung on the servo's side of the probe and closed a loop of its own around the break. Fix: the capacitor moved to the gate line, single-unit return devices and servo loads, a 0.05 uA servo tail (six tail units for one) and 0.94 pF, which gave 67 deg at tt and a crossover near 155 kHz. The modulator had still counted correctly at tt with the 9.5 deg loop.
- **State 37 mV below the replica at RST release (tt, 0.3 uA, 21 mV at fast_hot, 91 mV at slow_cold).** The first cut released within 5 mV. The bias tree brings the branch bias up about 11 us after the supply ramp starts, the clamp then charges C1 at up to 47 mV/us, and the last 0.1 V is an exponential approach through the reset replica's seven diodes (C1 over their gm, about 4 to 6 us). At release, 26 us after the ramp, the state is still rising by 8 mV/us. The loop absorbs the offset (x1 = -1.7 units at tt, -4.2 at slow_cold) within the 32 settling cycles. Open, because a longer hold costs run time and more reset diodes cost devices in every run.
- **Modulator stopped at slow_cold, 0.9 uA,** with 'timestep too small' naming iin at 161.16 us, 25 ns after a rising clock edge, inside the breakpoint window. The first-cut integrators passed this run. The cause was not traced. Fix: `rshunt = 1e12` in the modulator deck (1 pS a node), with which the run finished. The other runs in the table were not repeated with it.
- **Modulator run of 7 min 52 s of CPU at tt, 0.3 uA** against 7 min 12 s for the first cut on the same deck, and a budget of 5 min. The run has as many time points as before (51,400), so the cost follows the device count, which rose from 417 to about 510, of which the two integrator copies that measure the output I-V hold about 120 and the always-on reset replicas 56. A step cap of 20 ns without the 2 ns breakpoints was no faster and stopped with 'timestep too small' at fast_hot, 0.5 uA. Open.

## Crossings

- **No DC gain at ss, -40 C, 1.32 V (first-cut integrators, `make crossings`, integrators bench only).** Both integrators read an in-phase gain of the wrong sign at 0.1 Hz (-1197 and -520), so their leak is negative there. The cause was not traced. The length-trimmed gds cancellation is the first suspect, because its trim was set where the gate current is larger. The second-cut integrators read a positive leak there and 60.6 and 58.6 dB (integrators bench alone, from a copy of the crossings configuration holding that corner only).

## Layout flow

A scratch cell (two 10u/10u NMOS units with a drawn gate contact and a ptap, written by a klayout.db script) passed signoff's KLayout DRC and netgen LVS in 12 s, and `signoff extract` wrote its netlist with wiring capacitance. Facts for the drawn core:

- The kit's nmos PCell (10u/10u) draws no gate contact. Its poly runs 0.18 um past the active area on both ends, and the source and drain Metal1 strips lie 0.07 um inside each edge, so the gate contact row and its Metal1 are drawn by the script.
- The cmim PCell draws the MIM plate, a Metal5 bottom plate 0.6 um larger and a TopMetal1 top plate 0.55 um inside. The via_stack PCell (Metal1 to TopMetal1) is 1.64 um square, and TopMetal1 wires must be at least 1.64 um wide (TM1.a).
- Port labels as text on Metal1's text layer (8/25) are read by the LVS.
- A second scratch cell, a row of six 10u/10u PMOS units (dummy, A, B, B, A, dummy) with drawn gate contacts, Metal2 buses across the row and Metal3 links, passed DRC and LVS after two fixes. The latch-up rule LU.a wants every P+ active inside the NWell within 20 um of an NWell tie, so an ntap strip runs along the whole row. Via pads alone break the Metal2 minimum area (M2.d, 0.144 um2), so each Metal2 and Metal3 pad is 0.31 x 0.48 um.
- The PMOS gate contact row sits on a GatPoly extension 0.74 um beyond the active area, with contacts on a 0.36 um pitch and a 0.32 um Metal1 strip over them, which leaves room for a Via1.

## DAC layout

The DAC is drawn by `layout/dac.py` (`make gds`). The 80 units of 10u/10u sit in ten columns and eight rows, the outer ring and four places in the two middle rows being dummies with every terminal on VSS. The reference and out1 share the other four rows as a checkerboard, each row holding one four-unit stack of each, and out2 and the half stack fill the middle rows. Every row of devices stands on its own tap strip, and each terminal takes a Metal2 stub up to its net's Metal3 track in the channel above the row. Nets met in more than one channel get a Metal4 column on the right, and the four MIM units stand beside the columns with TopMetal1 and Metal5 spurs. The first cut passed the kit's DRC and the LVS as drawn (151 devices, 16 ports), with 1,867 fF of extracted wiring and 50,671 um2 of cell.

- **Gain bench lost its operating point in 20 of 40 samples at slow_cold (extracted).** The first deck took out1 at b high and then out2 from a second `op` with b low, and the second failed with 'timestep too small' on the IREF pin. Stepping b down in a DC sweep from the first solution failed near b = 0.3 V, where the drivers conduct from both sides and pull the switch level down. Fix: a shunt of 1 Tohm on every node (`rshunt`, under 1 ppm of IREF) left 1 of 40 failing, in the first `op`, and IREF from a PMOS mirror, whose compliance ends near VDD as a board's would, made all 40 converge.
- **Picture without the capacitors.** With the kit's layer properties file in a batch `LayoutView` the MIM, Metal5 and TopMetal1 shapes were not drawn. Fix: `layout/render.py` sets its own short list of layers and colours.

Figures of the DAC drawn and as a schematic, each from a single `signoff sim` run of one bench at the corner named. The extracted netlist numbers its devices differently, so its mismatch samples are other draws than the schematic's.

| Figure | Run | Schematic | Extracted DAC |
|---|---|---|---|
| DAC gain error, worse output, 3 sigma of 40 samples | `signoff/dac.toml dac_gain`, slow_cold | 2.22 % | 2.51 % |
| Full-scale gain error, 3 sigma of 40 samples | `gain --samples 40`, slow_cold | 1.14 % | 1.10 % |
| Smallest phase margin of the DAC loops | `loops`, fast_hot | 69.0 deg | 67.8 deg |
| Start-up of outputs and biases | `startup`, slow_cold | 31.6 us | 33.6 us |
| Ones-density error at 0.3 uA | `modulator --at iin=0.3u`, tt | 0.0031 | 0.0047 |
| CPU time of that modulator run | `/usr/bin/time -v`, tt | 447 s | 462 s |

Out2 sets the DAC's own row, with a sigma of 0.76 % extracted against 0.33 % for out1, because its single stack has a quarter of out1's gate area.

## Input mirror layout

The input mirror is drawn by `layout/input_mirror.py` (`make gds`), which follows the DAC script: each row of devices stands on its own tap strip, every terminal takes a Metal2 stub up to its net's Metal3 track in the channel above, nets met in more than one channel get a Metal4 column on the right, and the 2 pF hold capacitor stands beside the columns. The 18 units of the mirror pair fill a grid of three rows and seven columns, with the middle column and a ring around the grid as dummies (27 in all, every terminal on VDD, and listed in the schematic too). Every row of the grid holds one three-unit stack of each side, at columns chosen so that both sides have their centroid on the grid's centre:

| Grid row | Columns 1 to 7 |
|---|---|
| top | O I O D I O I |
| middle | O I I D O O I |
| bottom | I O I D O I O |

I is the diode side, O the source side and D a dummy. The two cascodes stand side by side in a row of their own. The cancel sink, the local diodes and the cascode feed are NMOS rows below the grid, and the cascode bias chain and the steering PMOS are rows above it. The first cut passed the kit's DRC and the LVS as drawn (75 devices, 8 ports), with 2,004 fF of extracted wiring and 49,226 um2 of cell, most of it taken by the four 32u/10u local diodes, one to a row.

The mirror's own row (signoff/input_mirror.toml) is the full-scale gain error at Iin = 0.9 uA, with the output held at 0.55 V and judged against the photodiode current. Its bench (`tb/mirror_gain.sp`) copies from input_stage what hangs on the mirror's input: the dark line's diode, the 25 nA dark sink and a common-gate device between the photodiode and the input.

- **Input current 11 % above its setting.** The first bench fed 0.9 uA through a simple NMOS mirror of 10u/10u units, and the mirror's input took 0.98 to 1.01 uA at slow_cold, with the copy's drain at 0.52 V. Fix: the photodiode current now reaches the input through a common-gate device, as in the input stage, so the input carries exactly the photodiode current and keeps the stage's compliance.
- **Eight samples at once.** `signoff sim --samples 40` starts as many ngspice runs as the process has CPUs. Fix: we start mismatch runs under `taskset -c` with two CPUs, which gives two runs at a time.

Figures with the mirror drawn and as a schematic, each from a single `signoff sim` run of one bench at the corner named. The DAC is extracted in both columns, and the other blocks are schematics. The extracted netlist numbers its devices differently, so its mismatch samples are other draws than the schematic's.

| Figure | Run | Schematic mirror | Extracted mirror |
|---|---|---|---|
| Mirror gain error, 3 sigma of 40 samples | `signoff/input_mirror.toml mirror_gain`, slow_cold | 0.64 % | 0.43 % |
| Full-scale gain error, 3 sigma of 40 samples | `gain --samples 40`, slow_cold | -1.10 % | -1.05 % |
| Input offset as density, 3 sigma of 40 samples | `gain --samples 40`, slow_cold | -0.00173 | -0.00190 |
| Input loop phase margin | `input_loop`, slow_cold | 69.94 deg | 69.96 deg |
| Common-gate headroom | `input_loop`, slow_cold | 174.5 mV | 174.5 mV |
| Input noise, 10 Hz to 1 kHz, Iin = 0.9 uA | `noise`, slow_cold | 66.14 pA | 66.14 pA |
| Ones-density error at 0.3 uA | `modulator --at iin=0.3u`, tt | 0.0031 | 0.0031 |
| CPU time of that modulator run | `/usr/bin/time -v`, tt | 542 s | 658 s |

The two modulator runs shared the machine with other simulations, so their CPU times compare only roughly.

## The three second cuts together

The integrators, the input path and the drawn DAC and input mirror were built apart and first run together in a whole `.ci/run` on a clean clone of commit 9446461.

- **Start-up bench stopped at slow_cold, 12.7 us, 'timestep too small' on the reference's source node.** Each part's own start-up run had passed. Fix: 1 pS shunts on every node (`rshunt = 1e12`, as the integrators and modulator decks have), after which the slow_cold run gave 33.7 us. A 20 ns step cap was tried beside it and was slower; it was stopped before it finished.
- **The planted input-stage fault was not run** ('no [[fault]] is listed'). Merging the two sets of replica-release rows cut the `[[fault]]` entry out of the models configuration. Fix: the entry is back, and the rows are one pair at 0.1, 0.3, 0.5 and 0.9 uA.
- **Input noise rose from about 60 to 93 pA (slow_cold)** with the second-cut integrators in the noise bench, against 150 pA. The contributions were not separated; the narrow state columns and the return servo are the suspects.
- **CI took 232 min of CPU against 150 min**, with the crossings and a review's simulations sharing the machine, and 213 min on the otherwise idle machine (commit 878dcc9). Open. The twelve modulator runs took about 21 min of wall time each on the loaded machine, the startup bench about 8 min a corner, the integrators bench about 6 min a corner.
- **The crossings' 512-cycle modulator run ran out of signoff's 30-minute limit** on the same loaded machine. Its bench now allows 120 minutes.

## Integrators, third cut

Both integrators keep Figure 5 of "Electronically tunable MOS-only current-mode high-order band-pass filters" (Section 2.1), with three changes:

- The state diode and its copy (columns A and B), the two PMOS return devices (C and D) and a matched floor pair (E and F) trade places on every clock edge, so each pair's ratio error enters the two halves of a period with opposite signs and cancels to first order in both the leak and the offset at the summing node. Each cell makes `clkn` and `clkp` from its own `clk` port with two inverters.
- The return servo compares the two columns' own drains through Kelvin switches that carry no current, so the drops of the drain switches stay out of the cancellation. The floor pair (0.1 uA, two servo tail units a side) keeps current in the return input when the state is empty.
- Integrator1's booster is a pair referenced to the diode's drain, 0.5u/1u against 4u/1u with a 4:1 PMOS load and a 0.2 uA tail, so it holds the output column's drain about 0.12 V below the diode's drain over corners. The output column stays saturated and follows the state.
- Every exchange switch is a transmission gate of 1u/0.13u devices. The return pair and the floor pair are cascoded below their switches, from bias diodes inside the cell.

Failures met on the way, all on the schematic:

- **Diode column in triode at slow_cold with PMOS drain switches.** With 1u/0.13u PMOS switches alone and the state held 0.1 V below its level (0.52 V), the switch had 0.52 V of Vsg against a threshold raised by 0.56 V of source-to-well bias, and the diode's drain sat at 0.20 V. The servo's tail was starved (4.6 mV) as well, because its input followed that drain. An NMOS switch alone drops 0.13 V at the top of the swing (0.62 V level, 0.6 uA). Fix: every exchange switch is a transmission gate of a 1u/0.13u NMOS and PMOS (0.5u and 0.3u for the Kelvin switches). Scratch deck at slow_cold, state held from 0.05 to 0.65 uA.
- **Integrator2 at 35.4 dB at tt, D = 0.9 (one static half).** Integrator1's output cascode had no room. At D = 0.9 the first state sits 61 mV above its replica (0.4 uA) while the second sits 9 mV below its own, and the first booster (a 1:4 pair with an equal load) held the output column's drain only 40 mV below the diode's drain, so the cascode lost its Vds and the output column's conductance loaded the second state node. A 16:1 offset (four 1u/1u against one, 4:1 load) gave 50.7 dB at tt but 36.8 dB at fast_hot, where the first state sits 86 mV above the second. Fix: 1u/1u against 8u/1u with a 4:1 load, an offset of 0.113 to 0.126 V over the corners, which reads 46.3 dB at fast_hot and keeps the output's copy ratio between 0.981 and 0.993 from 0.2 to 0.4 uA.
- **State driven below its range.** With integrator1 clocked at fast_hot and its state held at 1 nA and then stepped 50 mV lower (below VSS), the servo's input pair loses its tail, and the gate line creeps up by about 10 mV a period, with no ringing. At 30 nA (0.1 of the branch bias) and 0.57 uA (1.9 of it) the gate line settles within one period after the same step and then repeats each period within 0.4 mV, except for spikes of a few mV at the clock edges. Scratch transient, integrator1 alone, 20 periods.
- **Booster loop below 0 dB at fast_hot with both states at 0.1 of their bias (loops bench).** With the state at 0.20 V the booster's o-side device had 18 mV across it, because the cascode needs only 30 mV of Vgs there, so the booster's output sat on its tail. Fix: a 0.2 uA tail and a 0.5u/1u against 4u/1u pair, which lower the tail by about 50 mV at the same offset. The loop then reads 108 degrees there, and the output stays below 0.98 V at slow_cold with the state at 1.9 of its bias (1.08 V supply).

## Exchange under mismatch

The exchange bench holds each cell alone at its mean points and reads the leak and the offset as the mean of the two static halves, over 40 samples. Without the exchange each half reads about 3.1 % of leak sigma and 11.6 nA of offset sigma at slow_cold. The first cut of the exchange left too much of it at slow_cold, and we tried these cuts, all but the first with the 4u/2u servo pair (`signoff sim signoff/cobcurrentsigma.toml exchange --corner slow_cold --samples 40`, schematic, integrator1's smallest and largest leak at mean -3 and +3 sigma):

| Cut | Leak at -3 / +3 sigma | Hold current at slow_cold, nominal |
|---|---|---|
| 1u transmission gates, 2u/1u servo pair | -1.63 / +2.62 % | -0.67 nA |
| 4u gates on every current path | -0.19 / +0.31 % | -4.96 nA |
| 4u gates on the floor pair only | -1.90 / +1.70 % | |
| 1u gates, floor halved, 1.9 pF servo capacitor | -0.93 / +1.23 % | |
| 1u gates, return pair cascoded | -1.11 / +2.04 % | -0.41 nA |
| 1u gates, return and floor pairs cascoded | -0.049 / +0.115 % | -0.56 nA |

- **Leak left by the exchange at slow_cold.** At 1.08 V, ss, -40 C the transmission gates are nearly off in the middle of the swing, with 100 to 150 kohm and drops of 27 to 45 mV at 0.55 V, against 4 to 6 mV above 0.7 V. The drops change steeply with the state and differ from gate to gate, and each half uses other gates, so the return pair's and the floor pair's output conductance turn the difference into a leak that the exchange does not cancel. At 1.32 V at the same process and temperature the residual sigma fell to 0.025 %. Fix: the return pair and the floor pair are cascoded below their gates, so their drains no longer see the drops, and the diode and copy columns are Kelvin-sensed as before. Wider gates also cut the residual but pumped 9 fC a period onto the state node.
- **Clocked hold current follows the servo's offset.** The Kelvin switches put the copy's drain at the diode's drain plus the servo's offset in both halves, so that offset is not exchanged. At slow_cold one sample's servo sat 15 mV off and read -1.73 nA clocked. Fix: the servo pair is 4u/2u in place of 2u/1u, half the offset sigma.

## Benches on the third cut

- **Modulator run of 16.1 min of CPU at tt, 0.3 uA** with the exchange switching on both clock edges, against 7 min 51 s on the second cut. Fix: the two whole-integrator copies that gave the output I-V for the bias-use figures (about 210 devices) are gone. The bias use is read from a copy of the state diode column swept in a DC run, and the deck saves only the eight vectors the post reads. That gave 11.7 min (51,775 time points). Breakpoints every 4 ns instead of 2 ns cut the points to 38,896 but stopped with 'timestep too small' on iin at fast_hot, 0.5 uA, 19.3 ns after a rising edge. No breakpoints cut the points to 26,217 but did not save CPU and moved power_uw by 8 %. Both were taken out again. The run stays above the 5 min budget (pending).
- **A modulator run killed by signoff's 30-minute limit** at 820 s of CPU with six runs sharing two CPUs. The modulator and startup benches now allow 60 minutes.
- **IIN settles slowly from power-up (startup bench, schematic).** With no photocurrent the pin starts near 0.63 V and falls at about 7 mV/us (25 nA into the pin and the stage's capacitance), undershoots to 0.10 V and is within 10 mV of 0.192 V only 120 us after the supply at tt, 88.6 us at fast_hot and about 148 us at slow_cold. At 0.1 uA it dips to -0.05 V. The bench's `settle_us` now waits for the pin at 0 and 0.1 uA, so the start-up row is missed. Open; a faster pull-down of the pin during RST is the likely cure.
- **Late IREF.** With IREF arriving 40 us after a 1 us supply ramp and 10 pF on the pin, out1 peaks at 6.7 (tt), 6.8 (slow_cold) and 1.14 (fast_hot) times its final value. The currents settle 29 to 30 us after IREF arrives. Open (design review, case 27).
- **ngspice `reset` drops the `save` list**, and a vector made with `let` before a `tran` is not visible after it. The startup deck repeats `save` after each `reset` (memory fell from 850 MB to 110 MB) and writes the late case's arrival before the transient.
- **A loop below 0 dB at every frequency** has no crossover to read. The loops post prints its largest loop gain and leaves `phase_margin_deg` unmeasured, so the row fails rather than passing on a loop that does not regulate.
- **The integrators bench takes about 10 min a corner**, twice the second cut's, because each density point now runs both static halves with its own mean-point search. `option noopiter` halved the time per operating point but lost the operating point at D = 0.9 and was taken out again.
- **The hold bench integrates its current on a 1 pF capacitor inside the deck.** A trapezoid over the printed points read -0.60 nA where the circuit gave -0.52 nA, and trtol = 1 was needed for successive ten-period windows to agree within 0.01 nA.
- **Start-up bench stopped at slow_cold, 0.48 us into the 1 us supply ramp, 'timestep too small' on rst** (clean-clone CI run of 118fb71, third-cut integrators with their cascode bias diodes). The same bench had passed on the first third-cut cells. Fix: a 50 ns cap on the step of every transient in the deck, after which the slow_cold run passed the ramp.
- **Deck and tool traps met while writing the exchange and hold benches.** In a control loop `if $half = a` reads `a` as a vector, so the loops run over 1 and 0. A `let` made before the first analysis lands in the const plot, and `print` then writes `const.density`, which the post cannot read. `echo` of a `.csparam` keeps six digits, so the hold post takes the period from the clock edges. `signoff sim ... --corner C` runs the 40 samples when a bench's rows carry `samples`, so nominal runs need `--samples 0`.

## Integrators at ss, 85 C, 1.08 V

- **Integrator1 at 35.9 dB at D = 0.9 (integrators bench, ss, 1.08 V, 85 C, wcs).** Neither the three sign-off corners nor the crossings had slow transistors hot at the low supply. There the state sits at 0.733 V for 0.4 uA, which leaves 0.34 V for the return stack. At 0.51 uA the 4u/8u return device needed 0.195 V of Vdsat and its 4u/1u cascode 0.138 V, and the cascode line left the cascode on the state side 0.10 V, so the cascode was in triode (gds 1.1 uS) and the return itself had only 49 mV above its Vdsat. Fix: the return pair is 6u/6u in both cells, W/L of 1 at about the same gate area, with a Vdsat of 0.166 V there. The bench now reads 43.2 dB at that corner (`signoff/slow_hot_low.toml`). The sizes below were compared on integrator1 alone with its state held by a source at 0.4 uA, both static halves (scratch deck, same corner):

| Return pair | Return cascodes | Cascode diode | Gain at 0.4 uA |
|---|---|---|---|
| 4u/8u | 4u/1u | 0.3u/10u | 38.3 dB |
| 6u/6u | 4u/1u | 0.3u/10u | 50.8 dB |
| 6u/6u | 8u/1u | 0.3u/10u | 50.4 dB |
| two 4u/8u | three 4u/1u | 0.3u/10u | 50.7 dB |
| 6u/6u | 8u/1u | 0.5u/10u | 52.0 dB |
| two 4u/8u | three 4u/1u | 0.5u/10u | 52.5 dB |

  The wider pair is what matters. A wider cascode or a higher cascode line adds little, because the cascode is near weak inversion and its Vdsat stays near 0.13 V, so they were left as they were.
- **The rest of the leak at that point is the input mirror's.** With an ammeter on each driver of the first state node (scratch copy of the bench deck, D = 0.9, clk low), the input mirror's output takes 6.2 nS and integrator1 4.3 nS of the node's 10.5 nS, against 1.51 uS of gm. The mirror's output stack has the same 0.35 V at 0.9 uA there. It was not changed, because the row is met.
- **What the wider return costs.** Its gm rose by about 30 % at the same gate area, and its flicker noise enters the state node as input current: the noise bench at slow_cold reads 120.0 pA at 0.5 uA and 122.7 pA at 0.9 uA, against 109.7 and 112.6 pA before. The nominal leak at the mean points at slow_cold fell from 0.025 to 0.033 % to 0.018 to 0.024 % (scratch deck), so the smallest leak at mean - 3 sigma there moved from -0.049 to -0.057 % (integrator1) and from -0.019 to -0.029 % (integrator2), both already open. The return servos' margin at fast_hot with the states at 0.1 of their bias rose from 56.2 to 61.1 degrees.
- **Crossing runs stopped by signoff's 30-minute limit.** The integrators and startup benches at all eight crossings, started side by side with a whole `.ci/run`, ran about three times slower than alone and were stopped at 30 minutes with no figure. Fix: the crossings' startup bench allows 60 minutes, as in the models configuration, and the two benches were rerun after CI had finished, eight runs at a time, which finished in about 25 minutes.
