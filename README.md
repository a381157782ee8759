# cobcurrentsigma

cobcurrentsigma is a second-order continuous-time current-mode delta-sigma modulator on IHP SG13G2 for the light-sensing channel of an ambient-light and proximity sensor. It takes a photodiode current of 0.1 to 0.9 uA directly, with no transimpedance stage, and gives a one-bit stream at 512 kHz whose ones-density is Iin/Iref with a 1 uA reference. The loop filter is two MOS-only lossless current-mode integrators on grounded MIM capacitors, after Figure 5 of "Electronically tunable MOS-only current-mode high-order band-pass filters" (Prommee, Tiamsuphat and Taher Abuelma'atti, Section 2.1). It runs from 1.08 to 1.32 V and -40 to 85 C, untrimmed, on sg13_lv MOS and cap_cmim only.

```
 IIN ─► input_stage ─► input_mirror ─►(s1)─► integrator1 ─1:1─►(s2)─► integrator2 ─1:1─► comparator ─► retiming_latch ─► DOUT
 (PD)   regulated       PMOS 1:1        ▲      45 pF              ▲      15 pF     + replica  diode loads,    open while
        cascode         dump in RST     │                         │                           double-tail     CLK is low
                                   −b·Iref                 −(1−b)·ID2 + IB1 + ID2/2                                  │ b
 IREF ─► dac (servoed reference, out1 = Iref, out2 = ID2 = Iref/4) ◄──────────────────────────────────────────────────┘
          └─► bias (mirror tree: branch bias, IB1 + ID2/2 into s2, input-path and DAC bias)
```

Here b is the latched decision (1 steers the DAC's first output into s1), ID2 = Iref/4 is the DAC's second output, and IB1 is the first integrator's branch bias, which the bias tree also sources into s2 so that integrator1's output current is balanced there at a density of one half.

## Results

Figures from a whole `.ci/run` with an empty HOME on a clean clone of commit e28d090 (every configuration in `signoff/`, CI exit 0). The models configuration (`signoff/cobcurrentsigma.toml`, verdict SIGNOFF OPEN) and `signoff/slow_hot_low.toml` (verdict SIGNOFF PASS) simulate the DAC and the input mirror from their extracted layouts and every other cell from its schematic, so their figures are in the mixed column. The schematic column is filled where a run used every cell's schematic. The margin is the worst figure's distance from its limit. Open rows stand in `signoff/pending` with their reasons.

| Row | Limit | Schematic | DAC and mirror extracted, the rest schematic | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Ones-density error at 0.3 uA, 128 cycles after 32, typical | at most 0.015 | 0.0031 (`signoff/schematic.toml`) | 0.0031 | tt | 0.0119 | met |
| Ones-density error at 0.3 uA, every corner | at most 0.025 | | 0.0109 | slow_cold | 0.0141 | met |
| First integrator's peak state current over its bias, 0.1 to 0.9 uA | at most 1 | | 0.736 | slow_cold, 0.9 uA | 0.264 | met |
| Second integrator's peak state current over its bias, 0.1 to 0.9 uA | at most 1 | | 0.543 | slow_cold, 0.9 uA | 0.457 | met |
| Input stage's loop phase margin, 2 pF photodiode | at least 45 deg | | 68.0 deg | tt | 23.0 deg | met |
| Phase margin of the feedback amplifiers (DAC line and servo at IREF pin 1 and 10 pF, integrators' return servos and cascode booster with the states at 0.1, 1 and 1.9 of their bias in both static halves) | at least 45 deg | | 57.5 deg (return servos 61.1 deg) | fast_hot, DAC line at 1 pF | 12.5 deg | met |
| Start-up of the DAC outputs, branch biases and the IIN pin, ramps of 1 us and 1 ms | at most 50 us | | 147.8 us (120.1 us at tt, 88.5 us at fast_hot) | slow_cold | -97.8 us | open (pending): the IIN pin settles slowly without photocurrent; the currents alone settle by 33.7 us |
| DC current gain of the first integrator, mean of the two static halves, worst of D = 0.1, 0.5, 0.9 | at least 40 dB | | 43.2 dB (50.3 dB at fast_hot) | slow_hot_low (ss, 1.08 V, 85 C, `signoff/slow_hot_low.toml`) | 3.2 dB | met |
| DC current gain of the second integrator | at least 40 dB | | 47.7 dB (48.0 dB at fast_hot) | slow_hot_low | 7.7 dB | met |
| Input-referred noise at 0.5 uA, 10 Hz to 1 kHz (.noise estimate, one static half) | at most 150 pA | | 120.0 pA | slow_cold | 30.0 pA | met |
| Full-scale gain error, 3 sigma of 40 samples | within +-3 % | | -1.04 % | slow_cold | 1.96 % | met |
| Supply power at 0.1, 0.5 and 0.9 uA | at most 90 uW | | 24.1 uW | tt, 0.9 uA | 65.9 uW | met |
| Peak SNDR in a 1 kHz band, model | at least 56 dB | | | | | open: no model yet |
| Model against transistors, ones-density at 0.3 uA | at most 0.015 | | | | | open: no model yet |
| Common-gate headroom of the input stage (project row) | at least 50 mV | | 174.5 mV | slow_cold | 124.5 mV | met |
| Density shift from the input path's offset, 3 sigma of 40 samples (project row) | within +-0.005 | | -0.0018 | slow_cold | 0.0032 | met |
| Input-referred noise at 0.1 and 0.9 uA (project row) | at most 150 pA | | 122.7 pA | slow_cold, 0.9 uA | 27.3 pA | met |
| Replica line's move through RST release, integrator1 / integrator2 (project rows) | within +-10 mV | | -2.62 / -2.44 mV | tt, 0.5 uA | 7.4 mV | met |
| Smallest effective leak of each integrator, mean - 3 sigma of 40 samples (project rows, `exchange`) | at least 0 | -0.057 / -0.029 % | | slow_cold | -0.057 % | open (pending) |
| Largest effective leak of each integrator, mean + 3 sigma of 40 samples (project rows, `exchange`) | at most 1 % | 0.284 / 0.237 % | | fast_hot | 0.716 % | met |
| Integrator1's own offset at the first summing node as density, 3 sigma of 40 samples (project row, `exchange`) | within +-0.005 | -0.00058 | | fast_hot | 0.0044 | met |
| Integrator1's clocked hold current, 50 % duty, nominal / 3 sigma of 40 samples (project rows, `hold`) | within +-1 nA | -0.33 / -0.77 nA | | fast_hot / slow_cold | 0.23 nA | met |
| The same at the 49/51 % duty bound (project rows, `hold`) | within +-1 nA | -0.33 / -1.25 nA | | fast_hot / slow_cold | -0.25 nA | open (pending) |
| DAC's own full-scale gain error, 3 sigma of 40 samples (`signoff/dac.toml`) | within +-3 % | | 2.51 % (DAC extracted) | slow_cold | 0.49 % | met |
| Input mirror's own full-scale gain error, 3 sigma of 40 samples (`signoff/input_mirror.toml`) | within +-3 % | | 0.43 % (mirror extracted) | slow_cold | 2.57 % | met |
| Peak SNDR, stretch | at least 62 dB | | | | | not measured |
| First integrator's DC gain, stretch | at least 50 dB | | 50.3 dB (43.2 dB at slow_hot_low, which has no stretch row) | fast_hot | 0.3 dB | met at the three sign-off corners (printed only) |
| Second integrator's DC gain, stretch | at least 50 dB | | 48.0 dB | fast_hot | -2.0 dB | missed (printed only) |

Integrator1's incremental output gain (`int1_copy_gain`, printed by the integrators bench, no row) reads 0.989 to 0.995 over the three corners against 1 +- 0.03. The exchange and hold benches run each integrator alone, so their figures are from the schematic only.

The DAC and the input mirror pass the kit's DRC and LVS in their own configurations, and the DAC's planted layout fault (its capacitors' via stacks left out) and the input stage's planted circuit fault (compensation left out) are both caught.

A later clean-clone `.ci/run` of 49fbaa6, which changes only documents and the pending list, printed the same tables. It took 411 min of CPU (user time of every child, as CI prints it) and 52.7 min of wall time on 8 cores, with the five configurations running side by side. One modulator run at tt, 0.3 uA took 11.7 min of CPU, measured before the return pair was widened and not measured again since. Both are over their budgets and stand in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs every bench at the tt, slow_cold and fast_hot corners, the mismatch samples where a row asks for them, and holds each figure to the locked limits in `signoff/cobcurrentsigma.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. `.ci/run` runs every configuration in `signoff/`. Besides the models configuration these are the drawn cells' own (`dac`, `input_mirror`), the typical density row on every cell's schematic (`schematic`) and the integrator gains at ss, 1.08 V, 85 C (`slow_hot_low`), a corner that the locked rows do not run at.

## Set-up and commands

Both commands install the Python packages they need on a fresh machine. The kit is expected under `$PDK_ROOT` (default `/opt/pdk`), with ngspice 45 and `signoff` on the path.

```
make modulator    # modulator at Iin = 0.3 uA, typical corner; prints its density error
make test         # measurement and post-processing tests (pytest)
make gds          # drawn cells into build/gds/, which every sign-off run needs first
```

`make signoff` runs the whole sign-off of the models configuration, and `make benches` runs the block benches at tt. `make crossings` runs the block benches at the crossings of the supply, temperature and process ranges that the three sign-off corners leave out (ss at -40 C and 1.32 V, ss at 85 C and 1.08 V, ff at 85 C and 1.08 V, tt at both temperatures at 1.08 V, and the passives against the transistors). It is not part of CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | analog | photodiode cathode; Iin flows out of the pin into the photodiode, anode at VSS |
| IREF | analog | 1 uA flows into the pin, which sits at 0.35 to 0.62 V over the corners; the source may add 1 to 10 pF to the pin |
| CLK | input | 512 kHz with a duty cycle of 50 +- 1 %; the comparator decides on the rising edge, and both integrators exchange their matched pairs on both edges |
| RST | input | active high; clamps both states, dumps the input and DAC currents, clears the latches; hold it for at least 26 us after VDD and IREF reach their final values, as the benches do (release 31.3 us after a 5 us ramp starts) |
| DOUT | output | one-bit stream, changes just after the falling edge of CLK, read on the rising edge |

## Start-up

RST must stay high for at least 26 us after VDD and IREF reach their final values, which is when the DAC outputs and every branch bias are within 1 % (32.5 to 33.7 us after the supply at the three corners, startup bench, schematic with the DAC and the mirror extracted). The input stage is slower when the photodiode is dark, because only the 25 nA dark sink pulls the 2 pF pin down from near 0.63 V. The IIN pin is within 10 mV of its level 120 us after the supply at tt, 88.5 us at fast_hot and 147.8 us at slow_cold with no photocurrent. After RST release the loop needs its 32 settling cycles (62.5 us). The first valid sample therefore comes about 150 us after power-up in the worst case. This is above the 50 us of the start-up row and stands in `signoff/pending`.

IREF must arrive with the supply. IREF applied 40 us after the supply makes out1 overshoot to 6.7 times its final current at tt with 10 pF on the pin, while RST is still high.

## Blocks

| Cell | Function |
|---|---|
| `input_stage` | regulated cascode holding IIN at 0.11 to 0.27 V, with a 25 nA dark bias that keeps its loop alive at Iin = 0 |
| `input_mirror` | cascoded PMOS 1:1 mirror (nine 10u/10u units a side), dark-bias cancellation on the input stage's dark line, output dumped during RST |
| `integrator1` | lossless integrator on 45 pF (six 7.5 pF MIM units): state diode and feedback copy, cascoded PMOS return pair and a 0.1 uA cascoded floor pair, each pair exchanged through transmission gates on both CLK edges; a servo drives the return's gate line so that the copy's drain, sensed through Kelvin switches, sits at the diode's; 1:1 output through a cascode whose booster holds the output column's drain 0.12 V below the diode's; always-on reset replica at seven times the branch bias |
| `integrator2` | the same topology and exchange on 15 pF (two units) with a plain output into the comparator, and a replica output that sets the comparator's threshold |
| `dac` | array of 10u/10u NMOS units: a cascoded reference whose pin drives the gate line through a follower, a servo that holds the reference drain at the cell's, cascoded steering cells; out1 sinks Iref when b = 1, out2 sinks Iref/4 when b = 0 |
| `comparator` | double-tail comparator: PMOS diode loads, integrating PMOS pre-stage, tail-less NMOS latch of StrongARM form and NOR SR latch cleared by RST (the deviation from a plain StrongARM is in the design review) |
| `retiming_latch` | static latch open while CLK is low, b forced to 0 by RST, DOUT buffer |
| `bias` | mirror tree from a cascoded 16-unit copy of the DAC reference line, with cascoded NMOS sinks |
| `cobcurrentsigma` | top cell with estimated wire loads; included by the benches, not listed as a cell |

## Layout

The DAC and the input mirror are drawn. Each has one short klayout.db script under `layout/` that lists its rows of devices, bottom to top, and hands them to `layout/rows.py`, which places the kit's PCells in that order and wires every net itself on its own Metal3 track in the channel above each row, with Metal4 columns between rows. Each device's size and nets are read from the cell's SPICE file. The DAC's 10u/10u units form a common-centroid array inside a ring of dummies (reference and out1 as a checkerboard, out2 and the ID2/2 stack on the middle rows), and the mirror's 18 units form a 3 x 7 common-centroid grid with a dummy column and a dummy ring. The dummies are in the schematics too.

Each drawn cell has a configuration of its own (`signoff/dac.toml`, `signoff/input_mirror.toml`) that runs the kit's DRC, netgen LVS and Magic capacitance extraction, and holds the extracted cell to one row, its full-scale gain error at slow_cold (3 sigma of 40 samples, within +-3 %). The DAC's configuration also plants a layout fault (the capacitors' via stacks left out), which LVS catches. The models configuration simulates both cells extracted in every bench. The integrators (third cut, with the exchange) are not drawn yet. `signoff/schematic.toml` keeps the typical density row on the schematics of every cell.

| DAC | Input mirror |
|---|---|
| ![DAC layout](doc/dac_layout.png) | ![Input mirror layout](doc/input_mirror_layout.png) |

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `layout/` | klayout.db scripts of the drawn cells, and `render.py`, which generates the layout pictures in `doc/` (`make layout-image`) |
| `tb/` | the sign-off benches (`modulator`, `integrators`, `noise`, `gain`, `input_loop`, `loops`, `startup`, and `exchange` and `hold`, which run each integrator alone in its two static halves and clocked), the DAC's own `dac_gain` and the mirror's `mirror_gain`; `tb/blocks/` holds block benches with their own configurations |
| `crossings/` | the configuration of the crossing corners, outside the sign-off |
| `cobcurrentsigma/` | measurement code that turns the benches' waveforms into figures |
| `tests/` | tests of that code |
| `signoff/` | the configurations (the whole IP, each drawn cell, the schematic-only density row and the integrator gains at ss, 1.08 V, 85 C), the copy of the locked limits and the pending list |
| `doc/` | design review and design notes |

The Python packages are numpy (2.0 or later, for `np.trapezoid`), scipy, matplotlib and pytest from PyPI.
