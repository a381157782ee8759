import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_mirror_gain import figures, gain_error_pct


def write(folder, photo=0.9e-6, dark=25e-9, output=0.9e-6, level=0.45):
    (folder / "mirror_gain.txt").write_text(
        f"photo = {photo:.10e}\ndark = {dark:.10e}\noutput = {output:.10e}\nlevel = {level:.6e}\n")


# KNOWN ANSWERS

def test_output_against_the_photodiode_current(tmp_path):
    write(tmp_path, output=0.909e-6)
    values = figures(tmp_path)
    assert values["gain_error_pct"] == pytest.approx(1.0)
    assert values["dark_na"] == pytest.approx(25.0)


def test_dark_current_is_not_counted_as_input(tmp_path):
    # Judged against photo + dark, an exact mirror would read -2.7 %.
    write(tmp_path, output=0.9e-6)
    assert figures(tmp_path)["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two_and_sign():
    assert gain_error_pct(0.891e-6, 0.9e-6) == pytest.approx(-1.0)
    assert gain_error_pct(0.909e-6, 0.9e-6) == pytest.approx(1.0)
    assert gain_error_pct(1.8e-6, 0.9e-6) == pytest.approx(100.0)
    assert gain_error_pct(0.45e-6, 0.9e-6) == pytest.approx(-50.0)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        figures(tmp_path)


def test_missing_value_fails(tmp_path):
    (tmp_path / "mirror_gain.txt").write_text("photo = 0.9e-6\ndark = 25e-9\nlevel = 0.45\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "mirror_gain.txt").write_text(
        "photo = 0.9e-6\ndark = 25e-9\noutput = nope\nlevel = 0.45\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("output, level", [(1e-12, 0.45), (0.9e-6, 0.0), (0.9e-6, 1.2)])
def test_lost_operating_point_fails(tmp_path, output, level):
    write(tmp_path, output=output, level=level)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_no_photodiode_current_in_the_file_fails(tmp_path):
    write(tmp_path, photo=0.0)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_no_input_current_fails():
    with pytest.raises(measure.MeasureError):
        gain_error_pct(0.9e-6, 0.0)
