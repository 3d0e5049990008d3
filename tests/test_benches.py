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
