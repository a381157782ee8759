import numpy as np
import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_input_loop import figures, phase_margin

FREQUENCY = np.logspace(0, 9, 361)


def two_pole(gain, first, second, sign=1.0):
    s = 1j * FREQUENCY
    return sign * gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    # |T| = 1 solved on the sampled grid finely, then the exact phase there.
    f = np.logspace(0, 9, 200001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    crossing = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def test_two_pole_margin_known_answer():
    loop = two_pole(1000, 1e3, 1e6)
    margin, crossing = phase_margin(FREQUENCY, loop)
    expected, expected_crossing = analytic_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(expected_crossing, rel=0.05)
    # A lower second pole must read a smaller margin.
    lower, _ = phase_margin(FREQUENCY, two_pole(1000, 1e3, 2e5))
    assert lower < margin - 10


def test_positive_feedback_and_no_crossing_refused():
    with pytest.raises(measure.MeasureError):
        phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6, sign=-1.0))
    with pytest.raises(measure.MeasureError):
        phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def write_case(folder, gains):
    lines = []
    for key, gain in zip("0159", gains):
        loop = two_pole(gain, 1e3, 1e6)
        rows = "\n".join(f" {f:.9e} {z.real:.9e} {f:.9e} {z.imag:.9e}" for f, z in zip(FREQUENCY, loop))
        (folder / f"loop_iin{key}.txt").write_text(rows + "\n")
        lines.append(f"headroom_iin{key} = {100 + 10 * int(key)}")
    (folder / "loop_headroom.txt").write_text("\n".join(lines) + "\n")


def test_figures_take_the_smallest_either_order(tmp_path):
    write_case(tmp_path, [100, 3000, 1000, 300])
    first = figures(tmp_path)
    worst = min(first[f"phase_margin_iin{key}_deg"] for key in "0159")
    assert first["phase_margin_deg"] == worst
    assert first["phase_margin_iin5_deg"] > worst or first["phase_margin_iin1_deg"] == worst
    assert first["cg_headroom_mv"] == 100
    write_case(tmp_path, [300, 1000, 3000, 100])
    assert figures(tmp_path)["phase_margin_deg"] == pytest.approx(worst)


def test_figures_fail_on_a_missing_current(tmp_path):
    write_case(tmp_path, [100, 3000, 1000, 300])
    (tmp_path / "loop_iin5.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
