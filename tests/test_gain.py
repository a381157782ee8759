import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_gain import figures, gain_error_pct, offset_density

CURRENTS_NA = (100, 300, 900)
SHIFTS_MV = (0, 120, -120)


def test_gain_error_known_answers():
    assert gain_error_pct(0.1e-6, 0.9e-6, 1e-6) == pytest.approx(0.0, abs=1e-9)
    # A mirror 1 % high, with an offset that the slope leaves out.
    assert gain_error_pct(0.101e-6 + 5e-9, 0.909e-6 + 5e-9, 1e-6) == pytest.approx(1.0)
    # A DAC 2 % high reads as a gain 2 % low, not high.
    assert gain_error_pct(0.1e-6, 0.9e-6, 1.02e-6) == pytest.approx(-1.96, abs=0.01)
    # A mirror at half gain reads -50 %, so a factor of 2 cannot pass.
    assert gain_error_pct(0.05e-6, 0.45e-6, 1e-6) == pytest.approx(-50.0)
    with pytest.raises(measure.MeasureError):
        gain_error_pct(0.1e-6, 0.9e-6, 0.0)


def test_offset_density_known_answer_and_sign():
    # 2 nA of offset on an exact gain is 0.002 of density, with its sign.
    assert offset_density(0.102e-6, 0.302e-6, 0.902e-6, 1e-6) == pytest.approx(0.002, abs=1e-9)
    assert offset_density(0.098e-6, 0.298e-6, 0.898e-6, 1e-6) == pytest.approx(-0.002, abs=1e-9)
    # A gain error alone moves no offset; a bow at the middle current does.
    assert offset_density(0.101e-6, 0.303e-6, 0.909e-6, 1e-6) == pytest.approx(0.0, abs=1e-9)
    assert offset_density(0.1e-6, 0.301e-6, 0.9e-6, 1e-6) == pytest.approx(0.001, abs=1e-9)


def test_offset_density_refuses_bad_currents():
    with pytest.raises(measure.MeasureError):
        offset_density(0.1e-6, 0.3e-6, 0.9e-6, 1e-6, low=0.3e-6, middle=0.1e-6)
    with pytest.raises(measure.MeasureError):
        offset_density(0.1e-6, 0.3e-6, 0.9e-6, 0.0)


def write_cases(folder, offset=1.5e-9, slope=1.01, dac=1e-6, level=0.55, swing=1e-9):
    for current in CURRENTS_NA:
        for shift in SHIFTS_MV:
            mirror = slope * current * 1e-9 + offset + swing * shift / 120
            text = (f"photo = {current * 1e-9:.6e}\nmirror = {mirror:.12e}\ndac = {dac:.12e}\n"
                    f"node_level = {level:.6e}\n")
            (folder / f"gain_{current}na_{shift}mv.txt").write_text(text)


def test_figures_from_files(tmp_path):
    write_cases(tmp_path)
    values = figures(tmp_path)
    assert values["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert values["mirror_offset_na"] == pytest.approx(1.5, abs=1e-6)
    assert values["offset_density"] == pytest.approx(0.0015, abs=1e-9)
    assert values["mirror_swing_pct"] == pytest.approx(100 * 2e-9 / (1.01 * 0.9e-6 + 1.5e-9), rel=1e-6)
    assert values["node_level_v"] == pytest.approx(0.55)


def test_figures_fail_on_missing_or_garbled_case(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "gain_300na_0mv.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_cases(tmp_path)
    (tmp_path / "gain_900na_-120mv.txt").write_text("photo = 9e-7\nmirror = 9e-7\ndac = nan-ish\nnode_level = 0.55\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    # A sweep point read from the wrong index shows as the wrong photodiode current.
    write_cases(tmp_path)
    (tmp_path / "gain_300na_0mv.txt").write_text("photo = 5e-7\nmirror = 3e-7\ndac = 1e-6\nnode_level = 0.55\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_figures_refuse_a_failed_operating_point(tmp_path):
    write_cases(tmp_path, level=0.01)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_cases(tmp_path, dac=1e-9)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_cases(tmp_path, slope=0.01, offset=0)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
