import itertools
import math

import pytest

from thule_biquad import calibration as cal
from thule_biquad.law import LawError, scaled_word, word_value


# A geometric law of 8.4 % steps in current from 160, fixed here so that the known answers
# do not move with rtl/fine_law.csv.
LAW = []
for code in range(64):
    value = round(160 * 1.084 ** code)
    exponent = max(0, value.bit_length() - 8)
    LAW.append((value >> exponent, exponent))

ZERO = [[0] * 64 for _ in range(4)]


def table_with(target, value):
    rows = [row[:] for row in ZERO]
    rows[target] = [value] * 64
    return rows


def value_of(code, fraction, law=LAW):
    return word_value(*scaled_word(*law[code], fraction)[:2])


# candidate words

@pytest.mark.parametrize("index, word", [(0, (128, 0)), (127, (255, 0)), (128, (128, 1)), (378, (250, 2)),
                                         (512, (128, 4)), (1023, (255, 7))])
def test_index_word_known_answers(index, word):
    assert cal.index_word(index) == word


def test_index_values_rise_over_every_exponent_boundary():
    values = [cal.index_value(index) for index in range(cal.INDICES)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert values[127:129] == [255, 256] and values[-1] == 255 * 128


@pytest.mark.parametrize("index", [-1, 1024, True, 1.0, "5"])
def test_index_word_refuses_garbled_input(index):
    with pytest.raises(cal.CalibrationError):
        cal.index_word(index)


# decisions and the search

def test_classify_reads_the_swapped_pair():
    assert cal.classify((1, 0)) == "above"
    assert cal.classify((0, 1)) == "below"
    assert cal.classify((0, 0)) == "tie" and cal.classify((1, 1)) == "tie"


@pytest.mark.parametrize("decision", [(2, 0), (1,), None, (0, 1, 0), ("1", 0)])
def test_classify_refuses_garbled_decisions(decision):
    with pytest.raises(cal.CalibrationError):
        cal.classify(decision)


@pytest.mark.parametrize("edge", [2, 3, 127, 128, 511, 512, 513, 1000, 1023])
def test_approximation_finds_every_edge_in_ten_trials(edge):
    trials = []

    def predicate(index):
        trials.append(index)
        return index >= edge

    assert cal.approximate(predicate) == edge
    assert len(trials) == 10 and trials[0] == 512
    assert trials[1] == (256 if edge <= 512 else 768)


def test_approximation_ends():
    # index 0 is never tried, so an edge at 1 reads as no edge at all
    assert cal.approximate(lambda index: index >= 1) == 0
    assert cal.approximate(lambda index: True) == 0
    assert cal.approximate(lambda index: False) == 1024


def test_search_off_the_grid_finds_the_words_either_side():
    # 1000.5 lies between 1000 (index 378) and 1004 (index 379)
    found = cal.search(cal.comparator(1000.5))
    assert found == cal.Search(379, 379)
    assert cal.twice_word(found) == 1000 + 1004


def test_a_tie_is_not_below_and_not_above():
    # on the grid the word 1000 itself ties, so it is neither edge
    found = cal.search(cal.comparator(1000))
    assert found == cal.Search(378, 379)
    assert cal.twice_word(found) == 996 + 1004


@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_an_offset_band_of_either_sign_ties_the_words_inside_it(offset):
    decide = cal.comparator(1000, offset)
    assert [cal.classify(decide(index)) for index in (376, 377, 378, 379, 380)] == \
        ["below", "tie", "tie", "tie", "above"]
    found = cal.search(decide)
    assert found == cal.Search(377, 380)
    assert cal.twice_word(found) == 992 + 1008


def test_the_band_is_split_by_the_passes_even_when_it_is_lopsided():
    # ties below the threshold only: the first pass sees them as not below, the second as not above
    def decide(index):
        value = cal.index_value(index)
        if 990 <= value <= 1000:
            return (1, 1)
        return (int(value > 1000), int(value < 990))

    found = cal.search(decide)
    assert cal.index_value(found.first_not_below) == 992
    assert cal.index_value(found.first_above) == 1004


def test_search_range_ends():
    assert cal.search(cal.comparator(100)).first_not_below == 0
    assert cal.search(cal.comparator(100)).failed
    high = cal.search(cal.comparator(40000))
    assert high.first_above == 1024 and high.failed
    with pytest.raises(cal.CalibrationError):
        cal.twice_word(high)


@pytest.mark.parametrize("decide", [lambda index: (0, 0), lambda index: (1, 1), lambda index: (index % 2, index % 2),
                                    lambda index: (1, 0), lambda index: (0, 1)])
def test_a_comparator_that_never_decides_fails(decide):
    outcome = cal.calibrate(decide, 0, LAW, ZERO)
    assert not outcome.done and outcome.reason == "range end of the search"
    assert outcome.code is None and outcome.cal_code is None


# correction

def test_corrected_word_scales_and_rounds_half_up():
    assert cal.corrected_word(2000, 0) == 2000
    assert cal.corrected_word(2000, -64) == 1500
    assert cal.corrected_word(2000, 63) == 2492
    assert cal.corrected_word(128, 1) == 129
    assert cal.corrected_word(128, -1) == 128
    with pytest.raises(cal.CalibrationError):
        cal.corrected_word(2000, 64)


def test_base_code_is_the_largest_law_word_at_most_half():
    word = word_value(*LAW[28])
    assert cal.base_code(2 * word, LAW) == 28
    assert cal.base_code(2 * word - 1, LAW) == 27
    assert cal.base_code(2 * word + 1, LAW) == 28
    assert cal.base_code(10, LAW) == 0
    assert cal.base_code(10 ** 6, LAW) == 63


def test_correction_is_read_at_the_target_and_base_code():
    table = [[0] * 64 for _ in range(4)]
    table[2][40] = 16
    threshold = word_value(*LAW[40]) + 0.5
    plain = cal.calibrate(cal.comparator(threshold), 2, LAW, ZERO)
    moved = cal.calibrate(cal.comparator(threshold), 2, LAW, table)
    other = cal.calibrate(cal.comparator(threshold), 1, LAW, table)
    assert moved.base_code == 40 and moved.correction == 16
    assert moved.corrected == (plain.twice_word * 272 + 128) // 256
    assert other.correction == 0 and (other.code, other.fraction) == (plain.code, plain.fraction)
    assert value_of(moved.code, moved.fraction) > value_of(plain.code, plain.fraction)


# conversion

def test_nearer_low_is_the_log_midpoint_and_a_tie_goes_low():
    # 9 and 16 are 4/3 either side of 12 in log distance
    assert cal.nearer_low(24, 9, 16)
    assert not cal.nearer_low(25, 9, 16)
    assert cal.nearer_low(23, 9, 16)
    assert cal.nearer_low(30, 9, None) and not cal.nearer_low(10, None, 16)
    with pytest.raises(cal.CalibrationError):
        cal.nearer_low(10, None, None)


def test_nearest_setting_hits_every_code_at_fraction_zero():
    for code in range(1, 63):
        assert cal.nearest_setting(2 * word_value(*LAW[code]), LAW) == (code, 0, False)


def test_nearest_setting_prefers_small_fractions_then_low_codes_on_equal_words():
    settings = {}
    for code, fraction in itertools.product(range(64), range(-16, 16)):
        settings.setdefault(value_of(code, fraction), []).append((code, fraction))
    shared = {value: pairs for value, pairs in settings.items() if len(pairs) > 1}
    assert shared
    for value, pairs in shared.items():
        code, fraction, end = cal.nearest_setting(2 * value, LAW)
        assert (code, fraction) == min(pairs, key=lambda pair: (abs(pair[1]), pair[0], pair[1]))
    # spelled out: the smaller |fraction| across codes, then the lower code at equal |fraction|
    assert settings[164] == [(0, 6), (0, 7), (1, -14), (1, -13)]
    assert cal.nearest_setting(2 * 164, LAW)[:2] == (0, 6)
    assert settings[169] == [(0, 14), (0, 15), (1, -6)]
    assert cal.nearest_setting(2 * 169, LAW)[:2] == (1, -6)
    assert settings[249] == [(5, 11), (6, -11)]
    assert cal.nearest_setting(2 * 249, LAW)[:2] == (5, 11)


def test_nearest_setting_between_two_words_takes_the_log_nearer():
    values = sorted({value_of(20, fraction) for fraction in range(-16, 16)})
    for low, high in zip(values, values[1:]):
        geometric = math.isqrt(low * high)
        assert value_of(*cal.nearest_setting(2 * geometric, LAW)[:2]) == low
        # the linear midpoint lies above the log midpoint, so it goes high
        assert value_of(*cal.nearest_setting(low + high, LAW)[:2]) == high
        assert value_of(*cal.nearest_setting(2 * low, LAW)[:2]) == low
        assert value_of(*cal.nearest_setting(2 * high - 1, LAW)[:2]) == high


def test_conversion_range_ends():
    lowest, highest = value_of(0, -16), value_of(63, 15)
    assert cal.nearest_setting(2 * lowest, LAW)[2]
    assert cal.nearest_setting(1, LAW)[2]
    assert cal.nearest_setting(2 * highest, LAW)[2]
    assert cal.nearest_setting(1 << 20, LAW)[2]
    assert not cal.nearest_setting(2 * value_of(0, 0), LAW)[2]
    outcome = cal.calibrate(cal.comparator(lowest - 0.5), 3, LAW, ZERO)
    assert not outcome.done and outcome.reason == "range end of the conversion"
    outcome = cal.calibrate(cal.comparator(highest - 0.5), 0, LAW, ZERO)
    assert not outcome.done and outcome.reason == "range end of the conversion"


# whole calibration

@pytest.mark.parametrize("target, high, nominal", [(0, True, 54), (1, True, 7), (2, False, 55), (3, False, 9)])
def test_calibration_writes_the_offset_from_the_nominal_code(target, high, nominal):
    threshold = word_value(*LAW[nominal]) * 1.03
    outcome = cal.calibrate(cal.comparator(threshold), target, LAW, ZERO)
    assert outcome.done and outcome.high is high
    assert outcome.cal_code == outcome.code - nominal
    assert outcome.code in (nominal, nominal + 1)
    assert abs(math.log(value_of(outcome.code, outcome.fraction) / threshold)) < 0.008


def test_calibration_known_answer():
    # The words either side of twice / 2 = 5008 are 4992 (code 42 at +15) and 5024
    # (code 43 at -5), 16 away on each side, so only the log distance decides.
    outcome = cal.calibrate(cal.comparator(5000.5), 0, LAW, ZERO)
    assert outcome.search == cal.Search(669, 669)
    assert cal.index_value(668) == 4992 and cal.index_value(669) == 5024
    assert outcome.twice_word == 10016 and outcome.base_code == 42 and outcome.corrected == 10016
    assert (outcome.code, outcome.fraction, outcome.cal_code, outcome.high) == (43, -5, -11, True)
    assert value_of(42, 15) == 4992 and value_of(43, -5) == 5024


def test_the_result_follows_the_threshold_not_half_or_twice_it():
    for threshold in (300.3, 1200.7, 9000.1, 20000.9):
        outcome = cal.calibrate(cal.comparator(threshold), 1, LAW, ZERO)
        assert outcome.done
        assert abs(math.log(value_of(outcome.code, outcome.fraction) / threshold)) < 0.008


def test_the_correction_moves_the_result_its_own_way():
    threshold = 3000.3
    plain = cal.calibrate(cal.comparator(threshold), 0, LAW, ZERO)
    up = cal.calibrate(cal.comparator(threshold), 0, LAW, table_with(0, 20))
    down = cal.calibrate(cal.comparator(threshold), 0, LAW, table_with(0, -20))
    ratio = value_of(up.code, up.fraction) / value_of(plain.code, plain.fraction)
    assert ratio == pytest.approx(276 / 256, rel=0.004)
    ratio = value_of(down.code, down.fraction) / value_of(plain.code, plain.fraction)
    assert ratio == pytest.approx(236 / 256, rel=0.004)


@pytest.mark.parametrize("target", [-1, 4, True, 1.0, None])
def test_a_wrong_target_is_refused(target):
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(cal.comparator(1000.5), target, LAW, ZERO)


@pytest.mark.parametrize("table", [ZERO[:3], ZERO + [[0] * 64], [[0] * 63] + ZERO[1:], [[0] * 65] + ZERO[1:],
                                   table_with(1, 64), table_with(2, -65), table_with(0, 1.5), None, 7])
def test_a_garbled_table_is_refused(table):
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(cal.comparator(1000.5), 0, LAW, table)


@pytest.mark.parametrize("law", [LAW[:63], LAW + [LAW[-1]], [(127, 0)] + LAW[1:], [(200, 8)] + LAW[1:], None])
def test_a_garbled_law_is_refused(law):
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(cal.comparator(1000.5), 0, law, ZERO)


# normal operation with a calibration

def test_applied_word_adds_codes_and_fractions():
    man, exp, sat = cal.applied_word(LAW, 54, -3, 15, 3, 15)
    assert (man, exp, sat) == scaled_word(*LAW[54], 30, wide=True)
    assert cal.applied_word(LAW, 60, 2, 0, 5, 0)[2] is True
    assert cal.applied_word(LAW, 2, -1, 0, -5, -16)[:2] == scaled_word(*LAW[0], -16)[:2]
    assert cal.applied_word(LAW, 2, -1, -16, -5, -16)[:2] == scaled_word(*LAW[0], -32, wide=True)[:2]


def test_the_wide_scaling_takes_the_sum_of_two_fractions_and_only_with_wide():
    assert scaled_word(200, 3, -32, wide=True) == (175, 3, False)
    assert scaled_word(250, 3, 31, wide=True) == (140, 4, False)
    with pytest.raises(LawError):
        scaled_word(200, 3, -32)
    with pytest.raises(LawError):
        scaled_word(200, 3, 32, wide=True)


# correction includes

def test_correction_include_round_trip(tmp_path):
    table = [[(7 * target + code) % 64 - 32 for code in range(64)] for target in range(4)]
    path = tmp_path / "cal_table.svh"
    path.write_text(cal.correction_include(table, "test"))
    assert cal.read_correction(path) == table


def test_a_short_or_doubled_include_is_refused(tmp_path):
    text = cal.correction_include(ZERO, "test")
    short = tmp_path / "short.svh"
    short.write_text("".join(line for line in text.splitlines(keepends=True) if "6'd17}" not in line))
    with pytest.raises(cal.CalibrationError):
        cal.read_correction(short)
    doubled = tmp_path / "doubled.svh"
    doubled.write_text(text.replace("    {2'd1, 6'd3}", "    {2'd1, 6'd4}"))
    with pytest.raises(cal.CalibrationError):
        cal.read_correction(doubled)
    with pytest.raises(cal.CalibrationError):
        cal.read_correction(tmp_path / "none.svh")
