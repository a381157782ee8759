# cobcurrentsigma

cobcurrentsigma is a second-order continuous-time current-mode delta-sigma modulator on IHP SG13G2 for the light-sensing channel of an ambient-light and proximity sensor. It takes a photodiode current of 0.1 to 0.9 uA directly, with no transimpedance stage, and gives a one-bit stream at 512 kHz whose ones-density is Iin/Iref with a 1 uA reference. The loop filter is two MOS-only lossless current-mode integrators on grounded MIM capacitors, after Figure 5 of "Electronically tunable MOS-only current-mode high-order band-pass filters" (Prommee, Tiamsuphat and Taher Abuelma'atti, Section 2.1). It runs from 1.08 to 1.32 V and -40 to 85 C, untrimmed, on sg13_lv MOS and cap_cmim only.

```
 IIN ─► input_stage ─► input_mirror ─►(s1)─► integrator1 ─1:1─►(s2)─► integrator2 ─1:1─► comparator ─► retiming_latch ─► DOUT
 (PD)   regulated       PMOS 1:1        ▲      45 pF              ▲      15 pF     + replica  diode loads,    open while
        cascode         dump in RST     │                         │                           StrongARM       CLK is low
                                   −b·Iref                 −(1−b)·ID2 + IB1 + ID2/2                                  │ b
 IREF ─► dac (servoed reference, out1 = Iref, out2 = ID2 = Iref/4) ◄──────────────────────────────────────────────────┘
          └─► bias (mirror tree: branch bias, IB1 + ID2/2 into s2, input-path and DAC bias)
```

## Results

Schematic figures from `signoff run signoff/cobcurrentsigma.toml` (table in `build/signoff/cobcurrentsigma/spec/table.md`), on first-cut transistors. Rows that are open stand in `signoff/pending` with their reasons.

RESULTS_TABLE

One modulator run (Iin = 0.3 uA, tt, 177 cycles from a supply ramp) takes MODULATOR_CPU of one core.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs every bench at the tt, slow_cold and fast_hot corners, the mismatch samples where a row asks for them, and holds each figure to the locked limits in `signoff/cobcurrentsigma.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Set-up and commands

Both commands install the Python packages they need on a fresh machine. The kit is expected under `$PDK_ROOT` (default `/opt/pdk`), with ngspice 45 and `signoff` on the path.

```
make modulator    # modulator at Iin = 0.3 uA, typical corner; prints its density error
make test         # measurement and post-processing tests (pytest)
```

`make signoff` runs the whole sign-off, as `.ci/run` does, and `make benches` runs the block benches at tt.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | analog | photodiode cathode; Iin flows out of the pin into the photodiode, anode at VSS |
| IREF | analog | 1 uA flows into the pin; the pin sits at 0.09 to 0.15 V |
| CLK | input | 512 kHz; the comparator decides on the rising edge |
| RST | input | active high; clamps both states, dumps the input and DAC currents, clears the latches |
| DOUT | output | one-bit stream, changes just after the falling edge of CLK, read on the rising edge |

## Blocks

| Cell | Function |
|---|---|
| `input_stage` | regulated cascode holding IIN at 0.22 to 0.32 V, with a 0.1 uA dark bias that keeps its loop alive at Iin = 0 |
| `input_mirror` | cascoded PMOS 1:1 mirror (40u/40u pair), dark-bias cancellation, output dumped during RST |
| `integrator1` | lossless integrator on 45 pF: state diode, feedback mirror returning the diode current, 1:1 output from the state node |
| `integrator2` | the same topology on 15 pF, with a replica output that sets the comparator's threshold |
| `dac` | NMOS 40u/40u reference servoed to the cell's drain, cascoded steering cells; out1 sinks Iref when b = 1, out2 sinks Iref/4 when b = 0 |
| `comparator` | PMOS diode loads, integrating PMOS pre-stage, NMOS StrongARM latch and NOR SR latch cleared by RST |
| `retiming_latch` | static latch open while CLK is low, b forced to 0 by RST, DOUT buffer |
| `bias` | mirror tree from one 40u/40u copy of the DAC reference line |
| `cobcurrentsigma` | top cell with estimated wire loads; included by the benches, not listed as a cell |

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `tb/` | the sign-off benches (`modulator`, `integrators`, `noise`, `gain`, `input_loop`); `tb/blocks/` holds block benches with their own configurations |
| `cobcurrentsigma/` | measurement code that turns the benches' waveforms into figures |
| `tests/` | tests of that code |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review and design notes |

The Python packages are numpy, scipy, matplotlib and pytest from PyPI.
