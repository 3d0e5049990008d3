import importlib.util
import os
from pathlib import Path

import pytest

from thule_biquad.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_model", ROOT / "tb" / "logic_model.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

Phase, Setting, Word = logic.Phase, logic.Setting, logic.Word
SETTING, LOW, HIGH, POWER = logic.ADDR_SETTING, logic.ADDR_TRIM_LOW, logic.ADDR_TRIM_HIGH, logic.ADDR_POWER


# reference of the register file

def test_signed7_reads_the_sign_bit():
    assert logic.signed7(0x7D) == -3
    assert logic.signed7(0x40) == -64
    assert logic.signed7(0x3F) == 63
    assert logic.signed7(logic.trim_word(-20)) == -20


def test_trim_word_puts_the_fraction_above_the_code_trim():
    assert logic.trim_word(-3, -16) == 0x800 | 0x7D
    assert logic.trim_word(5, 15) == 0x780 | 0x05
    assert logic.signed5(logic.trim_word(-1, -1) >> 7) == -1
    assert logic.signed7(logic.trim_word(-1, -1)) == -1
    assert logic.signed5(0x0F) == 15 and logic.signed5(0x10) == -16


def test_expected_settings_add_clip_and_keep_a_trim_and_fraction_per_range():
    phases = [
        Phase("reset", ()),
        Phase("high 54", ((SETTING, 64 + 54),)),
        Phase("low trim -3, fraction +7 while high", ((LOW, logic.trim_word(-3, 7)),)),
        Phase("low 10, unused bits set", ((SETTING, 0xF80 | 10),)),
        Phase("high trim +20, fraction -16", ((HIGH, logic.trim_word(20, -16)), (SETTING, 64 + 54))),
        Phase("low 2", ((SETTING, 2),)),
        Phase("power-down", ((POWER, 1),)),
        Phase("high 5 in power-down", ((SETTING, 64 + 5),)),
        Phase("reserved power bits clear pd", ((POWER, 0xFFE),)),
    ]
    assert logic.expected_settings(phases) == [
        Setting("low", 32, 0, False),
        Setting("high", 54, 0, False),
        Setting("high", 54, 0, False),
        Setting("low", 7, 7, False),
        Setting("high", 63, -16, True),
        Setting("low", 0, 7, True),
        Setting("low", 0, 7, True, True),
        Setting("high", 25, -16, False, True),
        Setting("high", 25, -16, False, False),
    ]


def test_bench_phases_cover_named_settings_fractions_saturations_and_power_down():
    expected = logic.expected_settings(logic.PHASES)
    named = {phase.target_hz: setting for phase, setting in zip(logic.PHASES, expected) if phase.target_hz}
    assert named[1e6] == Setting("high", 54, 0, False)
    assert named[1e4] == Setting("low", 9, 0, False)
    saturated = {setting.code for setting in expected if setting.sat}
    assert saturated == {0, 63}
    powered = [setting for setting in expected if not setting.pd]
    assert {("high", 54, -16), ("high", 54, 15), ("low", 9, -16)} <= {setting.key for setting in powered}
    flags = [setting.pd for setting in expected]
    assert True in flags and flags[-1] is False and flags.index(True) > 0


# stimulus

def level_at(changes, line, time):
    level = None
    for when, name, value in sorted(changes):
        if name == line and when <= time:
            level = value
    return level


def test_schedule_puts_each_write_on_a_rising_clock_edge():
    phases = [Phase("one", ((HIGH, 0xA5A),)), Phase("two", ((SETTING, 64 + 3), (LOW, 0x801)))]
    changes, reads, stop = logic.schedule(phases)
    rises = sorted(time for time, name, value in changes if name == "clk" and value == 1)
    writes = []
    for rise in rises:
        if level_at(changes, "we", rise) and level_at(changes, "rst_n", rise):
            address = 2 * level_at(changes, "a1", rise) + level_at(changes, "a0", rise)
            data = sum(level_at(changes, f"w{bit}", rise) << bit for bit in range(12))
            writes.append((address, data))
    assert writes == [(HIGH, 0xA5A), (SETTING, 64 + 3), (LOW, 0x801)]
    assert len(rises) == 2 + 3 + 2
    assert len(reads) == 2 and reads[0] < reads[1] < stop
    assert all(rise < reads[0] for rise in rises[:4]) and all(rise > reads[0] for rise in rises[4:])


def test_pwl_gives_edges_of_one_nanosecond():
    changes = [(0.0, "we", 0), (1e-6, "we", 1), (1e-6, "clk", 1), (2e-6, "we", 1), (3e-6, "we", 0)]
    assert logic.pwl(changes, "we", vdd=1.8) == "0 0 1e-06 0 1.001e-06 1.8 3e-06 1.8 3.001e-06 0"


# outputs read from the transient

def test_read_words_decodes_bits_in_order():
    words = logic.read_words(CASES / "wrdata_logic_words_pd.txt", [0.5e-6, 1.5e-6, 2.5e-6])
    assert words[0] == Word(rng=1, man=158, exp=6, sat=0, pd=0)
    assert words[1] == Word(rng=0, man=1, exp=1, sat=1, pd=1)
    assert words[2] is None


def test_read_words_fails_outside_the_transient():
    with pytest.raises(BenchError):
        logic.read_words(CASES / "wrdata_logic_words_pd.txt", [0.5e-6, 4e-6])


def test_read_words_fails_on_missing_or_garbled_data(tmp_path):
    with pytest.raises(BenchError):
        logic.read_words(tmp_path / "none.dat", [1e-6])
    garbled = tmp_path / "garbled.dat"
    lines = (CASES / "wrdata_logic_words_pd.txt").read_text().splitlines()
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("1.80000000e+00", "high", 1)]) + "\n")
    with pytest.raises(BenchError):
        logic.read_words(garbled, [0.5e-6])
    short = tmp_path / "short.dat"
    short.write_text("\n".join([lines[0].replace(" v(pd)", "")] + [" ".join(line.split()[:-1]) for line in lines[1:]]))
    with pytest.raises(BenchError):
        logic.read_words(short, [0.5e-6])


def test_cosim_notes_fail_the_run():
    logic.check_cosim("Circuit: * logic\nNo. of Data Rows : 7624\n", "logic.log")
    with pytest.raises(BenchError):
        logic.check_cosim("/tmp/x/biquad_ctrl.vvp: Unable to open input file.\n", "logic.log")
    with pytest.raises(BenchError):
        logic.check_cosim("Instance: a_ctrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 12/0.\n",
                          "logic.log")


def test_compiled_model_older_than_its_source_fails(tmp_path):
    source, compiled = tmp_path / "ota.va", tmp_path / "ota.osdi"
    compiled.write_text("")
    source.write_text("")
    os.utime(compiled, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(BenchError):
        logic.check_compiled([(source, compiled)])
    os.utime(compiled, (3000, 3000))
    logic.check_compiled([(source, compiled)])


# checks

LAW = [(128 + 2 * code, code % 8) for code in range(64)]


def test_expected_word_scales_by_the_fraction_and_zeroes_in_power_down():
    law = [(252, 0), (135, 1)] + [(200, 7)] * 61 + [(250, 7)]
    assert logic.expected_word(Setting("high", 0, 15, False), law) == (133, 1, 0)
    assert logic.expected_word(Setting("high", 1, -16, False), law) == (253, 0, 0)
    assert logic.expected_word(Setting("low", 63, 15, False), law) == (255, 7, 1)
    assert logic.expected_word(Setting("low", 63, 0, True), law) == (250, 7, 1)
    assert logic.expected_word(Setting("low", 63, 15, True, True), law) == (0, 0, 1)
    assert logic.expected_word(Setting("low", 0, 0, False, True), law) == (0, 0, 0)


def test_word_checks_count_each_wrong_output():
    phases = [Phase("a", ()), Phase("b", ()), Phase("c", ()), Phase("d", ())]
    expected = [Setting("low", 5, 0, False), Setting("high", 63, 0, True), Setting("high", 0, 0, True),
                Setting("low", 2, 3, False, True)]
    right = [Word(0, 138, 5, 0, 0), Word(1, 254, 7, 1, 0), Word(1, 128, 0, 1, 0), Word(0, 0, 0, 0, 1)]
    messages, checks = logic.check_words(phases, expected, right, LAW)
    assert messages == [] and checks == 16

    wrong = [Word(1, 138, 5, 0, 0), Word(1, 254, 6, 0, 0), None, Word(0, 134, 2, 0, 0)]
    messages, _ = logic.check_words(phases, expected, wrong, LAW)
    assert len(messages) == 6
    assert messages[0].startswith("a: rng 1")
    assert "exp 6" in messages[1] and messages[2].startswith("b: sat 0")
    assert messages[3].startswith("c:")
    assert messages[4].startswith("d: word man 134") and messages[5].startswith("d: pd 0")


def test_word_checks_see_a_fraction_of_the_wrong_sign():
    phases = [Phase("a", ())]
    expected = [Setting("high", 54, -16, False)]
    law = [(149, 6)] * 64
    messages, _ = logic.check_words(phases, expected, [Word(1, 140, 6, 0, 0)], law)
    assert messages == []
    messages, _ = logic.check_words(phases, expected, [Word(1, 158, 6, 0, 0)], law)
    assert len(messages) == 1 and "expected man 140" in messages[0]


def test_word_setting_maps_back_through_codes_and_fractions():
    law = [(128 + 4 * code, 3) for code in range(32)] + [(128 + 4 * code, 4) for code in range(32)]
    table = logic.word_table(law)
    assert logic.word_setting(Word(1, 136, 3, 0, 0), table) == ("high", 2, 0)
    assert logic.word_setting(Word(0, 136, 3, 0, 0), table) == ("low", 2, 0)
    assert logic.word_setting(Word(0, 136, 3, 0, 0), table, ("low", 1, 8)) == ("low", 1, 8)
    assert logic.word_setting(Word(0, 136, 3, 0, 0), table, ("high", 1, 8)) == ("low", 2, 0)
    assert logic.word_setting(Word(0, 136, 3, 0, 0), table, ("low", 1, 6)) == ("low", 2, 0)
    assert logic.word_setting(Word(0, 150, 5, 0, 0), table) is None
    assert logic.word_setting(Word(0, 0, 0, 0, 0), table) is None
    assert (128, 3) in table and (135, 2) not in table
    assert logic.word_setting(Word(0, 128, 3, 0, 0), table) == ("low", 0, 0)
    assert logic.word_setting(Word(1, 240, 2, 0, 0), table) == ("high", 0, -16)


def test_cutoff_checks_catch_one_step_either_way_and_the_target():
    phases = [Phase("named", (), 1e6), Phase("plain", ()), Phase("off", ())]
    expected = [Setting("high", 54, 0, False), Setting("low", 8, -16, False), Setting("low", 8, 0, False, True)]
    step = logic.bench.STEP
    cutoffs = {("high", 54, 0): 1.004e6, ("high", 55, 0): 1.004e6 * step, ("high", 53, 0): 1.004e6 / step,
               ("low", 8, -16): 9.84e3, ("low", 9, -16): 9.84e3 * step, ("low", 7, -16): 9.84e3 / step}

    messages, checks = logic.check_cutoffs(phases, expected, [("high", 54, 0), ("low", 8, -16), None], cutoffs)
    assert messages == [] and checks == 3

    for high, low in ((("high", 55, 0), ("low", 7, -16)), (("high", 53, 0), ("low", 9, -16))):
        messages, _ = logic.check_cutoffs(phases, expected, [high, low, None], cutoffs)
        assert len(messages) == 3
        assert messages[0].startswith("named: model cutoff") and "expected" in messages[0]
        assert "off its target" in messages[1]
        assert messages[2].startswith("plain:")

    messages, _ = logic.check_cutoffs(phases, expected, [None, ("low", 8, -16), None], cutoffs)
    assert len(messages) == 2 and all(message.startswith("named:") for message in messages)


def test_target_check_sees_a_near_miss_but_not_the_typical_offset():
    phases = [Phase("named", (), 1e4)]
    expected = [Setting("low", 8, 0, False)]
    key = ("low", 8, 0)
    messages, _ = logic.check_cutoffs(phases, expected, [key], {key: 0.984e4})
    assert messages == []
    messages, _ = logic.check_cutoffs(phases, expected, [key], {key: 0.97e4})
    assert len(messages) == 1 and "off its target" in messages[0]
    messages, _ = logic.check_cutoffs(phases, expected, [key], {key: 1.03e4})
    assert len(messages) == 1 and "off its target" in messages[0]
