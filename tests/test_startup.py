import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_startup import (CASES, CAPACITANCES, CURRENTS, PINS, UNSWITCHED, figures, peak_ratio,
                                          settle_time)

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


ARRIVAL = 41e-6
PIN_LEVEL = 0.3


def pin_wave(time, start, tau=TAU):
    """An IIN pin that starts 0.2 V below its level and settles to it with `tau`."""
    return np.where(time < start, 0.0, PIN_LEVEL - 0.2 * np.exp(-(time - start) / tau))


def write_run(path, time, columns):
    rows = [" ".join(f"{t:.9e} {c:.9e}" for c in values) for t, values in zip(time, np.array(columns).T)]
    path.write_text("\n".join(rows) + "\n")


def write_case(folder, taus, pin_taus=(TAU, TAU), late_taus=None, overshoot=0.0):
    """Every run of the deck: currents of 1 uA settling with `taus`, pins with `pin_taus`.

    The late run starts at the reference's arrival, and out1 there overshoots its final value
    by `overshoot` in a pulse of 1 us."""
    for ramp, final in CASES:
        for capacitance in CAPACITANCES:
            time = final - 2e-6 + np.linspace(0, 93e-6, 9301)
            columns = [rising(time, final, 1e-6, tau) for tau in taus]
            columns += [pin_wave(time, final, tau) for tau in pin_taus]
            write_run(folder / f"startup_{ramp}_{capacitance}.txt", time, columns)
    time = ARRIVAL - 3e-6 + np.linspace(0, 94.25e-6, 9426)
    columns = [rising(time, ARRIVAL, 1e-6, tau) for tau in (late_taus or taus)]
    columns[CURRENTS.index("out1")] += overshoot * 1e-6 * ((time > ARRIVAL) & (time < ARRIVAL + 1e-6))
    columns += [pin_wave(time, ARRIVAL, tau) for tau in pin_taus]
    write_run(folder / "startup_late.txt", time, columns)
    (folder / "startup_cases.txt").write_text(
        "".join(f"final_{ramp}_{capacitance} = {final}\n" for ramp, final in CASES for capacitance in CAPACITANCES)
        + f"arrival_late = {ARRIVAL}\n")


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
    for name in ("startup_late.txt", "startup_cases.txt"):
        write_case(tmp_path, [TAU] * len(CURRENTS))
        (tmp_path / name).unlink()
        with pytest.raises(OSError):
            figures(tmp_path)
    write_case(tmp_path, [TAU] * len(CURRENTS))
    (tmp_path / "startup_cases.txt").write_text("final_1u_1p = 1e-06\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


# IIN PIN AND LATE REFERENCE

def test_pin_band_is_absolute():
    # 0.2 V decaying to within 10 mV takes ln(20) time constants, whatever the level.
    time = np.linspace(0, 100e-6, 100001)
    assert settle_time(time, pin_wave(time, 1e-6), 1e-6, band=0.01) == pytest.approx(TAU * np.log(20), rel=1e-3)
    assert settle_time(time, pin_wave(time, 1e-6) - 5.0, 1e-6, band=0.01) == pytest.approx(TAU * np.log(20), rel=1e-3)
    assert settle_time(time, pin_wave(time, 1e-6) - PIN_LEVEL, 1e-6, band=0.01) == pytest.approx(
        TAU * np.log(20), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        settle_time(time, pin_wave(time, 1e-6), 1e-6, band=0.0)


def test_slow_pin_sets_settle_us_either_copy(tmp_path):
    currents = [TAU] * len(CURRENTS)
    for pin_taus in ((5 * TAU, TAU), (TAU, 5 * TAU)):
        write_case(tmp_path, currents, pin_taus=pin_taus)
        values = figures(tmp_path)
        assert values["settle_iin_us"] == pytest.approx(5e6 * TAU * np.log(20), rel=0.01)
        assert values["settle_us"] == values["settle_iin_us"]
        assert values["settle_unswitched_us"] == pytest.approx(1e6 * TAU * np.log(100), rel=0.01)
    assert PINS == ("iin_a", "iin_b")


def test_late_case_counts_from_arrival(tmp_path):
    late = [TAU] * len(CURRENTS)
    late[CURRENTS.index("tail")] = 3 * TAU
    write_case(tmp_path, [TAU] * len(CURRENTS), late_taus=late, overshoot=2.7)
    values = figures(tmp_path)
    assert values["settle_late_us"] == pytest.approx(3e6 * TAU * np.log(100), rel=0.01)
    assert values["settle_us"] == pytest.approx(1e6 * TAU * np.log(100), rel=0.01)
    assert values["late_peak_ratio"] == pytest.approx(2.7 + (1 - np.exp(-0.5)), rel=0.01)


def test_late_pin_counts_too(tmp_path):
    write_case(tmp_path, [TAU] * len(CURRENTS), pin_taus=(TAU, 6 * TAU))
    assert figures(tmp_path)["settle_late_us"] == pytest.approx(6e6 * TAU * np.log(20), rel=0.01)


def test_peak_ratio_known_answers_and_sign():
    time = np.linspace(0, 100e-6, 10001)
    current = np.full_like(time, 2e-6)
    current[(time > 10e-6) & (time < 11e-6)] = 7.4e-6
    assert peak_ratio(time, current, 0.0) == pytest.approx(3.7)
    assert peak_ratio(time, -current, 0.0) == pytest.approx(3.7)
    assert peak_ratio(time, current, 20e-6) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        peak_ratio(time, np.zeros_like(time), 0.0)
    with pytest.raises(measure.MeasureError):
        peak_ratio(time, current, 200e-6)
