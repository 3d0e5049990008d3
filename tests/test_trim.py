import hashlib
import json
import math

import pytest

from thule_biquad.trim import (RangeTable, TableError, TrimError, compare_tables, load_table, main, table_at,
                               nearest_code, netlist_digest, range_from_cutoffs, trim_code, write_table)

STEP = 1.052
DIGEST = hashlib.sha256(b"netlists").hexdigest()


def ideal(reference_code, step=STEP, digest=DIGEST):
    return RangeTable(reference_code, "tt", digest, tuple(step ** (code - reference_code) for code in range(64)))


def table():
    return {"low": ideal(54), "high": ideal(9)}


def table_data():
    return {"ranges": {rng: {"reference_code": entry.reference_code, "corner": entry.corner,
                             "digest": entry.digest, "ratios": list(entry.ratios)}
                       for rng, entry in table().items()}}


# digest

def test_netlist_digest(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_bytes(b"x")
    second.write_bytes(b"yz")
    expected = hashlib.sha256(b"\0" * 7 + b"\1" + b"x" + b"\0" * 7 + b"\2" + b"yz").hexdigest()
    assert netlist_digest([first, second]) == expected
    assert netlist_digest([second, first]) != expected
    second.write_bytes(b"yy")
    assert netlist_digest([first, second]) != expected
    with pytest.raises(TableError, match="no such netlist"):
        netlist_digest([first, tmp_path / "absent.spice"])
    with pytest.raises(TableError):
        netlist_digest([])


# table files

def test_write_and_load(tmp_path):
    path = tmp_path / "ratios.json"
    cutoffs = [98e3 * STEP ** (code - 54) for code in range(64)]
    low = range_from_cutoffs(cutoffs, 54, "tt", DIGEST)
    assert low.ratios[54] == 1.0
    assert low.ratios[0] == pytest.approx(STEP ** -54)
    write_table(path, {"low": low, "high": ideal(9)}, note="made at tt")
    loaded = load_table(path)
    assert loaded["low"] == low
    assert loaded["high"] == ideal(9)
    assert json.loads(path.read_text())["note"] == "made at tt"


def garble(change):
    data = table_data()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (garble(lambda d: d["ranges"].pop("high")), "range high missing"),
    (garble(lambda d: d["ranges"]["low"]["ratios"].pop()), "63 entries"),
    (garble(lambda d: d["ranges"]["low"]["ratios"].__setitem__(20, float("nan"))), "positive and finite"),
    (garble(lambda d: d["ranges"]["high"]["ratios"].__setitem__(30, 1e6)), "not increasing"),
    (garble(lambda d: d["ranges"]["high"]["ratios"].__setitem__(30, "1.5")), "not a number"),
    (garble(lambda d: d["ranges"]["high"]["ratios"].__setitem__(0, -0.1)), "positive"),
    (garble(lambda d: d["ranges"]["low"].__setitem__("reference_code", 53)), "not 1"),
    (garble(lambda d: d["ranges"]["low"].__setitem__("reference_code", 64)), "outside"),
    (garble(lambda d: d["ranges"]["low"].__setitem__("reference_code", "54")), "not an integer"),
    (garble(lambda d: d["ranges"]["low"].pop("digest")), "missing digest"),
    (garble(lambda d: d["ranges"]["low"].__setitem__("digest", "abc")), "hex"),
    (garble(lambda d: d["ranges"]["low"].__setitem__("corner", "")), "corner"),
    (garble(lambda d: d["ranges"].__setitem__("middle", d["ranges"]["low"])), "unknown range"),
    (garble(lambda d: d.pop("ranges")), "ranges"),
    ([1, 2, 3], "expected an object"),
])
def test_load_garbled(tmp_path, data, message):
    path = tmp_path / "ratios.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TableError, match=message):
        load_table(path)


def test_load_not_json_or_missing(tmp_path):
    path = tmp_path / "ratios.json"
    path.write_text('{"ranges": ')
    with pytest.raises(TableError, match="not JSON"):
        load_table(path)
    with pytest.raises(TableError, match="no such"):
        load_table(tmp_path / "absent.json")


def test_write_refuses_garbled(tmp_path):
    with pytest.raises(TableError, match="range high missing"):
        write_table(tmp_path / "ratios.json", {"low": ideal(54)})
    assert not (tmp_path / "ratios.json").exists()


# rebuild comparison

def shifted(entry, code, factor):
    ratios = list(entry.ratios)
    ratios[code] *= factor
    return RangeTable(entry.reference_code, entry.corner, entry.digest, tuple(ratios))


def test_compare_within_tolerance():
    old = table()
    assert compare_tables(old, table()) == {"low": 0.0, "high": 0.0}
    new = {"low": shifted(old["low"], 3, 1.0005), "high": shifted(old["high"], 60, 0.9992)}
    worst = compare_tables(old, new)
    assert worst["low"] == pytest.approx(0.05)
    assert worst["high"] == pytest.approx(-0.08)


@pytest.mark.parametrize("factor", [1.0015, 0.9985])
def test_compare_ratio_moved(factor):
    old = table()
    new = {"low": old["low"], "high": shifted(old["high"], 40, factor)}
    with pytest.raises(TableError, match="high: code 40"):
        compare_tables(old, new)


def test_compare_reference_moved():
    old = table()
    new = {"low": ideal(53), "high": old["high"]}
    with pytest.raises(TableError, match="reference code moved from 54 to 53"):
        compare_tables(old, new)


def test_compare_command(tmp_path, capsys):
    committed, rebuilt = tmp_path / "committed.json", tmp_path / "rebuilt.json"
    write_table(committed, table())
    write_table(rebuilt, {"low": table()["low"], "high": shifted(ideal(9), 12, 1.002)})
    assert main(["compare", str(committed), str(committed)]) == 0
    assert "ratio_diff_low_pct = 0.0000" in capsys.readouterr().out
    assert main(["compare", str(committed), str(rebuilt)]) == 1
    assert "code 12" in capsys.readouterr().err


# trim

def test_trim_known_answers():
    ratios = table()
    assert trim_code(ratios, "high", 9, 100e3, 1e6) == 54
    assert trim_code(ratios, "high", 9, 100e3, 100e3) == 9
    assert trim_code(ratios, "low", 54, 98e3, 10e3) == 9
    assert trim_code(ratios, "low", 54, 98e3, 100e3) == 54
    assert trim_code(ratios, "low", 54, 90e3, 100e3) == 56
    assert trim_code(ratios, "low", 54, 110e3, 100e3) == 52
    assert trim_code(ratios, "high", 9, 100e3, 1e9) == 63
    assert trim_code(ratios, "high", 9, 100e3, 1.0) == 0
    assert trim_code(ratios, "high", 9, 100e3, 1e6, digest=DIGEST) == 54


def test_trim_each_target_from_one_measurement():
    # A part 2.4 % low everywhere gives 97.6 kHz at high code 9 and 102.7 kHz at 10.
    ratios = table()
    part = [97.6e3 * STEP ** (code - 9) for code in range(64)]
    code_100k = trim_code(ratios, "high", 9, part[9], 100e3)
    assert code_100k == 9
    assert part[10] == pytest.approx(102.7e3, rel=1e-3)

    # one offset from 100 kHz reused at 1 MHz misses by 4.5 %
    offset = code_100k - 9
    assert part[54 + offset] / 1e6 - 1 == pytest.approx(-0.045, abs=0.001)

    code_1m = trim_code(ratios, "high", 9, part[9], 1e6)
    assert code_1m == 55
    assert abs(part[code_1m] / 1e6 - 1) < 0.01


def test_tie_goes_to_lower_code():
    ratios = {"low": ideal(54, step=2.0), "high": ideal(9, step=2.0)}
    target = 100e3 * math.sqrt(2.0 * 4.0)
    assert trim_code(ratios, "high", 9, 100e3, target) == 10
    candidates = [(10, 100e3 * 2.0), (11, 100e3 * 4.0)]
    assert nearest_code(candidates, target) == 10
    assert nearest_code(candidates[::-1], target) == 10


def test_nearest_code_in_both_orders():
    candidates = [(20, 95e3), (21, 101e3)]
    assert nearest_code(candidates, 100e3) == 21
    assert nearest_code(candidates[::-1], 100e3) == 21
    candidates = [(20, 99e3), (21, 105e3)]
    assert nearest_code(candidates, 100e3) == 20
    assert nearest_code(candidates[::-1], 100e3) == 20


def test_trim_wrong_reference_code():
    with pytest.raises(TrimError, match="reference is code 9"):
        trim_code(table(), "high", 10, 100e3, 100e3)
    with pytest.raises(TrimError, match="reference is code 54"):
        trim_code(table(), "low", 9, 100e3, 100e3)


def test_trim_stale_digest():
    stale = hashlib.sha256(b"older netlists").hexdigest()
    with pytest.raises(TableError, match="stale"):
        trim_code(table(), "high", 9, 100e3, 100e3, digest=stale)


@pytest.mark.parametrize("arguments, message", [
    (("high", 9, 0.0, 100e3), "measured_fc"),
    (("high", 9, -100e3, 100e3), "measured_fc"),
    (("high", 9, float("nan"), 100e3), "measured_fc"),
    (("high", 9, 100e3, 0.0), "target_fc"),
    (("high", 9, 100e3, float("inf")), "target_fc"),
    (("high", 9, "100e3", 100e3), "measured_fc"),
    (("high", 64, 100e3, 100e3), "outside"),
    (("high", -1, 100e3, 100e3), "outside"),
    (("high", True, 100e3, 100e3), "integer"),
    (("middle", 9, 100e3, 100e3), "range"),
])
def test_trim_bad_arguments(arguments, message):
    with pytest.raises(TrimError, match=message):
        trim_code(table(), *arguments)


def test_trim_needs_loaded_table():
    with pytest.raises(TrimError, match="load_table"):
        trim_code({"high": {"reference_code": 9}}, "high", 9, 100e3, 100e3)


@pytest.mark.parametrize("cutoffs, message", [
    ([1e5] * 63, "63 entries"),
    ([1e5 * STEP ** code for code in range(63)] + [float("nan")], "positive finite"),
    ([1e5 * STEP ** code for code in range(63)] + ["1e5"], "positive finite"),
    ([1e5 * STEP ** code for code in range(63)] + [1e5], "not increasing"),
])
def test_range_from_garbled_cutoffs(cutoffs, message):
    with pytest.raises(TableError, match=message):
        range_from_cutoffs(cutoffs, 9, "tt", DIGEST)


# tables at the test temperature

def warm_and_cold():
    return {-40: {"low": ideal(54, step=1.06), "high": ideal(9, step=1.06)},
            27: {"low": ideal(54, step=1.05), "high": ideal(9, step=1.05)},
            85: {"low": ideal(54, step=1.04), "high": ideal(9, step=1.04)}}


def test_table_at_a_table_temperature_is_that_table():
    tables = warm_and_cold()
    assert table_at(tables, -40)["high"].ratios == tables[-40]["high"].ratios
    assert table_at(tables, 85)["low"].ratios == tables[85]["low"].ratios


def test_table_between_temperatures_is_interpolated_on_a_log_scale():
    tables = warm_and_cold()
    halfway = table_at(tables, -6.5)["high"]
    assert halfway.ratios[9] == 1.0
    assert halfway.ratios[10] == pytest.approx(math.sqrt(1.06 * 1.05), rel=1e-12)
    assert halfway.ratios[0] == pytest.approx(math.sqrt(1.06 ** -9 * 1.05 ** -9), rel=1e-12)
    # a cold part trimmed from the cold table, not the typical one
    assert trim_code(table_at(tables, -40), "high", 9, 100e3, 1e6) == 9 + round(math.log(10) / math.log(1.06))
    assert trim_code(table_at(tables, 27), "high", 9, 100e3, 1e6) == 9 + round(math.log(10) / math.log(1.05))


def test_table_at_fails_outside_the_span_or_on_garbage():
    tables = warm_and_cold()
    for temperature in (-41, 86):
        with pytest.raises(TrimError, match="outside"):
            table_at(tables, temperature)
    for temperature in (float("nan"), "27", True, None):
        with pytest.raises(TrimError):
            table_at(tables, temperature)
    with pytest.raises(TrimError):
        table_at({}, 27)


def test_tables_must_share_reference_and_netlists():
    tables = warm_and_cold()
    tables[85]["high"] = ideal(10, step=1.04)
    with pytest.raises(TableError, match="high"):
        table_at(tables, 27)
    tables = warm_and_cold()
    tables[-40]["low"] = ideal(54, step=1.06, digest=hashlib.sha256(b"other").hexdigest())
    with pytest.raises(TableError, match="low"):
        table_at(tables, 27)
