# Crossings

The three sign-off corners leave out the crossings that the ranges allow: slow and cold at high
supply, fast and hot at low supply, typical at both temperature ends at low supply, and the
passives against the transistors. We run each block's shortest bench once at each of them from
`crossings/crossings.toml` (`make crossings`), outside CI, because a corner in the locked
configuration would run every locked row there.

The figures below come from one `make crossings` run on commit c80ce0b, with every cell as its
schematic (this configuration has no layout keys). Each is the worst the bench printed at that
corner: the integrators' gain over D = 0.1, 0.5 and 0.9, the input loop's margin and headroom
over Iin = 0 to 0.9 uA, the DAC loops' margin over 1 and 10 pF on IREF, and the gain bench's
nominal full-scale error (no mismatch).

| Corner | Process, supply, temperature, passives | int1 gain (dB) | int2 gain (dB) | Input loop margin (deg) | Common-gate headroom (mV) | Noise (pA) | Full-scale error (%) | DAC loops margin (deg) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 55.6 | 56.1 | 68.0 | 416 | 89.2 | -0.10 | 62.6 | 31.5 |
| slow_cold_high | ss, 1.32 V, -40 C, wcs | 62.4 | 58.6 | 69.4 | 414 | 93.7 | -0.01 | 66.0 | 31.7 |
| fast_hot_low | ff, 1.08 V, 85 C, bcs | 42.3 | 48.9 | 86.5 | 429 | 84.6 | -0.34 | 58.1 | 31.3 |
| typical_cold_low | tt, 1.08 V, -40 C | 58.3 | 57.1 | 67.8 | 254 | 91.2 | -0.07 | 57.8 | 31.6 |
| typical_hot_low | tt, 1.08 V, 85 C | 44.9 | 51.1 | 71.2 | 347 | 86.5 | -0.13 | 65.4 | 31.4 |
| fast_passives_slow | ff, 1.32 V, 85 C, wcs | 43.9 | 49.7 | 88.1 | 668 | 85.0 | -0.34 | 66.7 | 31.4 |
| slow_passives_fast | ss, 1.08 V, -40 C, bcs | 57.7 | 56.7 | 66.4 | 175 | 93.2 | -0.03 | 51.8 | 31.7 |

Every block row is met at every crossing. The smallest margins are integrator1's gain at ff,
85 C, 1.08 V (42.3 dB, 2.3 dB above the 40 dB row) and the DAC loops at ss, -40 C, 1.08 V with
fast passives (51.8 degrees).

The table above is from the second-cut integrators and was not rerun on the third cut.

The modulator's 512-cycle run at 0.9 uA, ff, 85 C, 1.08 V was made on the third-cut integrators
(`signoff sim crossings/crossings.toml modulator --corner fast_hot_low --at iin=0.9u --at
counted=512`, schematic integrators with the DAC and the input mirror as schematics too). It
counted 459 ones in 512 cycles, a density error of 0.0035, with bias uses of 0.684 (integrator1)
and 0.394 (integrator2) and 21.8 uW. It took 2,308 s of CPU and 47 min of wall time on a
loaded machine.
