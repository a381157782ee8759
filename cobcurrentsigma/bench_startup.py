"""Post-processing of tb/startup.sp: settling time of the DAC outputs, the bias tree and the IIN pin."""

import os

import numpy as np

from cobcurrentsigma import measure

CURRENTS = ("out1", "out2", "sum2", "half", "int1", "int2", "stage", "mirror", "level", "tail", "buffer")
# Currents that RST neither dumps nor loads, so their settling shows the margin before
# release. The cascode level feeds the switch drivers, which RST moves.
UNSWITCHED = ("int1", "int2", "stage", "mirror", "tail", "buffer")
PINS = ("iin_a", "iin_b")
CASES = (("1u", 1e-6), ("1m", 1e-3))
CAPACITANCES = ("1p", "10p")
TOLERANCE = 0.01
PIN_BAND = 0.01
FINAL_WINDOW = 5e-6
GUARD = 10e-6


def final_value(time, signal, final_window=FINAL_WINDOW):
    """Mean of `signal` over the last `final_window` of the run."""
    window = time >= time[-1] - final_window
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("too few points in the final window")
    return float(np.mean(signal[window]))


def settle_time(time, current, start, tolerance=TOLERANCE, final_window=FINAL_WINDOW, guard=GUARD,
                band=None):
    """Time after `start` at which `current` last leaves a band about its final value.

    The final value is the mean over the last `final_window` of the run. The band is
    `tolerance` of the final value, or `band` itself (absolute) when given. A signal still
    outside the band within `guard` of the run's end has not settled, and is refused."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    end = time[-1]
    if start < time[0] or start >= end - guard:
        raise measure.MeasureError("start of the settling outside the run")
    final = final_value(time, current, final_window)
    if band is None:
        if final == 0:
            raise measure.MeasureError("final current is zero")
        band = tolerance * abs(final)
    elif not band > 0:
        raise measure.MeasureError("settling band must be positive")
    after = time >= start
    outside = np.abs(current[after] - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last + 1 >= len(times):
        raise measure.MeasureError("signal still outside its band at the end of the run")
    leave = times[last + 1]
    if leave > end - guard:
        raise measure.MeasureError("signal settles too close to the end of the run")
    return leave - start


def peak_ratio(time, current, start, final_window=FINAL_WINDOW):
    """Largest value of `current` from `start` on, over its final value (both signed)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = final_value(time, current, final_window)
    if final == 0:
        raise measure.MeasureError("final current is zero")
    after = time >= start
    if not np.any(after):
        raise measure.MeasureError("no samples after the start")
    return float(np.max(current[after] / final))


def case_settling(time, columns, start):
    """Settling time of each current and pin of one run, from `start`."""
    names = CURRENTS + PINS
    if len(columns) != len(names):
        raise measure.MeasureError(f"{len(columns)} columns, expected {len(names)}")
    settle = {}
    for name, signal in zip(names, columns):
        band = PIN_BAND if name in PINS else None
        settle[name] = settle_time(time, signal, start, band=band)
    return settle


def figures(folder):
    count = len(CURRENTS) + len(PINS)
    result = {}
    for ramp, final in CASES:
        for capacitance in CAPACITANCES:
            time, columns = measure.read_columns(
                os.path.join(folder, f"startup_{ramp}_{capacitance}.txt"), count)
            case = f"{ramp}_{capacitance}"
            for name, settle in case_settling(time, columns, final).items():
                settle *= 1e6
                key = "settle_iin_us" if name in PINS else f"settle_{name}_us"
                result[f"settle_{case}_us"] = max(result.get(f"settle_{case}_us", 0.0), settle)
                result[key] = max(result.get(key, 0.0), settle)
                if name in UNSWITCHED:
                    result["settle_unswitched_us"] = max(result.get("settle_unswitched_us", 0.0), settle)
    result["settle_us"] = max(result[f"settle_{ramp}_{capacitance}_us"]
                              for ramp, _ in CASES for capacitance in CAPACITANCES)

    # Late reference
    (arrival,) = measure.read_values(os.path.join(folder, "startup_cases.txt"), ["arrival_late"])
    time, columns = measure.read_columns(os.path.join(folder, "startup_late.txt"), count)
    result["settle_late_us"] = 1e6 * max(case_settling(time, columns, arrival).values())
    result["late_peak_ratio"] = peak_ratio(time, columns[CURRENTS.index("out1")], time[0])
    return result


def main():
    measure.post_main("bench_startup", figures, required=("settle_us", "settle_late_us", "late_peak_ratio"))


if __name__ == "__main__":
    main()
