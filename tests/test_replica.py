import math

import pytest

from thule_biquad import bench, replica

def test_pwl_toggles_at_each_edge():
    line = replica.pwl("cal_in_a", 0, [1e-6, 2e-6])
    assert line == ("Vcal_in_a cal_in_a 0 pwl(0 {vdd*0} 1e-06 {vdd*0} 1.001e-06 {vdd*1} "
                    "2e-06 {vdd*1} 2.001e-06 {vdd*0})\n")
    assert replica.pwl("cal_rst_a", 1, [5e-6]).endswith("5e-06 {vdd*1} 5.001e-06 {vdd*0})\n")


def test_timing_of_one_decision():
    times = replica.timing(30, compare=True)
    assert times.start_a == pytest.approx(34e-6)
    assert times.end_a == pytest.approx(37e-6)
    assert times.start_b == pytest.approx(40e-6)
    assert times.end_b == pytest.approx(43e-6)
    assert times.compare == pytest.approx((43.4e-6, 43.9e-6, 44.4e-6))
    long = replica.timing(315)
    assert long.start_a == pytest.approx(30e-6 + 157 * 100e-9)
    assert long.compare == ()


def test_threshold_is_step_gain_over_time():
    target = replica.CAL_TARGETS[0]
    assert target.cycles == 30
    assert replica.threshold(target) == pytest.approx(5 / 3e-6)
    # the string's own levels: (vhi - vlo) / (2 vs) = 0.198 / 0.04
    assert replica.threshold(target, replica.Levels(1.2, 0.02, 0.1, 0.098)) == pytest.approx(4.95 / 3e-6)


def test_figures_read_from_echo_lines():
    log = "va0 = 1.0\ndiff_x_mv = -6.5\ngc_x_per_us = 1.6\n"
    assert replica.figures(log, ["diff_x_mv", "gc_x_per_us"]) == {"diff_x_mv": -6.5, "gc_x_per_us": 1.6}
    with pytest.raises(bench.BenchError, match="no gc_x_per_us"):
        replica.figures("diff_x_mv = 1\n", ["diff_x_mv", "gc_x_per_us"])
    with pytest.raises(bench.BenchError, match="not a number"):
        replica.figures("diff_x_mv = nan?\n", ["diff_x_mv"])


def test_interpolate_log_between_and_beyond_points():
    points = [(10, 10), (1, 1), (100, 1000)]
    assert replica.interpolate_log(points, 5) == pytest.approx(5)
    assert replica.interpolate_log(points, 50) == pytest.approx(250)
    assert replica.interpolate_log(points, 0.1) == pytest.approx(0.1)
    assert replica.interpolate_log(points, 1000) == pytest.approx(1e5)
    for bad in ([(1, 1)], [(1, 1), (1, 2)], [(1, 1), (0, 2)]):
        with pytest.raises(bench.BenchError):
            replica.interpolate_log(bad, 2)


def power_law_case(ratio):
    """Replica and filter both as W^0.5, scaled so that the needed word is ratio times the threshold word."""
    target = replica.CAL_TARGETS[0]
    words = [(128 + 2 * code, 6) for code in range(64)]
    values = [man << exp for man, exp in words]
    turn = replica.threshold(target)
    points = [(value, turn * math.sqrt(value / 10000)) for value in values[::8] + [values[-1]]]
    # cutoff = target.hz where the word is ratio * 10000
    cutoffs = [target.hz * math.sqrt(value / (10000 * ratio)) for value in values]
    return target, points, cutoffs, words


@pytest.mark.parametrize("ratio, entry", [(1.1, 26), (0.9, -26), (1.0, 0)])
def test_correction_row_of_a_constant_ratio(ratio, entry):
    row, clipped = replica.correction_row(*power_law_case(ratio))
    assert row == [entry] * 64
    assert clipped == []


def test_correction_row_clips_both_ends():
    row, clipped = replica.correction_row(*power_law_case(1.3))
    assert row == [63] * 64 and clipped == list(range(64))
    row, clipped = replica.correction_row(*power_law_case(0.7))
    assert row == [-64] * 64 and clipped == list(range(64))


def test_correction_row_rejects_falling_or_short_tables():
    target, points, cutoffs, words = power_law_case(1.0)
    with pytest.raises(bench.BenchError):
        replica.correction_row(target, points, cutoffs[:63], words)
    with pytest.raises(bench.BenchError):
        replica.correction_row(target, points, cutoffs[::-1], words)
