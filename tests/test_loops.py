import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_input_loop import phase_margin
from cobcurrentsigma.bench_loops import HALVES, LEVELS, cases, figures, tian_loop

FREQUENCY = np.logspace(0, 9, 181)


def amplifier(gain, first=1e3, second=1e6):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def probe_runs(gain, output_resistance=1e5, load_resistance=1e7, load_capacitance=1e-13):
    """Both Tian runs on a unilateral loop: a driver -A*v(load) behind its output resistance,
    and a load of R parallel C. Returns the two voltages of the voltage run, the probe
    current of the current run, and the true loop gain A*Zl/(Zl+Zo)."""
    s = 2j * np.pi * FREQUENCY
    load = 1 / (1 / load_resistance + s * load_capacitance)
    a = amplifier(gain)
    load_voltage = 1 / (1 + a + output_resistance / load)
    driver_voltage = load_voltage - 1
    joined = 1 / ((a + 1) / output_resistance + 1 / load)
    probe_current = -joined / load
    return driver_voltage, load_voltage, probe_current, a * load / (load + output_resistance)


def analytic_margin(loop):
    # The same crossing found on a grid a hundred times finer.
    fine = np.logspace(0, 9, 18001)
    magnitude = np.interp(np.log(fine), np.log(FREQUENCY), np.log(np.abs(loop)))
    phase = np.interp(np.log(fine), np.log(FREQUENCY), np.unwrap(np.angle(loop)))
    k = np.nonzero(magnitude < 0)[0][0]
    return 180 + np.degrees(phase[k])


def test_tian_recovers_the_loop_gain():
    driver, load, current, expected = probe_runs(300)
    assert np.allclose(tian_loop(driver, load, current), expected, rtol=1e-9)


def test_margin_known_answer_and_factor_of_two():
    margins = []
    for gain in (300, 600):
        driver, load, current, expected = probe_runs(gain)
        margin, _ = phase_margin(FREQUENCY, tian_loop(driver, load, current))
        assert margin == pytest.approx(analytic_margin(expected), abs=0.5)
        margins.append(margin)
    assert margins[0] - margins[1] > 3


def test_swapped_injection_refused():
    driver, load, current, _ = probe_runs(300)
    with pytest.raises(measure.MeasureError):
        phase_margin(FREQUENCY, tian_loop(-driver, load, current))


def write_case(folder, gains, clock_high=1.2):
    """Bench files of every case, the loop gains taken from `gains` in the order of cases()."""
    stems = [stem for _, stem, _ in cases()]
    assert len(gains) == len(stems) == 22
    for stem, gain in zip(stems, gains):
        driver, load, current, _ = probe_runs(gain)
        rows = [f"{f:.9e} {d.real:.12e} {f:.9e} {d.imag:.12e} {f:.9e} {v.real:.12e} {f:.9e} {v.imag:.12e}"
                for f, d, v in zip(FREQUENCY, driver, load)]
        (folder / f"loops_{stem}_v.txt").write_text("\n".join(rows) + "\n")
        rows = [f"{f:.9e} {i.real:.12e} {f:.9e} {i.imag:.12e}" for f, i in zip(FREQUENCY, current)]
        (folder / f"loops_{stem}_i.txt").write_text("\n".join(rows) + "\n")
    for half in HALVES:
        for level in LEVELS:
            clock = clock_high if half == "1" else 0.0
            (folder / f"loops_state_{half}_{level}.txt").write_text(
                f"clock = {clock}\nstate1 = 0.{level}\nstate2 = 0.5\n")


def spread(low_at, length=22):
    """Loop gains of 300 with a single 3000 (smallest margin) at `low_at`."""
    gains = [300] * length
    gains[low_at] = 3000
    return gains


def test_cases_cover_every_loop_half_and_level():
    tags = [tag for _, _, tag in cases()]
    assert len(tags) == len(set(tags)) == 22
    assert "line_10p" in tags and "servo_1p" in tags
    assert "return1_clk0_k01" in tags and "cascode1_clk1_k19" in tags and "return2_clk1_k10" in tags


def test_figures_take_the_smallest_either_order(tmp_path):
    tags = [tag for _, _, tag in cases()]
    for low_at in (1, 21):
        write_case(tmp_path, spread(low_at))
        values = figures(tmp_path)
        each = [values[f"phase_margin_{tag}_deg"] for tag in tags]
        assert values["phase_margin_deg"] == min(each)
        assert values[f"phase_margin_{tags[low_at]}_deg"] == min(each)
        assert sorted(each)[1] - min(each) > 3
    assert values["phase_margin_return2_deg"] == values["phase_margin_deg"]
    assert values["phase_margin_line_deg"] > values["phase_margin_deg"] + 3


def test_figures_give_the_smallest_of_each_family(tmp_path):
    tags = [tag for _, _, tag in cases()]
    gains = [300] * 22
    gains[tags.index("cascode1_clk1_k01")] = 3000
    gains[tags.index("return1_clk0_k19")] = 1000
    write_case(tmp_path, gains)
    values = figures(tmp_path)
    assert values["phase_margin_cascode1_deg"] == values["phase_margin_cascode1_clk1_k01_deg"]
    assert values["phase_margin_return1_deg"] == values["phase_margin_return1_clk0_k19_deg"]
    assert values["phase_margin_cascode1_deg"] < values["phase_margin_return1_deg"] < values["phase_margin_return2_deg"]
    assert values["phase_margin_deg"] == values["phase_margin_cascode1_deg"]
    assert values["state1_clk1_k19_v"] == pytest.approx(0.19)


def test_missing_or_garbled_input_fails(tmp_path):
    write_case(tmp_path, spread(3))
    (tmp_path / "loops_servo_10p_i.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_case(tmp_path, spread(3))
    path = tmp_path / "loops_return1_1_19_v.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_case(tmp_path, spread(3))
    (tmp_path / "loops_cascode1_0_01_i.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_case(tmp_path, spread(3))
    (tmp_path / "loops_state_1_10.txt").write_text("clock = 1.2\nstate1 = 0.5\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_a_half_run_at_the_wrong_clock_fails(tmp_path):
    write_case(tmp_path, spread(3), clock_high=0.0)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_case(tmp_path, spread(3))
    (tmp_path / "loops_state_0_01.txt").write_text("clock = 1.2\nstate1 = 0.3\nstate2 = 0.3\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_half_clock_check():
    assert measure.check_half_clock(0.0, 0, "run") == 0.0
    assert measure.check_half_clock(1.08, 1, "run") == 1.08
    for clock, half in ((0.6, 0), (0.6, 1), (1.2, 0), (0.0, 1), (float("nan"), 0)):
        with pytest.raises(measure.MeasureError):
            measure.check_half_clock(clock, half, "run")
    with pytest.raises(measure.MeasureError):
        measure.check_half_clock(0.0, 2, "run")


def test_runs_at_different_frequencies_refused(tmp_path):
    write_case(tmp_path, spread(3))
    path = tmp_path / "loops_return2_0_10_i.txt"
    lines = path.read_text().splitlines()[:-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_a_loop_below_unity_gain_leaves_the_smallest_unmeasured(tmp_path):
    tags = [tag for _, _, tag in cases()]
    gains = [300] * 22
    gains[tags.index("cascode1_clk0_k19")] = 0.5
    write_case(tmp_path, gains)
    values = figures(tmp_path)
    assert "phase_margin_deg" not in values
    assert "phase_margin_cascode1_deg" not in values
    assert values["loops_without_unity_gain"] == 1
    assert values["loop_gain_cascode1_clk0_k19_db"] == pytest.approx(20 * np.log10(0.5 * 100 / 101), abs=0.05)
    assert "phase_margin_return1_deg" in values
