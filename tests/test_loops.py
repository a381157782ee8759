import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_input_loop import phase_margin
from cobcurrentsigma.bench_loops import CAPACITANCES, LOOPS, figures, tian_loop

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


def write_case(folder, gains):
    for (loop, capacitance), gain in zip([(l, c) for l in LOOPS for c in CAPACITANCES], gains):
        driver, load, current, _ = probe_runs(gain)
        stem = folder / f"loops_{loop}_{capacitance}"
        rows = [f"{f:.9e} {d.real:.12e} {f:.9e} {d.imag:.12e} {f:.9e} {v.real:.12e} {f:.9e} {v.imag:.12e}"
                for f, d, v in zip(FREQUENCY, driver, load)]
        (folder / (stem.name + "_v.txt")).write_text("\n".join(rows) + "\n")
        rows = [f"{f:.9e} {i.real:.12e} {f:.9e} {i.imag:.12e}" for f, i in zip(FREQUENCY, current)]
        (folder / (stem.name + "_i.txt")).write_text("\n".join(rows) + "\n")


def test_figures_take_the_smallest_either_order(tmp_path):
    gains = [300, 1000, 100, 300, 1000, 300, 1000, 300, 1000, 300]
    gains[1] = 3000
    write_case(tmp_path, gains)
    first = figures(tmp_path)
    each = [first[f"phase_margin_{l}_{c}_deg"] for l in LOOPS for c in CAPACITANCES]
    assert first["phase_margin_deg"] == min(each)
    assert first["phase_margin_line_10p_deg"] == min(each)
    write_case(tmp_path, gains[::-1])
    second = figures(tmp_path)
    assert second["phase_margin_return2_1p_deg"] == second["phase_margin_deg"]
    assert second["phase_margin_deg"] == pytest.approx(first["phase_margin_deg"])


def test_missing_or_garbled_input_fails(tmp_path):
    write_case(tmp_path, [100, 3000, 300, 1000] * 3)
    (tmp_path / "loops_servo_10p_i.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_case(tmp_path, [100, 3000, 300, 1000] * 3)
    path = tmp_path / "loops_line_1p_v.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_runs_at_different_frequencies_refused(tmp_path):
    write_case(tmp_path, [100, 3000, 300, 1000] * 3)
    path = tmp_path / "loops_line_1p_i.txt"
    lines = path.read_text().splitlines()[:-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
