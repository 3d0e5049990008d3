import math

import pytest

from thule_biquad import bench, replica
from thule_biquad.measure import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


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


def test_decision_from_both_comparisons():
    assert replica.decision(1, 0) == "above"
    assert replica.decision(0, 1) == "below"
    assert replica.decision(1, 1) == "tie"
    assert replica.decision(0, 0) == "tie"


def test_logic_level():
    assert replica.logic_level(0.1, 1.8) == 0
    assert replica.logic_level(1.7, 1.8) == 1
    with pytest.raises(bench.BenchError):
        replica.logic_level(0.9, 1.8)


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


def test_read_vcd_times_and_initial_values():
    changes = replica.read_vcd(CASES / "cal_search.vcd")
    assert changes["d_clk"] == [(0.0, "0"), (pytest.approx(1e-6), "1"), (pytest.approx(1.5e-6), "0"),
                                (pytest.approx(2e-6), "1")]
    assert replica.rises(changes, "d_busy") == [pytest.approx(1e-6)]
    assert replica.value_at(changes, "d_m0", 1.6e-6) == 1
    assert replica.value_at(changes, "d_m0", 1.4e-6) == 0


def test_read_vcd_rejects_garbled_files(tmp_path):
    text = (CASES / "cal_search.vcd").read_text()
    for broken in (text.replace("$timescale 1 ps $end", ""), text.replace("1!", "1?"),
                   text.replace("$enddefinitions $end", "")):
        path = tmp_path / "broken.vcd"
        path.write_text(broken)
        with pytest.raises(MeasurementError):
            replica.read_vcd(path)


def trace_changes(decisions, swapped_first=False):
    """Events of the logic for decisions [(index, direct, swapped)], three comparator clocks each, 1 us apart."""
    names = [f"d_m{bit}" for bit in range(8)] + [f"d_e{bit}" for bit in range(3)]
    changes = {name: [(0.0, "0")] for name in names + ["d_cal_clk", "d_cal_swap", "d_cal_out", "d_clk"]}
    time = 1e-6
    for index, direct, swapped in decisions:
        man, exp = 128 + (index & 0x7F), index >> 7
        for bit in range(8):
            changes[f"d_m{bit}"].append((time - 0.5e-6, str((man >> bit) & 1)))
        for bit in range(3):
            changes[f"d_e{bit}"].append((time - 0.5e-6, str((exp >> bit) & 1)))
        # a thrown-away clock whose result is the opposite, then the direct and the swapped one
        clocks = [(0, 1 - direct), (1, direct), (0, swapped)] if swapped_first else \
            [(0, 1 - direct), (0, direct), (1, swapped)]
        for swap, result in clocks:
            changes["d_cal_swap"].append((time - 0.2e-6, str(swap)))
            changes["d_cal_clk"] += [(time, "1"), (time + 0.1e-6, "0")]
            changes["d_cal_out"].append((time + 0.05e-6, str(result)))
            changes["d_clk"] += [(time, "1"), (time + 0.05e-6, "0"), (time + 0.1e-6, "1"), (time + 0.15e-6, "0")]
            time += 1e-6
    return changes


def test_read_trace_returns_each_decision():
    decisions = [(512, 1, 0), (256, 0, 1), (300, 1, 1), (1000, 0, 0)]
    assert replica.read_trace(trace_changes(decisions)) == decisions


def test_read_trace_rejects_swapped_order_and_missing_signals():
    with pytest.raises(MeasurementError, match="out of order"):
        replica.read_trace(trace_changes([(512, 1, 0)], swapped_first=True))
    changes = trace_changes([(512, 1, 0)])
    del changes["d_cal_out"]
    with pytest.raises(MeasurementError, match="no d_cal_out"):
        replica.read_trace(changes)


def test_model_logic_ports_follow_the_whole_bench():
    text = (bench.root() / "benches" / "ctrl.inc").read_text().replace("\n+", " ")
    inputs, outputs = __import__("re").search(r"a_ctrl \[([^\]]*)\]\s*\[([^\]]*)\]", text).groups()
    assert inputs.split() == replica.LOGIC_INPUTS
    assert outputs.split() == replica.LOGIC_OUTPUTS


def test_model_deck_clock_writes_and_table():
    target = replica.CAL_TARGETS[3]
    deck = replica.model_deck("t", "header.spice", target, [(100, 1e5), (400, 2e5)], 8e6, 5e-3,
                              replica.Levels(1.2, 0.02, 0.1, 0.099))
    assert "freq_array=[8000000 8000000]" in deck
    assert "pwl(ln(max((" in deck and "4.60517, 11.5129, 5.99146, 12.2061" in deck
    assert "tran 1u 0.005 0 1u" in deck
    assert "Vmid vmid 0 1.2\nVstep vstep vmid 0.02\nVhi vhi vmid 0.1\nVlo vlo vmid -0.099\n" in deck

    def levels(name):
        line = next(line for line in deck.splitlines() if line.startswith(f"V{name}_src "))
        values = line.split("pwl(")[1].rstrip(")").split()[1::2]
        return [int(value.strip("{}").split("*")[1]) for value in values][2::2]

    # the setting {low range, code 9}, then start (bit 1) with target 3 and the 8 MHz clock (bit 4)
    assert [levels(f"w{bit}") for bit in range(7)] == [[1, 0], [0, 1], [0, 1], [1, 1], [0, 1], [0, 0], [0, 0]]
    assert [levels(f"a{bit}") for bit in range(3)] == [[0, 1], [0, 1], [0, 0]]
    assert levels("we") == [1, 0, 1, 0]
