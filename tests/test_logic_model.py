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
SETTING, LOW, HIGH = logic.ADDR_SETTING, logic.ADDR_TRIM_LOW, logic.ADDR_TRIM_HIGH


# reference of the register file

def test_signed7_reads_the_sign_bit():
    assert logic.signed7(0x7D) == -3
    assert logic.signed7(0x40) == -64
    assert logic.signed7(0x3F) == 63
    assert logic.signed7(logic.trim_word(-20)) == -20


def test_expected_settings_add_clip_and_keep_a_trim_per_range():
    phases = [
        Phase("reset", ()),
        Phase("high 54", ((SETTING, 64 + 54),)),
        Phase("low trim -3 while high", ((LOW, logic.trim_word(-3)),)),
        Phase("low 10", ((SETTING, 10),)),
        Phase("high trim +20", ((HIGH, 20), (SETTING, 64 + 54))),
        Phase("low 2", ((SETTING, 2),)),
        Phase("unused address", ((logic.ADDR_UNUSED, 0x7F),)),
    ]
    assert logic.expected_settings(phases) == [
        Setting("low", 32, False),
        Setting("high", 54, False),
        Setting("high", 54, False),
        Setting("low", 7, False),
        Setting("high", 63, True),
        Setting("low", 0, True),
        Setting("low", 0, True),
    ]


def test_bench_phases_cover_named_settings_and_both_saturations():
    expected = logic.expected_settings(logic.PHASES)
    named = {phase.target_hz: setting for phase, setting in zip(logic.PHASES, expected) if phase.target_hz}
    assert named[1e6] == Setting("high", 54, False)
    assert named[1e4] == Setting("low", 9, False)
    saturated = {setting.code for setting in expected if setting.sat}
    assert saturated == {0, 63}


# stimulus

def level_at(changes, line, time):
    level = None
    for when, name, value in sorted(changes):
        if name == line and when <= time:
            level = value
    return level


def test_schedule_puts_each_write_on_a_rising_clock_edge():
    phases = [Phase("one", ((HIGH, 0x5A),)), Phase("two", ((SETTING, 64 + 3), (LOW, 0x01)))]
    changes, reads, stop = logic.schedule(phases)
    rises = sorted(time for time, name, value in changes if name == "clk" and value == 1)
    writes = []
    for rise in rises:
        if level_at(changes, "we", rise) and level_at(changes, "rst_n", rise):
            address = 2 * level_at(changes, "a1", rise) + level_at(changes, "a0", rise)
            data = sum(level_at(changes, f"w{bit}", rise) << bit for bit in range(7))
            writes.append((address, data))
    assert writes == [(HIGH, 0x5A), (SETTING, 64 + 3), (LOW, 0x01)]
    assert len(rises) == 2 + 3 + 2
    assert len(reads) == 2 and reads[0] < reads[1] < stop
    assert all(rise < reads[0] for rise in rises[:4]) and all(rise > reads[0] for rise in rises[4:])


def test_pwl_gives_edges_of_one_nanosecond():
    changes = [(0.0, "we", 0), (1e-6, "we", 1), (1e-6, "clk", 1), (2e-6, "we", 1), (3e-6, "we", 0)]
    assert logic.pwl(changes, "we", vdd=1.8) == "0 0 1e-06 0 1.001e-06 1.8 3e-06 1.8 3.001e-06 0"


# outputs read from the transient

def test_read_words_decodes_bits_in_order():
    words = logic.read_words(CASES / "wrdata_logic_words.txt", [0.5e-6, 1.5e-6, 2.5e-6])
    assert words[0] == Word(rng=1, man=158, exp=6, sat=0)
    assert words[1] == Word(rng=0, man=1, exp=1, sat=1)
    assert words[2] is None


def test_read_words_fails_outside_the_transient():
    with pytest.raises(BenchError):
        logic.read_words(CASES / "wrdata_logic_words.txt", [0.5e-6, 4e-6])


def test_read_words_fails_on_missing_or_garbled_data(tmp_path):
    with pytest.raises(BenchError):
        logic.read_words(tmp_path / "none.dat", [1e-6])
    garbled = tmp_path / "garbled.dat"
    lines = (CASES / "wrdata_logic_words.txt").read_text().splitlines()
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("1.80000000e+00", "high", 1)]) + "\n")
    with pytest.raises(BenchError):
        logic.read_words(garbled, [0.5e-6])
    short = tmp_path / "short.dat"
    short.write_text("\n".join([lines[0].replace(" v(sat)", "")] + [" ".join(line.split()[:-1]) for line in lines[1:]]))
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

LAW = [(100 + code, code % 8) for code in range(64)]


def test_word_checks_count_each_wrong_output():
    phases = [Phase("a", ()), Phase("b", ()), Phase("c", ())]
    expected = [Setting("low", 5, False), Setting("high", 63, True), Setting("high", 0, True)]
    right = [Word(0, 105, 5, 0), Word(1, 163, 7, 1), Word(1, 100, 0, 1)]
    messages, checks = logic.check_words(phases, expected, right, LAW)
    assert messages == [] and checks == 9

    wrong = [Word(1, 105, 5, 0), Word(1, 163, 6, 0), None]
    messages, _ = logic.check_words(phases, expected, wrong, LAW)
    assert len(messages) == 4
    assert messages[0].startswith("a: rng 1")
    assert "exp 6" in messages[1] and messages[2].startswith("b: sat 0")
    assert messages[3].startswith("c:")


def test_word_setting_maps_back_through_the_law():
    codes = {word: code for code, word in enumerate(LAW)}
    assert logic.word_setting(Word(1, 154, 6, 0), codes) == ("high", 54)
    assert logic.word_setting(Word(0, 154, 6, 0), codes) == ("low", 54)
    assert logic.word_setting(Word(0, 154, 5, 0), codes) is None


def test_cutoff_checks_catch_one_step_either_way_and_the_target():
    phases = [Phase("named", (), 1e6), Phase("plain", ())]
    expected = [Setting("high", 54, False), Setting("low", 8, False)]
    step = logic.bench.STEP
    cutoffs = {("high", 54): 1.004e6, ("high", 55): 1.004e6 * step, ("high", 53): 1.004e6 / step,
               ("low", 8): 9.84e3, ("low", 9): 9.84e3 * step, ("low", 7): 9.84e3 / step}

    messages, checks = logic.check_cutoffs(phases, expected, [("high", 54), ("low", 8)], cutoffs)
    assert messages == [] and checks == 3

    for high, low in ((("high", 55), ("low", 7)), (("high", 53), ("low", 9))):
        messages, _ = logic.check_cutoffs(phases, expected, [high, low], cutoffs)
        assert len(messages) == 3
        assert messages[0].startswith("named: model cutoff") and "expected" in messages[0]
        assert "off its target" in messages[1]
        assert messages[2].startswith("plain:")

    messages, _ = logic.check_cutoffs(phases, expected, [None, ("low", 8)], cutoffs)
    assert len(messages) == 2 and all(message.startswith("named:") for message in messages)


def test_target_check_sees_a_near_miss_but_not_the_typical_offset():
    phases = [Phase("named", (), 1e4)]
    expected = [Setting("low", 8, False)]
    messages, _ = logic.check_cutoffs(phases, expected, [("low", 8)], {("low", 8): 0.984e4})
    assert messages == []
    messages, _ = logic.check_cutoffs(phases, expected, [("low", 8)], {("low", 8): 0.97e4})
    assert len(messages) == 1 and "off its target" in messages[0]
    messages, _ = logic.check_cutoffs(phases, expected, [("low", 8)], {("low", 8): 1.03e4})
    assert len(messages) == 1 and "off its target" in messages[0]
