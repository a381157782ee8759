# Crossings

The three sign-off corners leave out the crossings that the ranges allow: slow and cold at high
supply, slow and hot at low supply, fast and hot at low supply, typical at both temperature ends
at low supply, and the passives against the transistors. We run each block's shortest bench once
at each of them from `crossings/crossings.toml` (`make crossings`), outside CI, because a corner
in the locked configuration would run every locked row there. Slow and hot at low supply is the
corner where the integrators' return stacks have the least room, so its gain rows also run in CI
from `signoff/slow_hot_low.toml`.

The figures below come from `signoff sim crossings/crossings.toml` runs of the integrators, gain,
noise, input_loop, loops and startup benches on the cells of commit e28d090 (third-cut
integrators with the 6u/6u return pair), one corner a run, with every cell as its schematic (this
configuration has no layout keys). Each is the worst the bench printed at that corner: the
integrators' gain over D = 0.1, 0.5 and 0.9, the input loop's margin and headroom over Iin = 0 to
0.9 uA, the noise at 0.5 uA, the gain bench's nominal full-scale error (no mismatch), the
feedback amplifiers' margin (DAC loops over 1 and 10 pF on IREF, return servos and booster), and
the start-up time with and without the IIN pin.

| Corner | Process, supply, temperature, passives | int1 gain (dB) | int2 gain (dB) | Input loop margin (deg) | Common-gate headroom (mV) | Noise (pA) | Full-scale error (%) | Feedback margin (deg) | Start-up (us) | Currents alone (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 58.8 | 57.5 | 68.0 | 416 | 114.0 | -0.10 | 62.6 | 120.2 | 31.5 |
| slow_cold_high | ss, 1.32 V, -40 C, wcs | 65.2 | 59.8 | 69.4 | 414 | 120.8 | -0.01 | 63.7 | 154.1 | 31.7 |
| slow_hot_low | ss, 1.08 V, 85 C, wcs | 43.2 | 47.7 | 70.8 | 266 | 112.4 | -0.04 | 64.5 | 119.5 | 33.0 |
| fast_hot_low | ff, 1.08 V, 85 C, bcs | 49.4 | 48.3 | 86.5 | 429 | 108.5 | -0.34 | 58.1 | 83.9 | 31.3 |
| typical_cold_low | tt, 1.08 V, -40 C | 61.3 | 58.8 | 67.8 | 254 | 117.3 | -0.07 | 57.8 | 127.3 | 31.5 |
| typical_hot_low | tt, 1.08 V, 85 C | 52.5 | 52.6 | 71.2 | 347 | 110.3 | -0.13 | 63.3 | 103.4 | 31.4 |
| fast_passives_slow | ff, 1.32 V, 85 C, wcs | 50.3 | 48.0 | 88.1 | 668 | 109.1 | -0.34 | 63.4 | 93.2 | 31.4 |
| slow_passives_fast | ss, 1.08 V, -40 C, bcs | 61.1 | 58.7 | 66.4 | 175 | 120.0 | -0.03 | 51.9 | 130.8 | 31.7 |

Every block row is met at every crossing except the start-up row, which is missed at each of
them as at the sign-off corners. The start-up time waits for the IIN pin, which settles slowly
with no photocurrent, and the currents alone settle within 33 us everywhere. The smallest margins
are integrator1's gain at ss, 85 C, 1.08 V (43.2 dB, 3.2 dB above the 40 dB row) and the DAC
loops at ss, -40 C, 1.08 V with fast passives (51.9 degrees).

The modulator's 512-cycle run at 0.9 uA, ff, 85 C, 1.08 V was made on the third-cut integrators
before their return pair was widened to 6u/6u, and was not rerun after it
(`signoff sim crossings/crossings.toml modulator --corner fast_hot_low --at iin=0.9u --at
counted=512`, every cell as its schematic). It counted 459 ones in 512 cycles, a density error of
0.0035, with bias uses of 0.684 (integrator1) and 0.394 (integrator2) and 21.8 uW. It took
2,308 s of CPU and 47 min of wall time on a loaded machine.
