import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_noise import figures


def write_cases(folder, noises, level=0.557, replica=0.558):
    for current, noise in zip((100, 500, 900), noises):
        text = f"level = {level:.6e}\nreplica = {replica:.6e}\ninoise_pa = {noise:.6e}\n"
        (folder / f"noise_{current}na.txt").write_text(text)


def test_worst_of_three_either_order(tmp_path):
    write_cases(tmp_path, [56.0, 60.0, 64.0])
    values = figures(tmp_path)
    assert values["inoise_pa"] == pytest.approx(64.0)
    assert values["inoise_100na_pa"] == pytest.approx(56.0)
    write_cases(tmp_path, [64.0, 60.0, 56.0])
    assert figures(tmp_path)["inoise_pa"] == pytest.approx(64.0)
    write_cases(tmp_path, [56.0, 71.0, 64.0])
    assert figures(tmp_path)["inoise_pa"] == pytest.approx(71.0)


def test_missing_or_garbled_current_fails(tmp_path):
    write_cases(tmp_path, [56.0, 60.0, 64.0])
    (tmp_path / "noise_900na.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)
    write_cases(tmp_path, [56.0, 60.0, 64.0])
    (tmp_path / "noise_500na.txt").write_text("level = 0.557\nreplica = 0.558\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    (tmp_path / "noise_500na.txt").write_text("level = 0.557\nreplica = 0.558\ninoise_pa = x\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_failed_operating_point_or_zero_noise_fails(tmp_path):
    write_cases(tmp_path, [56.0, 60.0, 64.0], level=0.02)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_cases(tmp_path, [56.0, 60.0, 64.0], level=0.45)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_cases(tmp_path, [56.0, 0.0, 64.0])
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
