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


def bench_code(text, name):
    """The fine code whose word a deck sets with alterparam, checked to be the high range."""
    assert re.search(r"^alterparam rngp = 1$", text, re.MULTILINE), f"{name}: not the high range"
    codes = re.findall(r"^alterparam manp = man_c(\d+)$", text, re.MULTILINE)
    exps = re.findall(r"^alterparam expp = expo_c(\d+)$", text, re.MULTILINE)
    assert len(codes) == 1 and codes == exps, f"{name}: expected one word from the law"
    return int(codes[0])


def test_ota_gm_bench_sits_at_the_1mhz_word():
    text = (ROOT / "benches" / "ota" / "ota_gm.sp").read_text()
    assert bench_code(text, "ota_gm.sp") == bench.HIGH_1M_CODE


def test_ota_alone_bench_sits_at_the_1mhz_word():
    text = (ROOT / "benches" / "ota" / "gm_alone.sp").read_text()
    assert bench_code(text, "gm_alone.sp") == bench.HIGH_1M_CODE
    # the bench's 3 uA into 16 diode units stands for exponent 6 of the bias block
    assert bench.law()[bench.HIGH_1M_CODE][1] == 6
    assert re.search(r"^Ivbt vdd vbt 3u$", text, re.MULTILINE)
