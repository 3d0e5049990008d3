"""Ratio table and production trim of the fine code."""

import argparse
import hashlib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from thule_biquad.law import FRACTION_MAX, FRACTION_MIN, scaled_word, word_value

CODES = 64
RANGES = ("low", "high")
TIE_TOLERANCE = 1e-12


class TableError(ValueError):
    """The ratio table is missing, garbled, stale or moved."""


class TrimError(ValueError):
    """The trim cannot be computed from the arguments given."""


@dataclass(frozen=True)
class RangeTable:
    reference_code: int
    corner: str
    digest: str
    ratios: tuple


# Digest

def netlist_text(text):
    """A netlist's text without its comment lines, blank lines and spacing.

    Lines that start with * (SPICE) or # (the law's CSV) are dropped, and every
    run of blanks becomes one space. An inline comment still counts.
    """
    lines = (" ".join(line.split()) for line in text.splitlines())
    return "".join(f"{line}\n" for line in lines if line and line[0] not in "*#")


def netlist_digest(paths):
    """sha256 over the netlists' text without comments and spacing, in the order given.

    Each file adds the length of its text and the text, so the digest does not
    depend on where the files lie. The caller keeps the order fixed.
    """
    paths = [Path(path) for path in paths]
    if not paths:
        raise TableError("no netlists to digest")
    digest = hashlib.sha256()
    for path in paths:
        if not path.is_file():
            raise TableError(f"{path}: no such netlist")
        content = netlist_text(path.read_text()).encode()
        if not content:
            raise TableError(f"{path}: no netlist lines")
        digest.update(len(content).to_bytes(8, "big"))
        digest.update(content)
    return digest.hexdigest()


# Validation

def _code(value, name, error=TableError):
    if isinstance(value, bool) or not isinstance(value, int):
        raise error(f"{name}: not an integer code ({value!r})")
    if not 0 <= value < CODES:
        raise error(f"{name}: code {value} is outside 0..{CODES - 1}")
    return value


def _range_table(rng, entry):
    if not isinstance(entry, dict):
        raise TableError(f"{rng}: expected an object, got {type(entry).__name__}")
    expected = {"reference_code", "corner", "digest", "ratios"}
    missing = expected - entry.keys()
    if missing:
        raise TableError(f"{rng}: missing {', '.join(sorted(missing))}")
    unknown = entry.keys() - expected
    if unknown:
        raise TableError(f"{rng}: unknown field {', '.join(sorted(unknown))}")

    reference = _code(entry["reference_code"], f"{rng}.reference_code")
    corner = entry["corner"]
    if not isinstance(corner, str) or not corner:
        raise TableError(f"{rng}.corner: expected a corner name, got {corner!r}")
    digest = entry["digest"]
    if not isinstance(digest, str) or len(digest) != 64 or any(c not in "0123456789abcdef" for c in digest):
        raise TableError(f"{rng}.digest: expected 64 lower-case hex digits, got {digest!r}")

    ratios = entry["ratios"]
    if not isinstance(ratios, (list, tuple)):
        raise TableError(f"{rng}.ratios: expected a list, got {type(ratios).__name__}")
    if len(ratios) != CODES:
        raise TableError(f"{rng}.ratios: {len(ratios)} entries, expected {CODES}")
    for code, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
            raise TableError(f"{rng}.ratios[{code}]: not a number ({ratio!r})")
        if not math.isfinite(ratio) or ratio <= 0:
            raise TableError(f"{rng}.ratios[{code}]: must be positive and finite, got {ratio!r}")
    if abs(ratios[reference] - 1) > 1e-12:
        raise TableError(f"{rng}.ratios[{reference}]: the reference code's ratio is {ratios[reference]!r}, not 1")
    for code in range(CODES - 1):
        if ratios[code + 1] <= ratios[code]:
            raise TableError(f"{rng}.ratios: not increasing from code {code} ({ratios[code]!r}) "
                             f"to {code + 1} ({ratios[code + 1]!r})")
    return RangeTable(reference, corner, digest, tuple(float(ratio) for ratio in ratios))


def _table(data):
    if not isinstance(data, dict):
        raise TableError(f"ratio table: expected an object, got {type(data).__name__}")
    ranges = data.get("ranges")
    if not isinstance(ranges, dict):
        raise TableError("ratio table: no 'ranges' object")
    missing = [rng for rng in RANGES if rng not in ranges]
    if missing:
        raise TableError(f"ratio table: range {', '.join(missing)} missing")
    unknown = ranges.keys() - set(RANGES)
    if unknown:
        raise TableError(f"ratio table: unknown range {', '.join(sorted(unknown))}")
    return {rng: _range_table(rng, ranges[rng]) for rng in RANGES}


# Table files

def range_from_cutoffs(cutoffs, reference_code, corner, digest):
    """A RangeTable from the 64 simulated cutoffs of one range."""
    cutoffs = list(cutoffs)
    if len(cutoffs) != CODES:
        raise TableError(f"cutoffs: {len(cutoffs)} entries, expected {CODES}")
    for code, value in enumerate(cutoffs):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"cutoffs[{code}]: must be a positive finite number, got {value!r}")
    reference_code = _code(reference_code, "reference_code")
    reference = float(cutoffs[reference_code])
    entry = {"reference_code": reference_code, "corner": corner, "digest": digest,
             "ratios": [float(value) / reference for value in cutoffs]}
    return _range_table("cutoffs", entry)


def write_table(path, ranges, note=None):
    """Write a ratio table. ranges maps 'low' and 'high' to RangeTable."""
    data = {}
    if note is not None:
        data["note"] = str(note)
    data["ranges"] = {
        rng: {"reference_code": ranges[rng].reference_code, "corner": ranges[rng].corner,
              "digest": ranges[rng].digest, "ratios": list(ranges[rng].ratios)}
        for rng in RANGES if rng in ranges
    }
    _table(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_table(path):
    """Read and check a ratio table. Returns a dict from range name to RangeTable."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such ratio table")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    try:
        return _table(data)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def compare_tables(old, new, tolerance_pct=0.1):
    """Check a rebuilt table against the committed one.

    Raises TableError when a range's reference code or corner moved, or any ratio
    differs by more than tolerance_pct. Returns the largest difference in % by range.
    """
    problems = []
    worst = {}
    for rng in RANGES:
        before, after = old[rng], new[rng]
        if before.reference_code != after.reference_code:
            problems.append(f"{rng}: reference code moved from {before.reference_code} to {after.reference_code}")
        if before.corner != after.corner:
            problems.append(f"{rng}: corner changed from {before.corner} to {after.corner}")
        differences = [100 * (b / a - 1) for a, b in zip(before.ratios, after.ratios)]
        worst[rng] = max(differences, key=abs)
        for code, difference in enumerate(differences):
            if abs(difference) > tolerance_pct:
                problems.append(f"{rng}: code {code} ratio moved {difference:+.3f} %")
    if problems:
        raise TableError("rebuilt ratio table differs: " + "; ".join(problems))
    return worst


# Tables at the test temperature

def table_at(tables, temperature):
    """The ratio table at a test temperature, from tables made at several.

    tables maps a temperature in C to a table from load_table. Between two of
    them each ratio is interpolated linearly in temperature on a log scale, so
    every range keeps its reference code at 1 and stays increasing. The tables
    must share their reference codes and digests, and the temperature must lie
    within their span.
    """
    if not isinstance(tables, dict) or not tables:
        raise TrimError("no ratio tables to choose from")
    temperature = _number(temperature, "temperature")
    known = sorted(tables)
    for rng in RANGES:
        references = {tables[t][rng].reference_code for t in known}
        digests = {tables[t][rng].digest for t in known}
        if len(references) != 1 or len(digests) != 1:
            raise TableError(f"{rng}: the ratio tables disagree on their reference code or netlists")
    if not known[0] <= temperature <= known[-1]:
        raise TrimError(f"temperature {temperature:g} C is outside the tables' {known[0]:g} to {known[-1]:g} C")
    upper = next(t for t in known if t >= temperature)
    lower = max(t for t in known if t <= temperature)
    if upper == lower:
        return dict(tables[lower])
    weight = (temperature - lower) / (upper - lower)
    result = {}
    for rng in RANGES:
        low, high = tables[lower][rng], tables[upper][rng]
        ratios = tuple(math.exp((1 - weight) * math.log(a) + weight * math.log(b))
                       for a, b in zip(low.ratios, high.ratios))
        corner = f"{low.corner} to {high.corner} at {temperature:g} C"
        result[rng] = RangeTable(low.reference_code, corner, low.digest, ratios)
    return result


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{name}: not a finite number ({value!r})")
    return float(value)


# Trim

def nearest_code(candidates, target_fc):
    """The code whose cutoff is nearest target_fc in log distance.

    candidates holds (code, cutoff) pairs in any order. Distances within
    TIE_TOLERANCE of each other are a tie, which goes to the lower code.
    """
    best = None
    for code, fc in candidates:
        distance = abs(math.log(fc / target_fc))
        if best is None or distance < best[1] - TIE_TOLERANCE or (
                abs(distance - best[1]) <= TIE_TOLERANCE and code < best[0]):
            best = (code, distance)
    if best is None:
        raise TrimError("no candidate codes")
    return best[0]


def _frequency(value, name):
    value = _number(value, name)
    if value <= 0:
        raise TrimError(f"{name}: must be positive and finite, got {value!r}")
    return value


def predicted_cutoffs(table, rng, measured_code, measured_fc):
    """Cutoff at every code predicted from one measurement at measured_code."""
    ratios = table[rng].ratios
    return [measured_fc * ratio / ratios[measured_code] for ratio in ratios]


def _checked_table(table, rng, digest):
    if rng not in RANGES:
        raise TrimError(f"range {rng!r} is not one of {', '.join(RANGES)}")
    if not isinstance(table, dict) or rng not in table or not isinstance(table[rng], RangeTable):
        raise TrimError(f"no {rng} range in the ratio table; read it with load_table")
    entry = table[rng]
    if digest is not None and digest != entry.digest:
        raise TableError(f"{rng} ratio table is stale: its digest {entry.digest[:12]}... "
                         f"does not match the netlists' {str(digest)[:12]}...")
    return entry


def _checked_range(table, rng, measured_code, measured_fc, digest):
    entry = _checked_table(table, rng, digest)
    measured_code = _code(measured_code, "measured_code", TrimError)
    if measured_code != entry.reference_code:
        raise TrimError(f"cutoff measured at {rng} code {measured_code}, "
                        f"but the table's reference is code {entry.reference_code}")
    return measured_code, _frequency(measured_fc, "measured_fc")


def trim_code(table, rng, measured_code, measured_fc, target_fc, digest=None):
    """Fine code whose predicted cutoff is nearest target_fc, written with zero trim offset.

    The cutoff must have been measured at the table's reference code for that
    range. When digest is given it must match the table's, which catches a table
    made from other netlists. Run it once for each target: one offset found at
    100 kHz and reused at another setting rounds twice.
    """
    measured_code, measured_fc = _checked_range(table, rng, measured_code, measured_fc, digest)
    target_fc = _frequency(target_fc, "target_fc")

    predicted = predicted_cutoffs(table, rng, measured_code, measured_fc)
    return nearest_code(enumerate(predicted), target_fc)


# Trim with a fraction

def _words(words):
    if not isinstance(words, (list, tuple)) or len(words) != CODES:
        count = len(words) if isinstance(words, (list, tuple)) else type(words).__name__
        raise TrimError(f"law words: expected {CODES} (man, exp) pairs, got {count}")
    checked = []
    for code, word in enumerate(words):
        if not isinstance(word, (list, tuple)) or len(word) != 2:
            raise TrimError(f"law word {code}: expected (man, exp), got {word!r}")
        for value, name, low, high in ((word[0], "man", 1, 255), (word[1], "exp", 0, 7)):
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise TrimError(f"law word {code}: {name} must be an integer from {low} to {high}, got {value!r}")
        checked.append((word[0], word[1]))
    for code in range(1, CODES):
        if word_value(*checked[code]) <= word_value(*checked[code - 1]):
            raise TrimError(f"law words {code - 1} and {code} ({checked[code - 1]} and {checked[code]}) "
                            f"do not rise in value")
    return checked


def _fraction(value):
    if isinstance(value, bool) or not isinstance(value, int) or not FRACTION_MIN <= value <= FRACTION_MAX:
        raise TrimError(f"fraction must be an integer from {FRACTION_MIN} to {FRACTION_MAX}, got {value!r}")
    return value


def _scaled_value(word, fraction):
    man, exp, _ = scaled_word(*word, fraction)
    return word_value(man, exp)


def _setting_cutoff(cutoffs, words, code, fraction):
    if fraction == 0:
        return cutoffs[code]
    if fraction > 0:
        lower = min(code, CODES - 2)
    else:
        lower = max(code - 1, 0)
    upper = lower + 1
    slope = (math.log(cutoffs[upper] / cutoffs[lower])
             / math.log(word_value(*words[upper]) / word_value(*words[lower])))
    step = math.log(_scaled_value(words[code], fraction) / word_value(*words[code]))
    return cutoffs[code] * math.exp(step * slope)


def predicted_cutoff(table, words, rng, measured_code, measured_fc, code, fraction):
    """Cutoff predicted at a fine code and trim fraction from one measurement at measured_code.

    The fraction scales the code's DAC word, and its effect on the cutoff is read
    on a log scale from the table between the code and its neighbour on the
    fraction's side (code and code + 1 for a positive fraction, code - 1 and code
    for a negative one). Codes 0 and 63 use the pair inside the range. The rounding
    and clipping of the scaled word are those of biquad_ctrl.
    """
    measured_code, measured_fc = _checked_range(table, rng, measured_code, measured_fc, None)
    words = _words(words)
    code = _code(code, "code", TrimError)
    fraction = _fraction(fraction)
    cutoffs = predicted_cutoffs(table, rng, measured_code, measured_fc)
    return _setting_cutoff(cutoffs, words, code, fraction)


def nearest_setting(candidates, target_fc):
    """The (code, fraction) whose cutoff is nearest target_fc in log distance.

    candidates holds (code, fraction, cutoff) in any order. Every candidate within
    TIE_TOLERANCE of the nearest is a tie, which goes to the smaller |fraction|,
    then the lower code, then the lower fraction.
    """
    distances = [(abs(math.log(fc / target_fc)), code, fraction) for code, fraction, fc in candidates]
    if not distances:
        raise TrimError("no candidate settings")
    nearest = min(distance for distance, _, _ in distances)
    tied = [(abs(fraction), code, fraction) for distance, code, fraction in distances
            if distance <= nearest + TIE_TOLERANCE]
    _, code, fraction = min(tied)
    return code, fraction


def trim_setting(table, words, rng, measured_code, measured_fc, target_fc, digest=None):
    """Fine code and trim fraction whose predicted cutoff is nearest target_fc.

    words are the law's (man, exp) by code. The checks on the table and the
    measurement are those of trim_code. All 64 codes with all 32 fractions are
    searched, so a target beyond either end gets the end code and end fraction.
    """
    measured_code, measured_fc = _checked_range(table, rng, measured_code, measured_fc, digest)
    target_fc = _frequency(target_fc, "target_fc")
    words = _words(words)

    cutoffs = predicted_cutoffs(table, rng, measured_code, measured_fc)
    candidates = [(code, fraction, _setting_cutoff(cutoffs, words, code, fraction))
                  for code in range(CODES) for fraction in range(FRACTION_MIN, FRACTION_MAX + 1)]
    return nearest_setting(candidates, target_fc)


def retrim_setting(table, words, rng, measured_setting, measured_fc, target_fc, digest=None):
    """Fine code and trim fraction nearest target_fc, from a cutoff measured at a trimmed setting.

    The second step of the trim with a fraction: the part is measured again at
    the (code, fraction) that trim_setting returned, and every setting is
    predicted from that measurement with the same table. Near the target the
    table's ratios drift far less over process than between the reference code
    and a target a decade away.
    """
    entry = _checked_table(table, rng, digest)
    if not isinstance(measured_setting, tuple) or len(measured_setting) != 2:
        raise TrimError(f"measured_setting: expected (code, fraction), got {measured_setting!r}")
    code = _code(measured_setting[0], "measured code", TrimError)
    fraction = _fraction(measured_setting[1])
    measured_fc = _frequency(measured_fc, "measured_fc")
    target_fc = _frequency(target_fc, "target_fc")
    words = _words(words)

    ratios = list(entry.ratios)
    scale = measured_fc / _setting_cutoff(ratios, words, code, fraction)
    candidates = [(c, f, scale * _setting_cutoff(ratios, words, c, f))
                  for c in range(CODES) for f in range(FRACTION_MIN, FRACTION_MAX + 1)]
    return nearest_setting(candidates, target_fc)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thule_biquad.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    digest = commands.add_parser("digest", help="print the digest of netlists, in the order given")
    digest.add_argument("netlists", nargs="+")
    compare = commands.add_parser("compare", help="compare a rebuilt ratio table with the committed one")
    compare.add_argument("committed")
    compare.add_argument("rebuilt")
    compare.add_argument("--tolerance-pct", type=float, default=0.1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "digest":
            print(netlist_digest(arguments.netlists))
        else:
            worst = compare_tables(load_table(arguments.committed), load_table(arguments.rebuilt),
                                   arguments.tolerance_pct)
            for rng in RANGES:
                print(f"ratio_diff_{rng}_pct = {worst[rng]:.4f}")
    except (TableError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
