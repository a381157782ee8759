"""Post-processing of tb/loops.sp: phase margin of each feedback amplifier but the input stage's."""

import os

import numpy as np

from cobcurrentsigma import measure
from cobcurrentsigma.bench_input_loop import phase_margin

LOOPS = ("line", "servo", "return1", "cascode1", "return2")
CAPACITANCES = ("1p", "10p")


def tian_loop(driver, load, probe_current):
    """Loop gain from the two injections of a Tian probe.

    `driver` and `load` are the voltages on either side of the probe's voltage source in
    the voltage run (the amplifier's output and what it drives), and `probe_current` is
    the current through that source in the current run, which injects into the driver."""
    driver = np.asarray(driver, dtype=complex)
    load = np.asarray(load, dtype=complex)
    current = np.asarray(probe_current, dtype=complex)
    if np.any(load == 0) or np.any(current == 0):
        raise measure.MeasureError("probe voltage or current is zero")
    voltage_ratio = -driver / load
    current_ratio = -(1 + current) / current
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise measure.MeasureError("probe runs give no finite loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_loop(folder, loop, capacitance):
    stem = os.path.join(folder, f"loops_{loop}_{capacitance}")
    frequency, (driver_re, driver_im, load_re, load_im) = measure.read_columns(stem + "_v.txt", 4)
    current_frequency, (current_re, current_im) = measure.read_columns(stem + "_i.txt", 2)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise measure.MeasureError(f"{stem}: the two runs have different frequencies")
    loop_gain = tian_loop(driver_re + 1j * driver_im, load_re + 1j * load_im,
                          current_re + 1j * current_im)
    return frequency, loop_gain


def figures(folder):
    result = {}
    for loop in LOOPS:
        for capacitance in CAPACITANCES:
            frequency, loop_gain = read_loop(folder, loop, capacitance)
            margin, crossing = phase_margin(frequency, loop_gain)
            result[f"phase_margin_{loop}_{capacitance}_deg"] = margin
            result[f"unity_gain_{loop}_{capacitance}_khz"] = crossing / 1e3
    result["phase_margin_deg"] = min(result[f"phase_margin_{loop}_{capacitance}_deg"]
                                     for loop in LOOPS for capacitance in CAPACITANCES)
    return result


def main():
    measure.post_main("bench_loops", figures, required=("phase_margin_deg",))


if __name__ == "__main__":
    main()
