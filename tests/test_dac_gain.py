import pytest

from cobcurrentsigma import measure
from cobcurrentsigma.bench_dac_gain import figures, output_error_pct, worst


def write(folder, output, reference, current, level=0.29):
    (folder / f"dac_gain_{output}.txt").write_text(
        f"reference = {reference:.10e}\n{output} = {current:.10e}\nlevel = {level:.6e}\n")


# KNOWN ANSWERS

def test_each_output_against_its_share(tmp_path):
    write(tmp_path, "out1", 1e-6, 1.012e-6)
    write(tmp_path, "out2", 1e-6, 0.245e-6)
    values = figures(tmp_path)
    assert values["gain_error1_pct"] == pytest.approx(1.2)
    assert values["gain_error2_pct"] == pytest.approx(-2.0)
    assert values["gain_error_pct"] == pytest.approx(-2.0)


def test_out2_is_judged_against_a_quarter(tmp_path):
    # Read against the full reference, or against half of it, out2 would be off by 75 % or 50 %.
    write(tmp_path, "out1", 2e-6, 2e-6)
    write(tmp_path, "out2", 2e-6, 0.5e-6)
    values = figures(tmp_path)
    assert values["gain_error2_pct"] == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two_and_sign():
    assert output_error_pct(1.01e-6, 1e-6, 1.0) == pytest.approx(1.0)
    assert output_error_pct(0.99e-6, 1e-6, 1.0) == pytest.approx(-1.0)
    assert output_error_pct(2.0e-6, 1e-6, 1.0) == pytest.approx(100.0)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -1.5]) == -1.5
    assert worst([-1.5, 0.5]) == -1.5
    assert worst([1.5, -0.5]) == 1.5
    assert worst([-0.5, 1.5]) == 1.5


# BAD INPUT

def test_missing_file_fails(tmp_path):
    write(tmp_path, "out1", 1e-6, 1e-6)
    with pytest.raises(OSError):
        figures(tmp_path)


def test_missing_value_fails(tmp_path):
    write(tmp_path, "out1", 1e-6, 1e-6)
    (tmp_path / "dac_gain_out2.txt").write_text("reference = 1e-6\nlevel = 0.29\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "out2", 1e-6, 0.25e-6)
    (tmp_path / "dac_gain_out1.txt").write_text("reference = 1e-6\nout1 = nope\nlevel = 0.29\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("current, level", [(1e-12, 0.29), (1e-6, 0.0), (1e-6, 1.2)])
def test_lost_operating_point_fails(tmp_path, current, level):
    write(tmp_path, "out1", 1e-6, current, level)
    write(tmp_path, "out2", 1e-6, 0.25e-6)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_no_reference_fails():
    with pytest.raises(measure.MeasureError):
        output_error_pct(1e-6, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        worst([])
