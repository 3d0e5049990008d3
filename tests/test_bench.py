"""Operating-point checks of the benches: offsets of x and y from vcm."""
import math

import pytest

from thule_biquad import bench


def write(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    return tmp_path


def test_offset_known_answer_and_sign():
    assert bench.check_offset("a", 0.010, -0.030) == pytest.approx(0.030)
    assert bench.check_offset("a", -0.030, 0.010) == pytest.approx(0.030)


def test_offset_beyond_limit_fails_either_sign():
    for dx, dy in ((0.051, 0.0), (0.0, -0.051), (-0.2, 0.1)):
        with pytest.raises(bench.BenchError, match="mV from vcm"):
            bench.check_offset("a", dx, dy)


def test_offset_nan_fails():
    with pytest.raises(bench.BenchError):
        bench.check_offset("a", math.nan, 0.0)


def test_worst_over_rows_in_both_orders(tmp_path):
    rows = ["low 0 0.002 -0.011", "high 54 -0.004 0.025"]
    assert bench.check_operating_points(write(tmp_path, "\n".join(rows))) == pytest.approx(0.025)
    assert bench.check_operating_points(write(tmp_path, "\n".join(reversed(rows)))) == pytest.approx(0.025)


def test_one_bad_row_fails(tmp_path):
    text = "low 0 0.002 -0.011\nhigh 63 0.300 0.010\n"
    with pytest.raises(bench.BenchError, match="high code 63"):
        bench.check_operating_points(write(tmp_path, text))


@pytest.mark.parametrize("text", ["", "low 0 0.002\n", "low zero 0.002 0.001\n", "low 0 x 0.001\n"])
def test_missing_or_garbled_rows_fail(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.check_operating_points(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no operating points"):
        bench.check_operating_points(tmp_path)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.param MC_MM_SWITCH=0\n.temp -40\n.param vdd=1.62\n")
    assert bench.header_temperature(header) == -40
    header.write_text(".temp 85\n")
    assert bench.header_temperature(header) == 85
    for text in ("* no temperature\n", ".temp 27\n.temp 85\n", ".temp hot\n"):
        header.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.header_temperature(header)


def test_typical_folder_sets_its_temperature(tmp_path):
    header, _ = bench.typical_folder(tmp_path, [], temperature=-40)
    assert bench.header_temperature(header) == -40
