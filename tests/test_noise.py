import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_noise import figures


def write_point(folder, noise=64.0, level=0.557, replica=0.558):
    text = f"level = {level:.6e}\nreplica = {replica:.6e}\ninoise_pa = {noise:.6e}\n"
    (folder / "noise_point.txt").write_text(text)


def test_noise_and_level_read_back(tmp_path):
    write_point(tmp_path, noise=71.5)
    values = figures(tmp_path)
    assert values["inoise_pa"] == pytest.approx(71.5)
    assert values["node_level_v"] == pytest.approx(0.557)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(OSError):
        figures(tmp_path)
    (tmp_path / "noise_point.txt").write_text("level = 0.557\nreplica = 0.558\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    (tmp_path / "noise_point.txt").write_text("level = 0.557\nreplica = 0.558\ninoise_pa = x\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_failed_operating_point_or_zero_noise_fails(tmp_path):
    write_point(tmp_path, level=0.02)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_point(tmp_path, level=0.45)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    write_point(tmp_path, noise=0.0)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
