"""Post-processing of tb/input_loop.sp: phase margin and headroom of the input stage's loop."""

import os

import numpy as np

from cobcurrentsigma import measure

CURRENTS = {"0": 0.0, "1": 0.1e-6, "5": 0.5e-6, "9": 0.9e-6}


def phase_margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain T(f).

    The loop must start within 45 degrees of 0 (negative feedback written as T) and fall
    through 0 dB. The first downward crossing counts, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(loop == 0):
        raise measure.MeasureError("loop gain has too few points or a zero")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise measure.MeasureError(f"loop starts at {phase[0]:.0f} degrees, not negative feedback")
    down = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(down) == 0:
        raise measure.MeasureError("loop gain has no unity crossing")
    k = down[0]
    share = gain[k] / (gain[k] - gain[k + 1])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    at = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + at, crossing


def figures(folder):
    result = {}
    headroom = measure.read_values(os.path.join(folder, "loop_headroom.txt"),
                                   [f"headroom_iin{key}" for key in CURRENTS])
    for key in CURRENTS:
        frequency, (real, imag) = measure.read_columns(os.path.join(folder, f"loop_iin{key}.txt"), 2)
        margin, crossing = phase_margin(frequency, real + 1j * imag)
        result[f"phase_margin_iin{key}_deg"] = margin
        result[f"unity_gain_iin{key}_khz"] = crossing / 1e3
    result["phase_margin_deg"] = min(result[f"phase_margin_iin{key}_deg"] for key in CURRENTS)
    result["cg_headroom_mv"] = min(headroom)
    return result


def main():
    measure.post_main("bench_input_loop", figures)


if __name__ == "__main__":
    main()
