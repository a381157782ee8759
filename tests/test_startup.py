import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_startup import CASES, CAPACITANCES, CURRENTS, UNSWITCHED, figures, settle_time

TAU = 2e-6


def rising(time, start, final, tau=TAU):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_exponential_known_answer():
    time = np.linspace(0, 100e-6, 100001)
    settle = settle_time(time, rising(time, 1e-6, 1e-6), 1e-6)
    assert settle == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_factor_of_two_and_falling_edge():
    time = np.linspace(0, 100e-6, 100001)
    slow = settle_time(time, rising(time, 1e-6, 1e-6, 2 * TAU), 1e-6)
    assert slow == pytest.approx(2 * TAU * np.log(100), rel=1e-3)
    falling = 1e-6 * (1 + np.exp(-time / TAU))
    assert settle_time(time, falling, 0.0) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_late_step_counts_from_the_supply():
    # A current that switches on at RST release counts from the supply's final time.
    time = np.linspace(0, 100e-6, 100001)
    settle = settle_time(time, rising(time, 32e-6, 0.25e-6), 1e-6)
    assert settle == pytest.approx(31e-6 + TAU * np.log(100), rel=1e-3)


def test_unsettled_or_outside_refused():
    time = np.linspace(0, 100e-6, 100001)
    with pytest.raises(measure.MeasureError):
        settle_time(time, rising(time, 1e-6, 1e-6, 30e-6), 1e-6)
    with pytest.raises(measure.MeasureError):
        settle_time(time, rising(time, 1e-6, 1e-6), 200e-6)
    with pytest.raises(measure.MeasureError):
        settle_time(time, np.zeros_like(time), 1e-6)


def write_case(folder, taus):
    for ramp, final in CASES:
        for capacitance in CAPACITANCES:
            time = final - 2e-6 + np.linspace(0, 93e-6, 9301)
            columns = [rising(time, final, 1e-6, tau) for tau in taus]
            rows = [" ".join(f"{t:.9e} {c:.9e}" for c in values)
                    for t, values in zip(time, np.array(columns).T)]
            (folder / f"startup_{ramp}_{capacitance}.txt").write_text("\n".join(rows) + "\n")


def test_figures_take_the_slowest_either_order(tmp_path):
    taus = [TAU] * len(CURRENTS)
    taus[3] = 3 * TAU
    write_case(tmp_path, taus)
    first = figures(tmp_path)
    assert first["settle_us"] == pytest.approx(3e6 * TAU * np.log(100), rel=0.01)
    assert first["settle_half_us"] == first["settle_us"]
    write_case(tmp_path, taus[::-1])
    second = figures(tmp_path)
    assert second["settle_us"] == pytest.approx(first["settle_us"])
    assert second[f"settle_{CURRENTS[-4]}_us"] == second["settle_us"]


def test_unswitched_figure_leaves_out_dumped_currents(tmp_path):
    # out1 (dumped during RST) is the slowest; the figure must take the slowest other one.
    taus = [TAU] * len(CURRENTS)
    taus[CURRENTS.index("out1")] = 4 * TAU
    taus[CURRENTS.index("mirror")] = 2 * TAU
    write_case(tmp_path, taus)
    values = figures(tmp_path)
    assert values["settle_us"] == pytest.approx(4e6 * TAU * np.log(100), rel=0.01)
    assert values["settle_unswitched_us"] == pytest.approx(2e6 * TAU * np.log(100), rel=0.01)
    assert "out1" not in UNSWITCHED and "mirror" in UNSWITCHED


def test_missing_or_garbled_input_fails(tmp_path):
    write_case(tmp_path, [TAU] * len(CURRENTS))
    (tmp_path / "startup_1m_10p.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_case(tmp_path, [TAU] * len(CURRENTS))
    path = tmp_path / "startup_1u_1p.txt"
    text = path.read_text().splitlines()
    text[50] = text[50].rsplit(" ", 1)[0]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
