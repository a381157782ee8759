"""Figures of the modulator bench, computed from the waveforms that the decks write."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A figure cannot be computed from the data given."""


# FILE READING

def read_columns(path, count, min_rows=2):
    """Read an ngspice wrdata file of `count` vectors: (scale, value) pairs on every line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    scale = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: vectors do not share one scale")
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: scale is not increasing")
    return scale, [data[:, column] for column in range(1, 2 * count, 2)]


def read_values(path, names):
    """Read `name = value` lines (ngspice print output) and return the named values."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [found[name.lower()] for name in names]


# EDGES AND COUNTS

def rising_edges(time, signal, threshold):
    """Times at which `signal` crosses `threshold` going up, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def count_ones(time, clock, data, vdd, release, settle=32, count=128, guard=20e-9):
    """Ones of `data` read at the rising clock edges after `release`.

    The first `settle` edges are skipped and the next `count` are read, each `guard`
    before its edge, where the output is stable. Returns (ones, read bits)."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > release]
    if len(edges) < settle + count:
        raise MeasureError(f"{len(edges)} rising edges after release, {settle + count} needed")
    window = edges[settle:settle + count]
    bits = np.interp(window - guard, time, data) > vdd / 2
    return int(bits.sum()), bits


def density_error(ones, count, iin, iref):
    """Magnitude of the ones-density error against Iin/Iref."""
    if count <= 0 or iref <= 0:
        raise MeasureError("count and reference must be positive")
    return abs(ones / count - iin / iref)


def mean_power_uw(time, supply_current, vdd, start, stop):
    """Mean supply power in uW between `start` and `stop`, from the current into the chip."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the waveform")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, supply_current)
    mean = np.trapezoid(i, t) / (stop - start)
    return mean * vdd * 1e6


# BIAS USE

def bias_ratio(state, level, sweep, current, share=0.9):
    """Peak use of an integrator's branch bias by its state.

    `sweep` and `current` are the I-V of a copy of the state diode (gate and drain joined),
    `level` is the operating point (the replica level) and `state` the state node's voltage over
    the run. The state current is I(V) - I(level), and the branch bias is IB = I(level). Up to
    `share` of IB the ratio is |state current| / IB. Below the low `share` point the diode is in
    weak inversion and its current tells little, so the ratio goes on growing with the voltage
    excursion, scaled to reach `share` at the `share` point, and likewise above the high one."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(sweep) < 3 or not np.all(np.diff(sweep) > 0):
        raise MeasureError("I-V sweep must increase")
    if not np.all(np.diff(current) >= 0):
        raise MeasureError("I-V is not monotonic")
    if not sweep[0] <= level <= sweep[-1]:
        raise MeasureError("operating point outside the I-V sweep")
    bias = float(np.interp(level, sweep, current))
    if bias <= 0:
        raise MeasureError("no branch current at the operating point")
    low_target, high_target = bias * (1 - share), bias * (1 + share)
    if current[0] > low_target or current[-1] < high_target:
        raise MeasureError("I-V sweep does not reach the bias limits")
    low = float(np.interp(low_target, current, sweep))
    high = float(np.interp(high_target, current, sweep))

    state = np.asarray(state, dtype=float)
    if state.size == 0:
        raise MeasureError("no state samples")
    ratio = np.abs(np.interp(state, sweep, current) - bias) / bias
    beyond_low = state < low
    beyond_high = state > high
    ratio[beyond_low] = share * (level - state[beyond_low]) / (level - low)
    ratio[beyond_high] = share * (state[beyond_high] - level) / (high - level)
    return float(ratio.max())


def replica_excursion(time, replica, release, period, before=2, settle=32, count=128):
    """Largest signed move of a replica line from its running level through RST release.

    The running level is the mean over the counted window (`settle` to `settle + count`
    periods after release). The excursion is read from `before` periods ahead of release to
    the end of the settling cycles and returned in volts, with the sign of the larger side."""
    time = np.asarray(time, dtype=float)
    replica = np.asarray(replica, dtype=float)
    start = release - before * period
    window_start = release + settle * period
    window_stop = window_start + count * period
    if not (time[0] <= start and window_stop <= time[-1]):
        raise MeasureError("replica waveform does not cover release and the counted window")
    running = (time >= window_start) & (time <= window_stop)
    through = (time >= start) & (time <= window_start)
    if running.sum() < 2 or through.sum() < 2:
        raise MeasureError("too few replica samples")
    deviation = replica[through] - float(np.mean(replica[running]))
    return float(deviation[np.argmax(np.abs(deviation))])


def state_units(voltage, capacitance, iref, period):
    """A state voltage in the loop's normalised units, x = C * V / ((Iref / 2) * T)."""
    return voltage * capacitance / (iref / 2 * period)


def finite(value, name):
    """Refuse a figure that is not a finite number."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def post_main(label, figures, required=()):
    """Run a bench's post: figures from $SIGNOFF_DIR (or a folder argument), printed as name = value.

    Exits non-zero when the data cannot be read, a figure is not finite, or a required one is
    missing, so that signoff counts the run as failed."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit(f"{label}: no SIGNOFF_DIR and no folder given")
    try:
        values = figures(folder)
        lines = [f"{name} = {finite(float(value), name):.6g}" for name, value in values.items()]
    except (OSError, MeasureError) as error:
        sys.exit(f"{label}: {error}")
    print("\n".join(lines))
    missing = [name for name in required if name not in values]
    if missing:
        sys.exit(f"{label}: not measured: {', '.join(missing)}")


# STATIC HALVES OF THE EXCHANGE

HALF_CLOCK_LOW_MAX = 0.1    # V, clk held at 0
HALF_CLOCK_HIGH_MIN = 1.0   # V, clk held at VDD, at least 1.08 V


def check_half_clock(clock, half, where):
    """Refuse a run whose clk level is not its static half's (0: clk at 0, 1: clk at VDD)."""
    if half not in (0, 1):
        raise MeasureError(f"{where}: no static half {half!r}")
    if not math.isfinite(clock) or (clock > HALF_CLOCK_LOW_MAX if half == 0 else clock < HALF_CLOCK_HIGH_MIN):
        raise MeasureError(f"{where}: clk at {clock:.3g} V in half {half}")
    return clock


# CLOCKED MEANS

def period_window(edges, settle, count):
    """Start and end of `count` whole periods that follow the first `settle`, edge to edge."""
    if settle < 0 or count < 1:
        raise MeasureError("need a settle count of 0 or more and at least one period")
    if len(edges) < settle + count + 1:
        raise MeasureError(f"{len(edges)} rising edges, {settle + count + 1} needed")
    return float(edges[settle]), float(edges[settle + count])


def mean_current(time, charge, start, stop):
    """Mean current between `start` and `stop` from a running integral of that current."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("current window outside the waveform")
    begin, end = np.interp([start, stop], time, charge)
    return float(end - begin) / (stop - start)
