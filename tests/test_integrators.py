import math

import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_integrators import (excess_lag, figures, gain_and_leak, node_figures,
                                               worst_gain)

GM = 1.5e-6
OMEGA_C1 = 2 * math.pi * 0.1 * 45e-12


def ac_pair(conductance, transconductance=GM, omega_c=OMEGA_C1):
    """State voltage and output current for 1 A of ac into a node of g + j*omega*C."""
    voltage = 1 / complex(conductance, omega_c)
    return voltage, transconductance * voltage


def write_bench(folder, leaks, error=0.0, densities=(0.1, 0.5, 0.9)):
    """Bench files for node conductances of leak * GM. `leaks[point][bit]` = (int1, int2)."""
    for point, density in zip((1, 2, 3), densities):
        (folder / f"int_op_{point}.txt").write_text(
            f"density = {density}\nstate1 = 0.55\nstate2 = 0.56\nerror1 = {error}\nerror2 = 0\n")
        for bit in (0, 1):
            fields = []
            for leak, omega_c in zip(leaks[point][bit], (OMEGA_C1, OMEGA_C1 / 3)):
                voltage, current = ac_pair(leak * GM, omega_c=omega_c)
                fields += [0.1, voltage.real, 0.1, voltage.imag, 0.1, current.real, 0.1, current.imag]
            (folder / f"int_ac_{point}_{bit}.txt").write_text(" ".join(f"{x:.12e}" for x in fields) + "\n")
    (folder / "int_lag.txt").write_text(" 1e5 0.1 1e5 -50 1e5 0.1 1e5 -30\n")


def uniform(int1, int2):
    return {point: {bit: (int1, int2) for bit in (0, 1)} for point in (1, 2, 3)}


def test_node_figures_known_answer():
    voltage, current = ac_pair(0.005 * GM)
    conductance, transconductance = node_figures(voltage, current)
    assert conductance == pytest.approx(0.005 * GM, rel=1e-9)
    assert transconductance == pytest.approx(GM, rel=1e-9)


def test_node_figures_refuse_a_dead_or_inverted_output():
    voltage, current = ac_pair(0.005 * GM)
    with pytest.raises(measure.MeasureError):
        node_figures(voltage, -current)
    with pytest.raises(measure.MeasureError):
        node_figures(0j, current)
    with pytest.raises(measure.MeasureError):
        node_figures(voltage, complex(float("nan"), 0))


def test_gain_and_leak_known_answer():
    gain, leak = gain_and_leak(0.5, (0.005 * GM, GM), (0.005 * GM, GM))
    assert gain == pytest.approx(46.02, abs=0.01)
    assert leak == pytest.approx(0.5)
    # A leak twice as large is 6 dB less, so a factor of 2 cannot pass.
    gain, leak = gain_and_leak(0.5, (0.01 * GM, GM), (0.01 * GM, GM))
    assert gain == pytest.approx(40.0, abs=0.01)
    assert leak == pytest.approx(1.0)


def test_gain_and_leak_weighs_the_bit_by_density():
    low, high = (0.002 * GM, GM), (0.012 * GM, GM)
    assert gain_and_leak(0.1, low, high)[1] == pytest.approx(0.3)
    assert gain_and_leak(0.9, low, high)[1] == pytest.approx(1.1)


def test_gain_and_leak_keeps_the_sign():
    gain, leak = gain_and_leak(0.5, (-0.005 * GM, GM), (-0.005 * GM, GM))
    assert leak == pytest.approx(-0.5)
    assert gain == pytest.approx(46.02, abs=0.01)


def test_gain_and_leak_refuses():
    with pytest.raises(measure.MeasureError):
        gain_and_leak(0.5, (0.0, GM), (0.0, GM))
    with pytest.raises(measure.MeasureError):
        gain_and_leak(1.5, (1e-9, GM), (1e-9, GM))


def test_worst_gain_in_both_orders():
    assert worst_gain([46.0, 52.0, 49.0]) == 46.0
    assert worst_gain([52.0, 49.0, 46.0]) == 46.0
    with pytest.raises(measure.MeasureError):
        worst_gain([])


def test_figures_from_files(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[3] = {0: (0.01, 0.002), 1: (0.01, 0.002)}
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int1_leak_d50_pct"] == pytest.approx(0.5, rel=1e-6)
    assert values["int1_leak_d90_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)


def test_figures_pick_the_worst_in_both_orders(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[1] = {0: (0.01, 0.001), 1: (0.01, 0.001)}
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)
    leaks = uniform(0.005, 0.001)
    leaks[3] = {0: (0.01, 0.002), 1: (0.01, 0.002)}
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)


def test_figures_print_a_negative_leak(tmp_path):
    write_bench(tmp_path, uniform(-0.005, 0.002))
    values = figures(tmp_path)
    assert values["int1_leak_d10_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert values["int1_gain_db"] == pytest.approx(46.02, abs=0.01)


def test_figures_refuse_a_missed_mean_point(tmp_path):
    write_bench(tmp_path, uniform(0.005, 0.002), error=5e-10)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_figures_refuse_missing_or_garbled_files(tmp_path):
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_ac_2_1.txt").write_text(" 0.1 1e9 0.1 nonsense\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    (tmp_path / "int_ac_2_1.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_op_3.txt").write_text("density = 0.9\nstate1 = 0.55\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_lag.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)


def test_excess_lag_known_answer():
    # An ideal integrator at 100 kHz is at -90 degrees: no lag.
    assert excess_lag(0.0, -1.0, 1e5) == pytest.approx(0.0, abs=1e-15)
    # 1 us of delay at 100 kHz adds 36 degrees.
    phase = -math.pi / 2 - 2 * math.pi * 1e5 * 1e-6
    assert excess_lag(math.cos(phase), math.sin(phase), 1e5) == pytest.approx(1e-6)
    # A lead reads negative, not as a lag.
    phase = -math.pi / 2 + 0.1
    assert excess_lag(math.cos(phase), math.sin(phase), 1e5) < 0
    with pytest.raises(measure.MeasureError):
        excess_lag(0.0, 1.0, 1e5)
