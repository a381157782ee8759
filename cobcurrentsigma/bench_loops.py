"""Post-processing of tb/loops.sp: phase margin of each feedback amplifier but the input stage's."""

import os

import numpy as np

from cobcurrentsigma import measure
from cobcurrentsigma.bench_input_loop import phase_margin

DAC_LOOPS = ("line", "servo")
CAPACITANCES = ("1p", "10p")
STATE_LOOPS = ("return1", "cascode1", "return2")
HALVES = ("0", "1")
LEVELS = ("01", "10", "19")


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


def read_loop(folder, stem):
    stem = os.path.join(folder, f"loops_{stem}")
    frequency, (driver_re, driver_im, load_re, load_im) = measure.read_columns(stem + "_v.txt", 4)
    current_frequency, (current_re, current_im) = measure.read_columns(stem + "_i.txt", 2)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise measure.MeasureError(f"{stem}: the two runs have different frequencies")
    loop_gain = tian_loop(driver_re + 1j * driver_im, load_re + 1j * load_im,
                          current_re + 1j * current_im)
    return frequency, loop_gain


def cases():
    """(loop, file tag, figure tag) of every loop gain the deck writes.

    The state loops are run in each static half (clk at 0 and at VDD) with both states at k
    times the branch bias, and the deck tags a level by 10 k."""
    for loop in DAC_LOOPS:
        for capacitance in CAPACITANCES:
            yield loop, f"{loop}_{capacitance}", f"{loop}_{capacitance}"
    for loop in STATE_LOOPS:
        for half in HALVES:
            for level in LEVELS:
                yield loop, f"{loop}_{half}_{level}", f"{loop}_clk{half}_k{level}"


def read_states(folder, half, level):
    """State voltages of one point, after checking that the deck applied the half's clock."""
    path = os.path.join(folder, f"loops_state_{half}_{level}.txt")
    clock, state1, state2 = measure.read_values(path, ["clock", "state1", "state2"])
    measure.check_half_clock(clock, int(half), path)
    return state1, state2


def figures(folder):
    result = {}
    for half in HALVES:
        for level in LEVELS:
            states = read_states(folder, half, level)
            for number, state in enumerate(states, 1):
                result[f"state{number}_clk{half}_k{level}_v"] = state
    smallest = {}
    lost = []
    for loop, stem, tag in cases():
        frequency, loop_gain = read_loop(folder, stem)
        if np.all(np.abs(loop_gain) < 1):
            # Below 0 dB everywhere the amplifier has lost its operating point, so the
            # loop has no margin to report and the smallest margin is left unmeasured.
            result[f"loop_gain_{tag}_db"] = 20 * np.log10(np.abs(loop_gain[0]))
            lost.append(loop)
            continue
        margin, crossing = phase_margin(frequency, loop_gain)
        result[f"phase_margin_{tag}_deg"] = margin
        result[f"unity_gain_{tag}_khz"] = crossing / 1e3
        smallest[loop] = min(margin, smallest.get(loop, margin))
    for loop, margin in smallest.items():
        if loop not in lost:
            result[f"phase_margin_{loop}_deg"] = margin
    result["loops_without_unity_gain"] = len(lost)
    if not lost:
        result["phase_margin_deg"] = min(smallest.values())
    return result


def main():
    measure.post_main("bench_loops", figures, required=("phase_margin_deg",))


if __name__ == "__main__":
    main()
