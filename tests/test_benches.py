"""Settings that the bench decks name, against the generated law and ratio table."""
import re
from pathlib import Path

from thule_biquad import bench, trim

ROOT = Path(__file__).resolve().parents[1]


def ac_settings():
    text = (ROOT / "benches" / "ac.sp").read_text()
    codes = [int(code) for code in re.findall(r"alterparam manp = man_c(\d+)", text)]
    ranges = [int(value) for value in re.findall(r"alterparam rngp = (\d)", text)]
    assert len(codes) == len(ranges) == 6, "ac.sp: expected six settings"
    return list(zip(ranges, codes))


def test_ac_reference_codes_match_the_ratio_table():
    table = trim.load_table(ROOT / "data" / "ratio_table.json")
    settings = ac_settings()
    assert (0, table["low"].reference_code) in settings
    assert (1, table["high"].reference_code) in settings


def test_ac_named_settings_match_the_bench_constants():
    settings = ac_settings()
    assert (1, bench.HIGH_1M_CODE) in settings
    assert (0, bench.LOW_10K_CODE) in settings


def test_ota_gm_bench_sits_at_the_1mhz_word():
    text = (ROOT / "benches" / "ota" / "ota_gm.sp").read_text()
    match = re.search(r"^\.param rng=(\d) man=(\d+) expo=(\d)$", text, re.MULTILINE)
    assert match, "ota_gm.sp: no .param line with the word"
    assert int(match[1]) == 1
    assert (int(match[2]), int(match[3])) == bench.law()[bench.HIGH_1M_CODE]


def test_ota_alone_bench_sits_at_the_1mhz_word():
    text = (ROOT / "benches" / "ota" / "gm_alone.sp").read_text()
    bits = {int(k): v for k, v in re.findall(r"^Vman(\d) man\d 0 (0|\{vdd\})$", text, re.MULTILINE)}
    assert sorted(bits) == list(range(8)), "gm_alone.sp: expected eight mantissa sources"
    man = sum(1 << k for k, value in bits.items() if value == "{vdd}")
    # exponent 6 is what the bench's 3 uA into 16 diode units stands for
    assert (man, 6) == bench.law()[bench.HIGH_1M_CODE]
    assert re.search(r"^Ivbt vdd vbt 3u$", text, re.MULTILINE)
    assert re.search(r"^Vrng rng 0 \{vdd\}$", text, re.MULTILINE)
