"""Post-processing of tb/hold.sp: mean current into integrator1's state node under the clock."""

import os

import numpy as np

from cobcurrentsigma import measure

DUTIES = (50, 49, 51)
DUTY_TOLERANCE = 0.2


def measured_duty_pct(edges_up, edges_down, start, stop):
    """Share of the window for which the clock is high, in percent, from its edge times."""
    inside_up = edges_up[(edges_up >= start) & (edges_up < stop)]
    inside_down = edges_down[(edges_down > start) & (edges_down <= stop)]
    if len(inside_up) == 0 or len(inside_up) != len(inside_down):
        raise measure.MeasureError("clock edges do not pair up in the window")
    high = float(np.sum(inside_down - inside_up))
    if high <= 0:
        raise measure.MeasureError("clock falls before it rises")
    return 100 * high / (stop - start)


def larger_magnitude(values):
    """The value of larger magnitude, with its sign."""
    if not values:
        raise measure.MeasureError("no current measured")
    return max(values, key=abs)


def hold_current(time, clock, charge, vdd, scale, settle, count):
    """Mean current into the state node over `count` periods after `settle`, and the duty
    cycle measured over the same window.

    `charge` is the deck's running integral of the current, in volts on a capacitor of
    `scale` farads."""
    if not (np.max(clock) > 0.9 * vdd and np.min(clock) < 0.1 * vdd):
        raise measure.MeasureError("the clock does not swing from rail to rail")
    edges_up = measure.rising_edges(time, clock, vdd / 2)
    edges_down = measure.rising_edges(time, -clock, -vdd / 2)
    start, stop = measure.period_window(edges_up, settle, count)
    duty = measured_duty_pct(edges_up, edges_down, start, stop)
    return scale * measure.mean_current(time, charge, start, stop), duty


def figures(folder):
    vdd, scale, settle, count = measure.read_values(
        os.path.join(folder, "hold_params.txt"), ["p_vdd", "p_charge", "p_settle", "p_count"])
    if not (vdd > 0 and scale > 0 and settle == int(settle) and count == int(count)):
        raise measure.MeasureError("bench parameters are not physical")
    result = {}
    for percent in DUTIES:
        time, (clock, charge) = measure.read_columns(os.path.join(folder, f"hold_{percent}.txt"), 2)
        current, duty = hold_current(time, clock, charge, vdd, scale, int(settle), int(count))
        if abs(duty - percent) > DUTY_TOLERANCE:
            raise measure.MeasureError(f"hold_{percent}.txt: the clock's duty cycle is {duty:.2f} %")
        result[f"hold_{percent}_na"] = 1e9 * current
    result["hold_na"] = result["hold_50_na"]
    result["hold_duty_na"] = larger_magnitude([result["hold_49_na"], result["hold_51_na"]])
    return result


def main():
    measure.post_main("bench_hold", figures, ("hold_na", "hold_duty_na"))


if __name__ == "__main__":
    main()
