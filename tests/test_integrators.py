import math

import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_integrators import (bit_mean, copy_gain, excess_lag, figures,
                                               furthest_from_one, gain_and_leak, half_mean,
                                               node_figures, worst_gain)

GM = 1.5e-6
OMEGA_C1 = 2 * math.pi * 0.1 * 45e-12


def ac_pair(conductance, transconductance=GM, omega_c=OMEGA_C1):
    """State voltage and output current for 1 A of ac into a node of g + j*omega*C."""
    voltage = 1 / complex(conductance, omega_c)
    return voltage, transconductance * voltage


def write_bench(folder, leaks, error=0.0, densities=(0.1, 0.5, 0.9), copies=None, clock_high=1.2):
    """Bench files for node conductances of leak * GM.

    `leaks[point][half][bit]` = (int1, int2), and `copies[point][half]` is integrator1's
    copy gain (1 when not given)."""
    for point, density in zip((1, 2, 3), densities):
        for half in (0, 1):
            clock = clock_high if half else 0.0
            (folder / f"int_op_{point}_{half}.txt").write_text(
                f"density = {density}\nclock = {clock}\nstate1 = 0.55\nstate2 = 0.56\n"
                f"error1 = {error}\nerror2 = 0\n")
            copy = copies[point][half] if copies else 1.0
            for bit in (0, 1):
                fields = []
                for leak, omega_c in zip(leaks[point][half][bit], (OMEGA_C1, OMEGA_C1 / 3)):
                    voltage, current = ac_pair(leak * GM, omega_c=omega_c)
                    fields += [0.1, voltage.real, 0.1, voltage.imag, 0.1, current.real, 0.1, current.imag]
                column = GM * ac_pair(leaks[point][half][bit][0] * GM)[0] / copy
                fields += [0.1, column.real, 0.1, column.imag]
                (folder / f"int_ac_{point}_{half}_{bit}.txt").write_text(" ".join(f"{x:.12e}" for x in fields) + "\n")
    (folder / "int_lag.txt").write_text(" 1e5 0.1 1e5 -50 1e5 0.1 1e5 -30\n")


def uniform(int1, int2):
    return {point: {half: {bit: (int1, int2) for bit in (0, 1)} for half in (0, 1)} for point in (1, 2, 3)}


def halves(first, second):
    """Both bits alike, `first` and `second` = (int1, int2) in the halves with clk at 0 and VDD."""
    return {0: {0: first, 1: first}, 1: {0: second, 1: second}}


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
    gain, leak = gain_and_leak(0.005 * GM, GM)
    assert gain == pytest.approx(46.02, abs=0.01)
    assert leak == pytest.approx(0.5)
    # A leak twice as large is 6 dB less, so a factor of 2 cannot pass.
    gain, leak = gain_and_leak(0.01 * GM, GM)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert leak == pytest.approx(1.0)


def test_bit_mean_weighs_the_bit_by_density():
    low, high = (0.002 * GM, GM), (0.012 * GM, 2 * GM)
    assert bit_mean(0.1, low, high) == pytest.approx((0.003 * GM, 1.1 * GM))
    assert bit_mean(0.9, low, high) == pytest.approx((0.011 * GM, 1.9 * GM))
    with pytest.raises(measure.MeasureError):
        bit_mean(1.5, low, high)


def test_half_mean_is_the_exchanged_cells_leak():
    # Halves leaking +1.5 % and -0.5 % give an exchanged cell leaking +0.5 %.
    conductance, transconductance = half_mean([(0.015 * GM, GM), (-0.005 * GM, GM)])
    assert gain_and_leak(conductance, transconductance)[1] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        half_mean([(0.015 * GM, GM)])


def test_gain_and_leak_keeps_the_sign():
    gain, leak = gain_and_leak(-0.005 * GM, GM)
    assert leak == pytest.approx(-0.5)
    assert gain == pytest.approx(46.02, abs=0.01)


def test_gain_and_leak_refuses():
    with pytest.raises(measure.MeasureError):
        gain_and_leak(0.0, GM)
    with pytest.raises(measure.MeasureError):
        gain_and_leak(1e-9, -GM)


def test_copy_gain_known_answer():
    assert copy_gain(complex(0.98e-6, 1e-9), complex(1e-6, 0)) == pytest.approx(0.98, abs=1e-3)
    assert copy_gain(complex(2e-6, 0), complex(1e-6, 0)) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        copy_gain(complex(1e-6, 0), 0j)
    with pytest.raises(measure.MeasureError):
        copy_gain(complex(float("nan"), 0), complex(1e-6, 0))


def test_furthest_from_one_in_both_orders():
    assert furthest_from_one([0.99, 1.02, 1.005]) == 1.02
    assert furthest_from_one([1.005, 1.02, 0.99]) == 1.02
    assert furthest_from_one([1.01, 0.96, 1.03]) == 0.96
    assert furthest_from_one([1.03, 0.96, 1.01]) == 0.96
    with pytest.raises(measure.MeasureError):
        furthest_from_one([])


def test_worst_gain_in_both_orders():
    assert worst_gain([46.0, 52.0, 49.0]) == 46.0
    assert worst_gain([52.0, 49.0, 46.0]) == 46.0
    with pytest.raises(measure.MeasureError):
        worst_gain([])


def test_figures_from_files(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[3] = halves((0.01, 0.002), (0.01, 0.002))
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int1_leak_d50_pct"] == pytest.approx(0.5, rel=1e-6)
    assert values["int1_leak_d90_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)
    assert values["int1_copy_gain"] == pytest.approx(1.0, abs=1e-9)


def test_figures_take_the_mean_of_the_halves(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[2] = halves((0.015, 0.003), (-0.005, 0.001))
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_leak_d50_clk0_pct"] == pytest.approx(1.5, rel=1e-6)
    assert values["int1_leak_d50_clk1_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert values["int1_leak_d50_pct"] == pytest.approx(0.5, rel=1e-6)
    assert values["int2_leak_d50_pct"] == pytest.approx(0.2, rel=1e-6)
    assert values["int1_gain_d50_db"] == pytest.approx(46.02, abs=0.01)


def test_figures_weigh_the_bit_in_each_half(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[1] = {half: {0: (0.002, 0.002), 1: (0.012, 0.002)} for half in (0, 1)}
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_leak_d10_clk0_pct"] == pytest.approx(0.3, rel=1e-6)
    assert values["int1_leak_d10_pct"] == pytest.approx(0.3, rel=1e-6)


def test_figures_pick_the_worst_in_both_orders(tmp_path):
    leaks = uniform(0.005, 0.002)
    leaks[1] = halves((0.01, 0.001), (0.01, 0.001))
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)
    leaks = uniform(0.005, 0.001)
    leaks[3] = halves((0.01, 0.002), (0.01, 0.002))
    write_bench(tmp_path, leaks)
    values = figures(tmp_path)
    assert values["int1_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["int2_gain_db"] == pytest.approx(53.98, abs=0.01)


def test_figures_pick_the_copy_gain_furthest_from_one_in_both_orders(tmp_path):
    for copies, expected in (({1: {0: 1.0, 1: 1.0}, 2: {0: 0.99, 1: 0.99}, 3: {0: 1.04, 1: 1.02}}, 1.03),
                             ({1: {0: 1.04, 1: 1.02}, 2: {0: 0.99, 1: 0.99}, 3: {0: 1.0, 1: 1.0}}, 1.03),
                             ({1: {0: 0.96, 1: 0.96}, 2: {0: 1.01, 1: 1.03}, 3: {0: 1.0, 1: 1.0}}, 0.96)):
        write_bench(tmp_path, uniform(0.005, 0.002), copies=copies)
        values = figures(tmp_path)
        assert values["int1_copy_gain"] == pytest.approx(expected, abs=1e-6)
    assert values["int1_copy_gain_d50_clk1"] == pytest.approx(1.03, abs=1e-6)
    assert values["int1_copy_gain_d50"] == pytest.approx(1.02, abs=1e-6)


def test_figures_print_a_negative_leak(tmp_path):
    write_bench(tmp_path, uniform(-0.005, 0.002))
    values = figures(tmp_path)
    assert values["int1_leak_d10_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert values["int1_gain_db"] == pytest.approx(46.02, abs=0.01)


def test_figures_refuse_a_missed_mean_point(tmp_path):
    write_bench(tmp_path, uniform(0.005, 0.002), error=5e-10)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_figures_refuse_a_half_at_the_wrong_clock(tmp_path):
    write_bench(tmp_path, uniform(0.005, 0.002), clock_high=0.0)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_figures_refuse_missing_or_garbled_files(tmp_path):
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_ac_2_1_1.txt").write_text(" 0.1 1e9 0.1 nonsense\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    (tmp_path / "int_ac_2_1_1.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_op_3_0.txt").write_text("density = 0.9\nclock = 0\nstate1 = 0.55\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_op_3_1.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_bench(tmp_path, uniform(0.005, 0.002))
    (tmp_path / "int_op_2_1.txt").write_text(
        "density = 0.9\nclock = 1.2\nstate1 = 0.55\nstate2 = 0.56\nerror1 = 0\nerror2 = 0\n")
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
