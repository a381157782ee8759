"""Post-processing of tb/exchange.sp: leak and offset of each integrator's static halves."""

import os

from cobcurrentsigma import measure

POINTS = {1: 0.1, 2: 0.5, 3: 0.9}
HALVES = ("a", "b")
OFFSET_POINT = 2
FULL_SCALE = 1e-6
BRANCH_BIAS = 0.3e-6
FIRST_SLOPE = 0.25e-6
SECOND_SHIFT = {1: 21e-9, 2: -7.6e-9, 3: -21e-9}
SERVO_LIMIT = 0.05
OP_NAMES = ["density", "state1", "state2", "into1", "into2", "out1", "out2", "servo1", "servo2"]


def leak_pct(conductance, transconductance):
    """Signed leak in percent: the node's own conductance over the output transconductance."""
    if not transconductance > 0:
        raise measure.MeasureError(f"output transconductance {transconductance:.3g} S is not positive")
    return 100 * conductance / transconductance


def mean_of_halves(first, second):
    """The exchange spends half of every period in each half, so its figure is their mean."""
    return (first + second) / 2


def leak_extremes(leaks):
    """Smallest and largest leak over the mean points."""
    if not leaks:
        raise measure.MeasureError("no leak measured")
    return min(leaks), max(leaks)


def offset_density(current_into, full_scale=FULL_SCALE):
    """Density shift from a DC current into the first summing node (1 nA is 0.001 at 1 uA)."""
    if not full_scale > 0:
        raise measure.MeasureError("full scale must be positive")
    return current_into / full_scale


def expected_outputs(point):
    """Mean state currents that the two outputs must sink at a mean point."""
    density = POINTS[point]
    return BRANCH_BIAS + FIRST_SLOPE * (density - 0.5), BRANCH_BIAS + SECOND_SHIFT[point]


def read_half(folder, point, half):
    """Operating point and ac figures of one static half at one mean point.

    Returns {"int1": (into, conductance, transconductance, state), "int2": (...)}. A failed
    operating point falls back to a transient one far from the mean point, so the output
    currents and the servo balance are checked before anything is used."""
    path = os.path.join(folder, f"exchange_op_{point}_{half}.txt")
    op = dict(zip(OP_NAMES, measure.read_values(path, OP_NAMES)))
    if abs(op["density"] - POINTS[point]) > 1e-9:
        raise measure.MeasureError(f"{path}: density {op['density']}, expected {POINTS[point]}")
    for index, expected in enumerate(expected_outputs(point), 1):
        output = op[f"out{index}"]
        if not 0.8 * expected < output < 1.2 * expected:
            raise measure.MeasureError(f"{path}: integrator{index} sinks {1e9 * output:.4g} nA, "
                                       f"not near {1e9 * expected:.4g} nA")
        if not abs(op[f"servo{index}"]) < SERVO_LIMIT:
            raise measure.MeasureError(f"{path}: integrator{index}'s servo is "
                                       f"{1e3 * op[f'servo{index}']:.3g} mV off balance")
    _, columns = measure.read_columns(os.path.join(folder, f"exchange_ac_{point}_{half}.txt"), 4, min_rows=1)
    conductance1, transconductance1, conductance2, transconductance2 = (float(column[0]) for column in columns)
    return {"int1": (op["into1"], conductance1, transconductance1, op["state1"]),
            "int2": (op["into2"], conductance2, transconductance2, op["state2"])}


def figures(folder):
    result = {}
    leaks = {"int1": [], "int2": []}
    for point, density in POINTS.items():
        tag = f"d{round(100 * density):02d}"
        halves = {half: read_half(folder, point, half) for half in HALVES}
        for label in leaks:
            values = {}
            for half in HALVES:
                into, conductance, transconductance, state = halves[half][label]
                values[half] = leak_pct(conductance, transconductance)
                result[f"{label}_leak_{tag}_{half}_pct"] = values[half]
                if point == OFFSET_POINT:
                    result[f"{label}_hold_{half}_na"] = 1e9 * into
            leak = mean_of_halves(values["a"], values["b"])
            leaks[label].append(leak)
            result[f"{label}_leak_{tag}_pct"] = leak
            result[f"{label}_state_{tag}_v"] = halves["a"][label][3]
    for label, values in leaks.items():
        result[f"{label}_leak_min_pct"], result[f"{label}_leak_max_pct"] = leak_extremes(values)

    for half in HALVES:
        result[f"int1_offset_{half}_density"] = offset_density(1e-9 * result[f"int1_hold_{half}_na"])
    result["int1_offset_density"] = mean_of_halves(result["int1_offset_a_density"], result["int1_offset_b_density"])
    return result


def main():
    measure.post_main("bench_exchange", figures,
                      ("int1_leak_min_pct", "int1_leak_max_pct", "int2_leak_min_pct", "int2_leak_max_pct",
                       "int1_offset_density"))


if __name__ == "__main__":
    main()
