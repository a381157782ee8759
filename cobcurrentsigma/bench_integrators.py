"""Post-processing of tb/integrators.sp: DC current gain and signed leak of each integrator."""

import math
import os

from cobcurrentsigma import measure

POINTS = (1, 2, 3)
HALVES = (0, 1)
BITS = (0, 1)
MEAN_POINT_TOLERANCE = 1e-10


def node_figures(state_voltage, output_current):
    """Node conductance and output transconductance from a run with 1 A of ac into the node.

    Both are the in-phase parts, in siemens: the node's admittance is 1/v and the output's
    transconductance is i/v."""
    if state_voltage == 0 or not math.isfinite(abs(state_voltage)) or not math.isfinite(abs(output_current)):
        raise measure.MeasureError("no ac voltage on the state node")
    conductance = (1 / state_voltage).real
    transconductance = (output_current / state_voltage).real
    if transconductance <= 0:
        raise measure.MeasureError(f"output transconductance {transconductance:.3g} S is not positive")
    return conductance, transconductance


def bit_mean(density, low, high):
    """Node conductance and transconductance over the bit, from the runs with b low and high.

    `low` and `high` are (conductance, transconductance). The loop spends a share `density`
    of its time with b high, so each figure is the mean of the two weighted by it."""
    if not 0 <= density <= 1:
        raise measure.MeasureError(f"density {density} outside 0 to 1")
    return (density * high[0] + (1 - density) * low[0],
            density * high[1] + (1 - density) * low[1])


def half_mean(halves):
    """Mean of each figure over the two static halves of the exchange.

    The exchanged cell spends half of every period in either half, so its effective node
    conductance is the mean of the two halves' conductances."""
    if len(halves) != 2:
        raise measure.MeasureError(f"{len(halves)} static halves, expected 2")
    return tuple((first + second) / 2 for first, second in zip(*halves))


def gain_and_leak(conductance, transconductance):
    """DC current gain in dB and signed leak in percent. A negative leak still has a gain,
    its magnitude."""
    if conductance == 0:
        raise measure.MeasureError("node conductance is exactly zero")
    if not transconductance > 0:
        raise measure.MeasureError(f"output transconductance {transconductance:.3g} S is not positive")
    return 20 * math.log10(transconductance / abs(conductance)), 100 * conductance / transconductance


def copy_gain(output_current, column_current):
    """Incremental output current over the state diode's, from the same ac run."""
    if column_current == 0 or not math.isfinite(abs(column_current)) or not math.isfinite(abs(output_current)):
        raise measure.MeasureError("no ac current in the diode column copy")
    return (output_current / column_current).real


def furthest_from_one(gains):
    """The gain furthest from 1, with its sign kept."""
    if not gains:
        raise measure.MeasureError("no copy gain measured")
    return max(gains, key=lambda gain: abs(gain - 1))


def worst_gain(gains):
    """Smallest of the gains in dB over the densities."""
    if not gains:
        raise measure.MeasureError("no gain measured")
    return min(gains)


def excess_lag(real, imag, frequency):
    """Delay of an output behind an ideal integrator (phase -90 degrees) at `frequency`."""
    if math.hypot(real, imag) == 0:
        raise measure.MeasureError("no output current")
    phase = math.atan2(imag, real)
    excess = -(phase + math.pi / 2)
    if not -math.pi / 2 < excess < math.pi / 2:
        raise measure.MeasureError(f"phase {math.degrees(phase):.1f} degrees is not an integrator's")
    return excess / (2 * math.pi * frequency)


def read_half(folder, point, half):
    """Density, the two states and, with b low and with b high, each integrator's
    (conductance, transconductance) and integrator1's copy gain, at one mean point in one
    static half."""
    path = os.path.join(folder, f"int_op_{point}_{half}.txt")
    density, clock, state1, state2, error1, error2 = measure.read_values(
        path, ["density", "clock", "state1", "state2", "error1", "error2"])
    measure.check_half_clock(clock, half, path)
    for name, error in (("integrator1", error1), ("integrator2", error2)):
        if not abs(error) <= MEAN_POINT_TOLERANCE:
            raise measure.MeasureError(
                f"{name}: mean point not found at point {point}, half {half} ({1e9 * error:.3g} nA off)")
    integrator1, integrator2, copies = [], [], []
    for bit in BITS:
        _, columns = measure.read_columns(os.path.join(folder, f"int_ac_{point}_{half}_{bit}.txt"), 10, min_rows=1)
        state1_ac, output1, state2_ac, output2, column = (
            complex(float(columns[k][0]), float(columns[k + 1][0])) for k in range(0, 10, 2))
        integrator1.append(node_figures(state1_ac, output1))
        integrator2.append(node_figures(state2_ac, output2))
        copies.append(copy_gain(output1, column))
    return density, (state1, state2), integrator1, integrator2, copies


def figures(folder):
    result = {}
    gains = {"int1": [], "int2": []}
    copies = []
    for point in POINTS:
        runs = [read_half(folder, point, half) for half in HALVES]
        densities = {run[0] for run in runs}
        if len(densities) != 1:
            raise measure.MeasureError(f"point {point}: the halves ran at densities {sorted(densities)}")
        density = runs[0][0]
        tag = f"d{round(100 * density):02d}"
        for number, label in enumerate(("int1", "int2")):
            halves = []
            for half, run in zip(HALVES, runs):
                low, high = run[2 + number]
                figures_of_half = bit_mean(density, low, high)
                halves.append(figures_of_half)
                result[f"{label}_leak_{tag}_clk{half}_pct"] = gain_and_leak(*figures_of_half)[1]
                result[f"{label}_state_{tag}_clk{half}_v"] = run[1][number]
            gain, leak = gain_and_leak(*half_mean(halves))
            gains[label].append(gain)
            result[f"{label}_gain_{tag}_db"] = gain
            result[f"{label}_leak_{tag}_pct"] = leak
        each = []
        for half, run in zip(HALVES, runs):
            low, high = run[4]
            each.append(density * high + (1 - density) * low)
            result[f"int1_copy_gain_{tag}_clk{half}"] = each[-1]
        copies.append(sum(each) / 2)
        result[f"int1_copy_gain_{tag}"] = copies[-1]
    result["int1_gain_db"] = worst_gain(gains["int1"])
    result["int2_gain_db"] = worst_gain(gains["int2"])
    result["int1_copy_gain"] = furthest_from_one(copies)

    frequency, columns = measure.read_columns(os.path.join(folder, "int_lag.txt"), 4, min_rows=1)
    real1, imag1, real2, imag2 = (float(column[0]) for column in columns)
    result["int1_lag_ns"] = 1e9 * excess_lag(real1, imag1, float(frequency[0]))
    result["int2_lag_ns"] = 1e9 * excess_lag(real2, imag2, float(frequency[0]))
    return result


def main():
    measure.post_main("bench_integrators", figures, ("int1_gain_db", "int2_gain_db", "int1_copy_gain"))


if __name__ == "__main__":
    main()
