import numpy as np
import pytest

from cobcurrentsigma import bench_modulator, measure

PERIOD = 1.953125e-6
VDD = 1.2


def clock_wave(cycles, start=0.0, points=40):
    """A clock with rising edges at start + (k + 1/2) * PERIOD and falling ones at start + k * PERIOD."""
    time = start + np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = ((time - start) / PERIOD) % 1.0
    return time, np.where(phase >= 0.5, VDD, 0.0)


def data_wave(time, bits, start=0.0):
    """Bits that change on the falling edges, bit k held from start + k * PERIOD."""
    index = np.clip(((time - start) // PERIOD).astype(int), 0, len(bits) - 1)
    return np.asarray(bits, dtype=float)[index] * VDD


# FILE READING

def test_read_columns_pairs(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n 2 3 2 7\n")
    scale, (first, second) = measure.read_columns(path, 2)
    assert list(scale) == [0, 1, 2]
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


@pytest.mark.parametrize("text", [
    " 0 1 0 5\n 1 2 1\n",          # short line
    " 0 1 0 5\n 1 x 1 6\n",        # not a number
    " 0 1 0 5\n 1 2 3 6\n",        # scales differ
    " 0 1 0 5\n",                  # one row
    "",                            # empty
])
def test_read_columns_refuses_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "none.txt", 1)


def test_read_values(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("p_iin = 3.000000e-07\np_vdd = 1.200000e+00\n")
    assert measure.read_values(path, ["p_vdd", "p_iin"]) == [1.2, 3e-7]
    with pytest.raises(measure.MeasureError):
        measure.read_values(path, ["p_trel"])
    path.write_text("p_iin = nope\n")
    with pytest.raises(measure.MeasureError):
        measure.read_values(path, ["p_iin"])


# EDGES AND COUNTS

def test_rising_edges_only_rising():
    time, clock = clock_wave(4)
    edges = measure.rising_edges(time, clock, VDD / 2)
    assert np.allclose(edges, (np.arange(4) + 0.5) * PERIOD, atol=PERIOD / 40)


def test_count_ones_known_pattern():
    bits = [1, 0, 0] * 60
    time, clock = clock_wave(len(bits))
    data = data_wave(time, bits)
    ones, read = measure.count_ones(time, clock, data, VDD, release=0.0, settle=3, count=120)
    assert ones == 40
    assert list(read[:3]) == [True, False, False]


def test_count_ones_reads_at_rising_edge_not_falling():
    # A bit that is high only in the second half of its period is seen at the rising edge.
    time, clock = clock_wave(200)
    data = np.where(clock > VDD / 2, VDD, 0.0)
    ones, _ = measure.count_ones(time, clock, data, VDD, release=0.0, settle=0, count=128,
                                 guard=-PERIOD / 8)
    assert ones == 128
    ones, _ = measure.count_ones(time, clock, data, VDD, release=0.0, settle=0, count=128,
                                 guard=PERIOD / 8)
    assert ones == 0


def test_count_ones_skips_settling_after_release():
    bits = [1] * 40 + [0] * 160
    time, clock = clock_wave(len(bits))
    data = data_wave(time, bits)
    ones, _ = measure.count_ones(time, clock, data, VDD, release=0.0, settle=32, count=128)
    assert ones == 8
    ones, _ = measure.count_ones(time, clock, data, VDD, release=10 * PERIOD, settle=32, count=128)
    assert ones == 0


def test_count_ones_too_few_edges():
    time, clock = clock_wave(100)
    with pytest.raises(measure.MeasureError):
        measure.count_ones(time, clock, clock, VDD, release=0.0)


def test_density_error_is_a_magnitude():
    assert measure.density_error(40, 128, 0.3e-6, 1e-6) == pytest.approx(40 / 128 - 0.3)
    low = measure.density_error(30, 128, 0.3e-6, 1e-6)
    assert low == pytest.approx(0.3 - 30 / 128)
    assert low > 0.015
    assert measure.density_error(38, 128, 0.3e-6, 1e-6) < measure.density_error(76, 128, 0.3e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.density_error(1, 0, 0.3e-6, 1e-6)


def test_mean_power():
    time = np.linspace(0, 1e-3, 101)
    current = np.full_like(time, 10e-6)
    assert measure.mean_power_uw(time, current, 1.2, 0.2e-3, 0.8e-3) == pytest.approx(12.0)
    current[time > 0.5e-3] = 20e-6
    assert measure.mean_power_uw(time, current, 1.2, 0.6e-3, 1e-3) == pytest.approx(24.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_uw(time, current, 1.2, 0.5e-3, 2e-3)


# BIAS USE

BIAS = 0.3e-6
LEVEL = 0.55
SWEEP = np.linspace(0, 1.2, 601)


def linear_iv(slope=1.5e-6):
    return np.clip(BIAS + slope * (SWEEP - LEVEL), 0, None) + 1e-15 * SWEEP


def test_bias_ratio_linear_both_orders():
    iv = linear_iv()
    up = LEVEL + np.array([0.0, 0.1, 0.02])
    down = LEVEL - np.array([0.0, 0.12, 0.03])
    assert measure.bias_ratio(up, LEVEL, SWEEP, iv) == pytest.approx(0.5, rel=1e-3)
    assert measure.bias_ratio(down, LEVEL, SWEEP, iv) == pytest.approx(0.6, rel=1e-3)
    assert measure.bias_ratio(np.concatenate([up, down]), LEVEL, SWEEP, iv) == pytest.approx(0.6, rel=1e-3)
    assert measure.bias_ratio(np.concatenate([down, up]), LEVEL, SWEEP, iv) == pytest.approx(0.6, rel=1e-3)
    assert measure.bias_ratio(LEVEL + np.array([0.1, -0.03]), LEVEL, SWEEP, iv) == pytest.approx(0.5, rel=1e-3)


def test_bias_ratio_keeps_growing_past_cut_off():
    # The I-V clips at zero 0.2 V below the operating point. A state 0.4 V below reads 2.0,
    # although its current alone would read 1.0.
    iv = linear_iv()
    ratio = measure.bias_ratio(np.array([LEVEL, LEVEL - 0.4]), LEVEL, SWEEP, iv)
    assert ratio == pytest.approx(0.9 * 0.4 / 0.18, rel=1e-3)
    assert ratio > 1.0


def test_bias_ratio_refuses_bad_iv():
    iv = linear_iv()
    with pytest.raises(measure.MeasureError):
        measure.bias_ratio(np.array([LEVEL]), LEVEL, SWEEP, iv[::-1])
    with pytest.raises(measure.MeasureError):
        measure.bias_ratio(np.array([LEVEL]), LEVEL, SWEEP, np.full_like(SWEEP, BIAS))
    with pytest.raises(measure.MeasureError):
        measure.bias_ratio(np.array([LEVEL]), 1.5, SWEEP, iv)
    with pytest.raises(measure.MeasureError):
        measure.bias_ratio(np.array([]), LEVEL, SWEEP, iv)


def test_state_units():
    # 45 pF moved by 0.12 V holds 5.4 pC, which is 5.5 periods of Iref / 2.
    assert measure.state_units(0.12, 45e-12, 1e-6, PERIOD) == pytest.approx(5.53, rel=1e-2)


# REPLICA AT RELEASE

def replica_wave(dip, rise, level=0.56, cycles=180, release=10 * PERIOD):
    """A replica line at `level` that dips by `dip` one period after release and later rises by `rise`."""
    time = np.linspace(0, cycles * PERIOD, cycles * 50 + 1)
    replica = np.full_like(time, level)
    replica[(time > release + PERIOD) & (time < release + 2 * PERIOD)] -= dip
    replica[(time > release + 5 * PERIOD) & (time < release + 6 * PERIOD)] += rise
    return time, replica, release


def test_replica_excursion_known_dip():
    time, replica, release = replica_wave(0.02, 0.0)
    assert measure.replica_excursion(time, replica, release, PERIOD) == pytest.approx(-0.02, abs=1e-9)


def test_replica_excursion_keeps_the_larger_side_in_both_orders():
    time, replica, release = replica_wave(0.02, 0.005)
    assert measure.replica_excursion(time, replica, release, PERIOD) == pytest.approx(-0.02, abs=1e-9)
    time, replica, release = replica_wave(0.005, 0.02)
    assert measure.replica_excursion(time, replica, release, PERIOD) == pytest.approx(0.02, abs=1e-9)


def test_replica_excursion_ignores_the_counted_window():
    time, replica, release = replica_wave(0.0, 0.0)
    replica[time > release + 100 * PERIOD] += 0.001
    value = measure.replica_excursion(time, replica, release, PERIOD)
    assert abs(value) < 0.001


def test_replica_excursion_refuses_a_short_run():
    time, replica, release = replica_wave(0.02, 0.0, cycles=100)
    with pytest.raises(measure.MeasureError):
        measure.replica_excursion(time, replica, release, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.replica_excursion(time, replica, PERIOD, PERIOD)


# MODULATOR POST

def write_modulator_run(folder, peak1=0.1, dip2=0.12, count=8):
    """A run with a known answer: ones on every fourth cycle, 10 uA of supply, linear diode I-V.

    State 1 rises by `peak1` over its replica at 0.55 V and state 2 falls by `dip2` below its
    replica at 0.5 V, each for one period after release. Before release state 1 swings
    further, which the bias use must not see."""
    release = 16 * PERIOD + 50e-9
    stop = release + (33 + count) * PERIOD
    time, clock = clock_wave(int(np.ceil(stop / PERIOD)))
    time, clock = time[time <= stop], clock[time <= stop]
    dout = data_wave(time, [k % 4 == 0 for k in range(int(stop / PERIOD) + 2)])
    rep1 = np.full_like(time, 0.55)
    rep2 = np.full_like(time, 0.5)
    state1 = rep1.copy()
    state2 = rep2.copy()
    state1[time < release - 2 * PERIOD] += 0.3
    state1[np.abs(time - release) < 0.25 * PERIOD] -= 0.02
    state1[(time > release + 10 * PERIOD) & (time < release + 11 * PERIOD)] += peak1
    state2[(time > release + 20 * PERIOD) & (time < release + 21 * PERIOD)] -= dip2
    rep1[(time > release - 1.5 * PERIOD) & (time < release - 0.5 * PERIOD)] -= 0.003
    supply = np.full_like(time, 10e-6)
    columns = [clock, dout, state1, state2, rep1, rep2, supply]
    rows = [" ".join(f"{t:.12e} {value:.12e}" for value in values) for t, values in zip(time, np.array(columns).T)]
    (folder / "mod_tran.txt").write_text("\n".join(rows) + "\n")

    sweep = np.linspace(0, VDD, 241)
    diode = np.clip(BIAS + 1.5e-6 * (sweep - 0.55), 0, None) + 1e-15 * sweep
    (folder / "mod_diode.txt").write_text("".join(f"{v:.12e} {i:.12e}\n" for v, i in zip(sweep, diode)))
    (folder / "mod_params.txt").write_text(
        f"p_iin = 3e-07\np_trel = {release!r}\np_period = {PERIOD!r}\np_vdd = {VDD}\np_count = {count}\n")


def test_modulator_figures_known_answers(tmp_path):
    write_modulator_run(tmp_path)
    values = bench_modulator.figures(tmp_path)
    assert values["ones"] == 2
    assert values["density_error"] == pytest.approx(0.05)
    assert values["power_uw"] == pytest.approx(12.0)
    # Around 0.5 V the diode carries 0.225 uA, so a dip of 0.12 V takes 0.18 uA of it.
    assert values["int1_bias_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert values["int2_bias_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert values["int1_release_offset_mv"] == pytest.approx(-20.0, abs=0.01)
    assert values["int2_release_offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["x1_at_release"] == pytest.approx(measure.state_units(-0.02, 45e-12, 1e-6, PERIOD))
    assert values["int1_replica_excursion_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert values["int2_replica_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_modulator_figures_keep_each_integrator_apart(tmp_path):
    write_modulator_run(tmp_path, peak1=0.16, dip2=0.05)
    values = bench_modulator.figures(tmp_path)
    assert values["int1_bias_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert values["int2_bias_ratio"] == pytest.approx(1.5e-6 * 0.05 / 0.225e-6, rel=1e-3)


@pytest.mark.parametrize("name", ["mod_diode.txt", "mod_tran.txt", "mod_params.txt"])
def test_modulator_figures_refuse_a_missing_file(tmp_path, name):
    write_modulator_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(OSError):
        bench_modulator.figures(tmp_path)


def test_modulator_figures_refuse_a_garbled_or_falling_diode(tmp_path):
    write_modulator_run(tmp_path)
    path = tmp_path / "mod_diode.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["0.5 nan-ish"] + lines[101:]) + "\n")
    with pytest.raises(measure.MeasureError):
        bench_modulator.figures(tmp_path)
    write_modulator_run(tmp_path)
    sweep, current = np.loadtxt(path, unpack=True)
    path.write_text("".join(f"{v:.12e} {i:.12e}\n" for v, i in zip(sweep, current[::-1])))
    with pytest.raises(measure.MeasureError):
        bench_modulator.figures(tmp_path)


# POST RUNNER

def test_post_main_prints_and_fails_plainly(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.post_main("t", lambda folder: {"a": 1.5, "b": 2})
    assert capsys.readouterr().out.split("\n")[:2] == ["a = 1.5", "b = 2"]
    with pytest.raises(SystemExit) as stop:
        measure.post_main("t", lambda folder: {"a": 1.0}, required=("b",))
    assert "b" in str(stop.value.code)
    with pytest.raises(SystemExit) as stop:
        measure.post_main("t", lambda folder: {"a": float("nan")})
    assert stop.value.code
    def missing(folder):
        raise OSError("no file")
    with pytest.raises(SystemExit) as stop:
        measure.post_main("t", missing)
    assert "no file" in str(stop.value.code)


# CLOCKED MEANS

def test_period_window_counts_whole_periods():
    edges = 0.5e-6 + PERIOD * np.arange(31)
    start, stop = measure.period_window(edges, 20, 10)
    assert start == pytest.approx(edges[20])
    assert stop - start == pytest.approx(10 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.period_window(edges, 21, 10)
    with pytest.raises(measure.MeasureError):
        measure.period_window(edges, 20, 0)


def test_mean_current_from_a_running_integral():
    time = np.linspace(0, 10e-6, 1001)
    charge = np.where(time < 4e-6, 2e-9 * time, 8e-15 - 1e-9 * (time - 4e-6))
    assert measure.mean_current(time, charge, 1e-6, 3e-6) == pytest.approx(2e-9)
    assert measure.mean_current(time, charge, 5e-6, 9e-6) == pytest.approx(-1e-9)
    assert measure.mean_current(time, charge, 2e-6, 6e-6) == pytest.approx(0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, charge, 5e-6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, charge, 5e-6, 5e-6)
