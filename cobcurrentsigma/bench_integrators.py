"""Post-processing of tb/integrators.sp: DC current gain and signed leak of each integrator."""

import math
import os

from cobcurrentsigma import measure

POINTS = (1, 2, 3)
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


def gain_and_leak(density, low, high):
    """DC current gain in dB and signed leak in percent at ones-density `density`.

    `low` and `high` are (conductance, transconductance) with b low and with b high. The
    loop spends a share `density` of its time with b high, so the node conductance is the
    mean of the two weighted by it. A negative leak still has a gain, its magnitude."""
    if not 0 <= density <= 1:
        raise measure.MeasureError(f"density {density} outside 0 to 1")
    conductance = density * high[0] + (1 - density) * low[0]
    transconductance = density * high[1] + (1 - density) * low[1]
    if conductance == 0:
        raise measure.MeasureError("node conductance is exactly zero")
    return 20 * math.log10(transconductance / abs(conductance)), 100 * conductance / transconductance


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


def read_point(folder, point):
    """Density, the two states and each integrator's (conductance, transconductance) with b
    low and with b high, at one mean point."""
    density, state1, state2, error1, error2 = measure.read_values(
        os.path.join(folder, f"int_op_{point}.txt"), ["density", "state1", "state2", "error1", "error2"])
    for name, error in (("integrator1", error1), ("integrator2", error2)):
        if not abs(error) <= MEAN_POINT_TOLERANCE:
            raise measure.MeasureError(f"{name}: mean point not found at point {point} ({1e9 * error:.3g} nA off)")
    runs = []
    for bit in BITS:
        _, columns = measure.read_columns(os.path.join(folder, f"int_ac_{point}_{bit}.txt"), 8, min_rows=1)
        values = [float(column[0]) for column in columns]
        runs.append((node_figures(complex(values[0], values[1]), complex(values[2], values[3])),
                     node_figures(complex(values[4], values[5]), complex(values[6], values[7]))))
    return density, (state1, state2), [run[0] for run in runs], [run[1] for run in runs]


def figures(folder):
    result = {}
    gains = {"int1": [], "int2": []}
    for point in POINTS:
        density, states, *integrators = read_point(folder, point)
        tag = f"d{round(100 * density):02d}"
        for label, state, (low, high) in zip(("int1", "int2"), states, integrators):
            gain, leak = gain_and_leak(density, low, high)
            gains[label].append(gain)
            result[f"{label}_gain_{tag}_db"] = gain
            result[f"{label}_leak_{tag}_pct"] = leak
            result[f"{label}_state_{tag}_v"] = state
    result["int1_gain_db"] = worst_gain(gains["int1"])
    result["int2_gain_db"] = worst_gain(gains["int2"])

    frequency, columns = measure.read_columns(os.path.join(folder, "int_lag.txt"), 4, min_rows=1)
    real1, imag1, real2, imag2 = (float(column[0]) for column in columns)
    result["int1_lag_ns"] = 1e9 * excess_lag(real1, imag1, float(frequency[0]))
    result["int2_lag_ns"] = 1e9 * excess_lag(real2, imag2, float(frequency[0]))
    return result


def main():
    measure.post_main("bench_integrators", figures, ("int1_gain_db", "int2_gain_db"))


if __name__ == "__main__":
    main()
