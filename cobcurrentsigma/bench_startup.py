"""Post-processing of tb/startup.sp: settling time of the DAC outputs and the bias tree."""

import os

import numpy as np

from cobcurrentsigma import measure

CURRENTS = ("out1", "out2", "sum2", "half", "int1", "int2", "stage", "mirror", "level", "tail", "buffer")
# Currents that RST neither dumps nor loads, so their settling shows the margin before
# release. The cascode level feeds the switch drivers, which RST moves.
UNSWITCHED = ("int1", "int2", "stage", "mirror", "tail", "buffer")
CASES = (("1u", 1e-6), ("1m", 1e-3))
CAPACITANCES = ("1p", "10p")
TOLERANCE = 0.01
FINAL_WINDOW = 5e-6
GUARD = 10e-6


def settle_time(time, current, start, tolerance=TOLERANCE, final_window=FINAL_WINDOW, guard=GUARD):
    """Time after `start` at which `current` last leaves a band of `tolerance` about its final value.

    The final value is the mean over the last `final_window` of the run. A signal still
    outside the band within `guard` of the run's end has not settled, and is refused."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    end = time[-1]
    if start < time[0] or start >= end - guard:
        raise measure.MeasureError("supply final time outside the run")
    window = time >= end - final_window
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("too few points in the final window")
    final = float(np.mean(current[window]))
    if final == 0:
        raise measure.MeasureError("final current is zero")
    after = time >= start
    outside = np.abs(current[after] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last + 1 >= len(times):
        raise measure.MeasureError("current still outside its band at the end of the run")
    leave = times[last + 1]
    if leave > end - guard:
        raise measure.MeasureError("current settles too close to the end of the run")
    return leave - start


def figures(folder):
    result = {}
    for ramp, final in CASES:
        for capacitance in CAPACITANCES:
            time, columns = measure.read_columns(
                os.path.join(folder, f"startup_{ramp}_{capacitance}.txt"), len(CURRENTS))
            case = f"{ramp}_{capacitance}"
            for name, current in zip(CURRENTS, columns):
                settle = 1e6 * settle_time(time, current, final)
                result[f"settle_{case}_us"] = max(result.get(f"settle_{case}_us", 0.0), settle)
                result[f"settle_{name}_us"] = max(result.get(f"settle_{name}_us", 0.0), settle)
                if name in UNSWITCHED:
                    result["settle_unswitched_us"] = max(result.get("settle_unswitched_us", 0.0), settle)
    result["settle_us"] = max(result[f"settle_{ramp}_{capacitance}_us"]
                              for ramp, _ in CASES for capacitance in CAPACITANCES)
    return result


def main():
    measure.post_main("bench_startup", figures, required=("settle_us",))


if __name__ == "__main__":
    main()
