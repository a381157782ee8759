import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_exchange import (figures, leak_extremes, leak_pct, mean_of_halves,
                                            offset_density)

GM = 1.5e-6
DENSITIES = {1: 0.1, 2: 0.5, 3: 0.9}
OUTPUTS = {1: (0.2e-6, 0.321e-6), 2: (0.3e-6, 0.2924e-6), 3: (0.4e-6, 0.279e-6)}


def test_leak_known_answer_and_sign():
    assert leak_pct(0.01 * GM, GM) == pytest.approx(1.0)
    assert leak_pct(0.005 * GM, GM) == pytest.approx(0.5)
    assert leak_pct(-0.005 * GM, GM) == pytest.approx(-0.5)


def test_leak_refuses_a_dead_or_inverted_output():
    with pytest.raises(measure.MeasureError):
        leak_pct(1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        leak_pct(1e-9, -GM)
    with pytest.raises(measure.MeasureError):
        leak_pct(1e-9, float("nan"))


def test_halves_cancel_a_ratio_error():
    assert mean_of_halves(2.6, -2.3) == pytest.approx(0.15)
    assert mean_of_halves(-2.3, 2.6) == pytest.approx(0.15)


def test_leak_extremes_in_both_orders():
    assert leak_extremes([0.1, 0.4, -0.2]) == (-0.2, 0.4)
    assert leak_extremes([-0.2, 0.4, 0.1]) == (-0.2, 0.4)
    with pytest.raises(measure.MeasureError):
        leak_extremes([])


def test_offset_density_known_answer():
    assert offset_density(1e-9) == pytest.approx(0.001)
    assert offset_density(-2.5e-9) == pytest.approx(-0.0025)
    with pytest.raises(measure.MeasureError):
        offset_density(1e-9, full_scale=0.0)


def write_half(folder, point, half, leak1, leak2, into1=0.0, into2=0.0, servo=3e-3, outputs=None):
    out1, out2 = outputs or OUTPUTS[point]
    (folder / f"exchange_op_{point}_{half}.txt").write_text(
        f"density = {DENSITIES[point]}\nstate1 = 0.57\nstate2 = 0.565\ninto1 = {into1:.12e}\n"
        f"into2 = {into2:.12e}\nout1 = {out1:.12e}\nout2 = {out2:.12e}\nservo1 = {servo}\nservo2 = {servo}\n")
    fields = [0.1, leak1 * GM, 0.1, GM, 0.1, leak2 * GM, 0.1, GM]
    (folder / f"exchange_ac_{point}_{half}.txt").write_text(" ".join(f"{x:.12e}" for x in fields) + "\n")


def write_bench(folder, leaks1, leaks2, into_a=0.0, into_b=0.0):
    """leaksN[point] = (half a, half b) as fractions of the output transconductance."""
    for point in DENSITIES:
        for index, half in enumerate("ab"):
            write_half(folder, point, half, leaks1[point][index], leaks2[point][index],
                       into1=(into_a, into_b)[index] if point == 2 else 5e-9)


def test_figures_from_files(tmp_path):
    leaks1 = {1: (0.030, -0.026), 2: (0.031, -0.027), 3: (0.032, -0.020)}
    leaks2 = {1: (-0.010, 0.016), 2: (-0.012, 0.014), 3: (-0.011, 0.012)}
    write_bench(tmp_path, leaks1, leaks2, into_a=12e-9, into_b=-10e-9)
    values = figures(tmp_path)
    assert values["int1_leak_d10_a_pct"] == pytest.approx(3.0)
    assert values["int1_leak_d10_b_pct"] == pytest.approx(-2.6)
    assert values["int1_leak_d10_pct"] == pytest.approx(0.2)
    assert values["int1_leak_d90_pct"] == pytest.approx(0.6)
    assert values["int1_leak_min_pct"] == pytest.approx(0.2)
    assert values["int1_leak_max_pct"] == pytest.approx(0.6)
    assert values["int2_leak_min_pct"] == pytest.approx(0.05)
    assert values["int2_leak_max_pct"] == pytest.approx(0.3)
    assert values["int1_hold_a_na"] == pytest.approx(12.0)
    assert values["int1_offset_a_density"] == pytest.approx(0.012)
    assert values["int1_offset_b_density"] == pytest.approx(-0.010)
    assert values["int1_offset_density"] == pytest.approx(0.001)


def test_figures_fail_on_missing_or_garbled_files(tmp_path):
    uniform = {point: (0.002, 0.002) for point in DENSITIES}
    write_bench(tmp_path, uniform, uniform)
    figures(tmp_path)
    (tmp_path / "exchange_ac_3_b.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_bench(tmp_path, uniform, uniform)
    (tmp_path / "exchange_op_2_a.txt").write_text("density = 0.5\nstate1 = 0.57\ninto1 = 1.2e-9x\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_bench(tmp_path, uniform, uniform)
    (tmp_path / "exchange_ac_1_a.txt").write_text("0.1 1e-9 0.1 1e-6\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_figures_refuse_a_lost_operating_point(tmp_path):
    uniform = {point: (0.002, 0.002) for point in DENSITIES}
    write_bench(tmp_path, uniform, uniform)
    write_half(tmp_path, 2, "b", 0.002, 0.002, outputs=(1e-12, 0.2924e-6))
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_bench(tmp_path, uniform, uniform)
    write_half(tmp_path, 3, "a", 0.002, 0.002, servo=0.4)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
