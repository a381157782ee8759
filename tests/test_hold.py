import math

import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_hold import figures, hold_current, larger_magnitude, measured_duty_pct

PERIOD = 1.953125e-6
VDD = 1.2
EDGE = 2e-9
SCALE = 1e-12
SETTLE, COUNT = 20, 10


def run(duty=0.5, settle_na=5.0, window_na=0.3, after_na=-7.0, ripple=2e-15, periods=31):
    """Clock and charge of a deck run: rising edges start at (k + 1/2) periods, 2 ns ramps.

    The current is `settle_na` up to the 20th rising edge, `window_na` over the next ten
    periods and `after_na` from then on, with a ripple of whole periods on top."""
    corners, levels = [0.0], [0.0]
    for k in range(periods):
        rise = (k + 0.5) * PERIOD
        corners += [rise, rise + EDGE, rise + duty * PERIOD, rise + duty * PERIOD + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    time = np.union1d(np.arange(0, periods * PERIOD, 20e-9), corners[1:])
    time = time[time < periods * PERIOD]
    clock = np.interp(time, corners, levels)
    first, last = (SETTLE + 0.5) * PERIOD + EDGE / 2, (SETTLE + COUNT + 0.5) * PERIOD + EDGE / 2
    charge = (1e-9 * settle_na * np.minimum(time, first)
              + 1e-9 * window_na * np.clip(time - first, 0, last - first)
              + 1e-9 * after_na * np.maximum(time - last, 0)
              + ripple * np.sin(2 * math.pi * time / PERIOD))
    return time, clock, charge / SCALE


def test_hold_current_known_answer():
    current, duty = hold_current(*run(), VDD, SCALE, SETTLE, COUNT)
    assert 1e9 * current == pytest.approx(0.3, abs=1e-3)
    assert duty == pytest.approx(50.0, abs=0.01)


def test_hold_current_takes_exactly_the_counted_periods():
    wave = run()
    assert 1e9 * hold_current(*wave, VDD, SCALE, SETTLE - 1, COUNT)[0] == pytest.approx(0.77, abs=1e-3)
    assert 1e9 * hold_current(*wave, VDD, SCALE, SETTLE, COUNT - 1)[0] == pytest.approx(0.3, abs=1e-3)
    current, duty = hold_current(*run(duty=0.49), VDD, SCALE, SETTLE, COUNT)
    assert duty == pytest.approx(49.0, abs=0.01)
    assert 1e9 * current == pytest.approx(0.3, abs=1e-3)


def test_hold_current_refuses_a_short_or_dead_run():
    with pytest.raises(measure.MeasureError):
        hold_current(*run(periods=30), VDD, SCALE, SETTLE, COUNT)
    time, clock, charge = run()
    with pytest.raises(measure.MeasureError):
        hold_current(time, 0 * clock, charge, VDD, SCALE, SETTLE, COUNT)


def test_measured_duty_pairs_edges():
    up = np.array([0.0, 1.0, 2.0])
    down = np.array([0.4, 1.4, 2.4])
    assert measured_duty_pct(up, down, 0.0, 2.0) == pytest.approx(40.0)
    with pytest.raises(measure.MeasureError):
        measured_duty_pct(up, np.array([0.4]), 0.0, 2.0)


def test_larger_magnitude_in_both_orders():
    assert larger_magnitude([0.3, -0.5]) == -0.5
    assert larger_magnitude([-0.5, 0.3]) == -0.5
    assert larger_magnitude([0.4, -0.2]) == 0.4
    assert larger_magnitude([-0.2, 0.4]) == 0.4
    with pytest.raises(measure.MeasureError):
        larger_magnitude([])


def write_run(folder, percent, window_na):
    time, clock, charge = run(duty=percent / 100, window_na=window_na)
    rows = "".join(f"{t:.12e} {c:.6e} {t:.12e} {q:.12e}\n" for t, c, q in zip(time, clock, charge))
    (folder / f"hold_{percent}.txt").write_text(rows)


def write_bench(folder, currents):
    (folder / "hold_params.txt").write_text(f"p_vdd = {VDD}\np_charge = {SCALE}\np_settle = {SETTLE}\np_count = {COUNT}\n")
    for percent, window_na in currents.items():
        write_run(folder, percent, window_na)


def test_figures_pick_the_worse_duty_in_both_orders(tmp_path):
    write_bench(tmp_path, {50: -0.2, 49: 0.4, 51: -0.6})
    values = figures(tmp_path)
    assert values["hold_na"] == pytest.approx(-0.2, abs=1e-3)
    assert values["hold_49_na"] == pytest.approx(0.4, abs=1e-3)
    assert values["hold_duty_na"] == pytest.approx(-0.6, abs=1e-3)
    write_bench(tmp_path, {49: -0.6, 51: 0.4})
    assert figures(tmp_path)["hold_duty_na"] == pytest.approx(-0.6, abs=1e-3)


def test_figures_fail_on_missing_garbled_or_wrong_runs(tmp_path):
    write_bench(tmp_path, {50: -0.2, 49: 0.4, 51: -0.6})
    (tmp_path / "hold_51.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_bench(tmp_path, {51: -0.6})
    with open(tmp_path / "hold_49.txt", "a") as handle:
        handle.write("6.1e-05 1.2 6.1e-05 nan?\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    # A run whose duty cycle was never changed.
    write_bench(tmp_path, {49: 0.4})
    write_run(tmp_path, 50, 0.4)
    (tmp_path / "hold_49.txt").write_text((tmp_path / "hold_50.txt").read_text())
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_bench(tmp_path, {50: -0.2, 49: 0.4, 51: -0.6})
    (tmp_path / "hold_params.txt").write_text(f"p_vdd = {VDD}\np_settle = {SETTLE}\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
