"""Reference of the start-up calibration's search: both passes, the correction, and the code and fraction it writes."""

import re
from pathlib import Path
from typing import NamedTuple

from thule_biquad.law import FRACTION_MAX, FRACTION_MIN, scaled_word, word_value

CODES = 64
INDEX_BITS = 10
INDICES = 1 << INDEX_BITS
CORRECTION_MIN = -64
CORRECTION_MAX = 63
CORRECTION_SCALE = 256


class CalibrationError(ValueError):
    """The calibration cannot be computed from the arguments given."""


class Target(NamedTuple):
    label: str
    high: bool
    nominal_code: int
    replica_high: bool


# Target 1 runs the replica in its high range and the others in the low range,
# so the replica's integration stays inside its swing at every target.
TARGETS = (
    Target("1 MHz", True, 54, False),
    Target("100 kHz, high range", True, 7, True),
    Target("100 kHz, low range", False, 55, False),
    Target("10 kHz", False, 9, False),
)


class Search(NamedTuple):
    first_not_below: int
    first_above: int

    @property
    def failed(self):
        return self.first_not_below == 0 or self.first_above == INDICES


class Outcome(NamedTuple):
    done: bool
    reason: str
    search: Search
    twice_word: int | None = None
    base_code: int | None = None
    correction: int | None = None
    corrected: int | None = None
    code: int | None = None
    fraction: int | None = None
    high: bool | None = None
    cal_code: int | None = None


# Candidate words

def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise CalibrationError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return value


def index_word(index):
    """The DAC word (man, exp) of candidate index J: exponent J[9:7], mantissa 128 + J[6:0]."""
    index = _integer(index, "index", 0, INDICES - 1)
    return 128 + (index & 0x7F), index >> 7


def index_value(index):
    return word_value(*index_word(index))


# Search

def classify(decision):
    """'above', 'below' or 'tie' from the direct and swapped comparator decisions (d1, d2)."""
    try:
        direct, swapped = decision
    except (TypeError, ValueError):
        raise CalibrationError(f"a decision is (d1, d2), got {decision!r}") from None
    for value in (direct, swapped):
        if value not in (0, 1):
            raise CalibrationError(f"a comparator decision is 0 or 1, got {value!r}")
    if direct and not swapped:
        return "above"
    if swapped and not direct:
        return "below"
    return "tie"


def approximate(predicate):
    """Ten-step successive approximation: the smallest index whose predicate is true.

    Bits 9 down to 0 are tried in turn and a bit is kept when the predicate is false
    at the trial, so the register ends on the largest index found false, and the
    result is one above it. When every trial is true the result is 0.
    """
    result = 0
    found = False
    for bit in reversed(range(INDEX_BITS)):
        trial = result | 1 << bit
        if not predicate(trial):
            result = trial
            found = True
    return result + 1 if found else 0


def search(decide):
    """Both passes against decide(index) -> (d1, d2).

    The first pass finds the smallest index not decided below (a tie is not
    below), the second the smallest index decided above (a tie is not above).
    """
    first_not_below = approximate(lambda index: classify(decide(index)) != "below")
    if first_not_below == 0:
        return Search(0, INDICES)
    first_above = approximate(lambda index: classify(decide(index)) == "above")
    return Search(first_not_below, first_above)


def twice_word(found):
    """W(F_L - 1) + W(F_H): the largest word decided below plus the smallest decided above."""
    if found.failed:
        raise CalibrationError(f"the search ended at a range end: {found}")
    return index_value(found.first_not_below - 1) + index_value(found.first_above)


# Correction

def checked_law(law):
    try:
        words = [tuple(word) for word in law]
    except TypeError:
        raise CalibrationError(f"the law must list (man, exp) by code, got {law!r}") from None
    if len(words) != CODES:
        raise CalibrationError(f"the law must hold {CODES} words, got {len(words)}")
    for code, word in enumerate(words):
        if len(word) < 2:
            raise CalibrationError(f"law word {code}: expected (man, exp), got {word!r}")
        _integer(word[0], f"law word {code} man", 128, 255)
        _integer(word[1], f"law word {code} exp", 0, 7)
    return [word[:2] for word in words]


def checked_table(table):
    """The correction table as four rows (one per target) of 64 signed entries."""
    try:
        rows = [list(row) for row in table]
    except TypeError:
        raise CalibrationError("the correction table must hold one row per target") from None
    if len(rows) != len(TARGETS):
        raise CalibrationError(f"the correction table must hold {len(TARGETS)} rows, got {len(rows)}")
    for target, row in enumerate(rows):
        if len(row) != CODES:
            raise CalibrationError(f"correction row {target} must hold {CODES} entries, got {len(row)}")
        for code, value in enumerate(row):
            _integer(value, f"correction of target {target} code {code}", CORRECTION_MIN, CORRECTION_MAX)
    return rows


def checked_target(target):
    return _integer(target, "target", 0, len(TARGETS) - 1)


def base_code(twice, law):
    """The largest fine code whose law word is at most half of twice, or 0 when none is."""
    law = checked_law(law)
    codes = [code for code, word in enumerate(law) if 2 * word_value(*word) <= twice]
    return max(codes) if codes else 0


def corrected_word(twice, correction):
    """twice * (256 + correction) / 256, rounded half up."""
    _integer(correction, "correction", CORRECTION_MIN, CORRECTION_MAX)
    return (twice * (CORRECTION_SCALE + correction) + CORRECTION_SCALE // 2) // CORRECTION_SCALE


# Conversion

def setting_value(law, code, fraction):
    man, exp, _ = scaled_word(*law[code], fraction)
    return word_value(man, exp)


def nearer_low(twice, low, high):
    """True when low is at least as near twice / 2 as high in log distance: twice^2 <= 4 low high.

    Either may be None where no candidate lies on its side.
    """
    if low is None and high is None:
        raise CalibrationError("no candidate on either side")
    if high is None:
        return True
    if low is None:
        return False
    return twice * twice <= 4 * low * high


def nearest_setting(twice, law):
    """The (code, fraction) whose scaled word is nearest twice / 2 in log distance, and whether it is a range end.

    With lo the largest candidate value at most twice / 2 and hi the smallest
    above, lo is taken when twice^2 <= 4 lo hi. Among the settings of one value
    the smallest |fraction| wins, then the lower code, then the lower fraction.
    The word of code 0 with fraction -16 and that of code 63 with fraction 15 are
    the range ends.
    """
    law = checked_law(law)
    _integer(twice, "twice the target word", 1, 1 << 20)
    candidates = sorted((abs(fraction), code, fraction, setting_value(law, code, fraction))
                        for code in range(CODES) for fraction in range(FRACTION_MIN, FRACTION_MAX + 1))
    lower = [entry for entry in candidates if 2 * entry[3] <= twice]
    upper = [entry for entry in candidates if 2 * entry[3] > twice]
    # max and min keep the first of equal values, which the sort made the preferred one
    low = max(lower, key=lambda entry: entry[3], default=None)
    high = min(upper, key=lambda entry: entry[3], default=None)
    low_value = None if low is None else low[3]
    high_value = None if high is None else high[3]
    chosen = low if nearer_low(twice, low_value, high_value) else high
    ends = {setting_value(law, 0, FRACTION_MIN), setting_value(law, CODES - 1, FRACTION_MAX)}
    return chosen[1], chosen[2], chosen[3] in ends


def calibrate(decide, target, law, table):
    """The whole calibration of one target against decide(index) -> (d1, d2).

    Returns an Outcome whose code and fraction are the setting found, and whose
    cal_code (the code less the target's nominal code) and fraction go into the
    calibration register of the target's range when done is True.
    """
    target = checked_target(target)
    law = checked_law(law)
    table = checked_table(table)
    found = search(decide)
    if found.failed:
        return Outcome(False, "range end of the search", found)
    twice = twice_word(found)
    code0 = base_code(twice, law)
    correction = table[target][code0]
    corrected = corrected_word(twice, correction)
    code, fraction, end = nearest_setting(corrected, law)
    details = dict(twice_word=twice, base_code=code0, correction=correction, corrected=corrected,
                   code=code, fraction=fraction, high=TARGETS[target].high,
                   cal_code=code - TARGETS[target].nominal_code)
    if end:
        return Outcome(False, "range end of the conversion", found, **details)
    return Outcome(True, "done", found, **details)


# Comparator model

def comparator(threshold, offset=0.0):
    """decide(index) of a comparator that sees the candidate word's value against threshold.

    The direct decision is 1 when value - threshold + offset > 0 and the swapped
    one when threshold - value + offset > 0, so inside |offset| both decisions
    take the offset's sign and the pair is a tie.
    """
    def decide(index):
        difference = index_value(index) - threshold
        return int(difference + offset > 0), int(offset - difference > 0)
    return decide


# Normal operation

def applied_word(law, fine, trim, trim_fraction, cal_code, cal_fraction):
    """(man, exp, sat) of normal operation with a trim and a calibration on the setting's range."""
    law = checked_law(law)
    _integer(fine, "fine code", 0, CODES - 1)
    _integer(trim, "trim code", -64, 63)
    _integer(cal_code, "calibration code", -64, 63)
    _integer(trim_fraction, "trim fraction", FRACTION_MIN, FRACTION_MAX)
    _integer(cal_fraction, "calibration fraction", FRACTION_MIN, FRACTION_MAX)
    total = fine + trim + cal_code
    code = min(max(total, 0), CODES - 1)
    man, exp, clipped = scaled_word(*law[code], trim_fraction + cal_fraction, wide=True)
    return man, exp, code != total or clipped


# Correction table files

ENTRY = re.compile(r"\{\s*2'd(\d+)\s*,\s*6'd(\d+)\s*\}\s*:\s*cal_correction\s*=\s*(-?)\s*7'sd(\d+)\s*;")


def read_correction(path):
    """The four rows of a correction include, one case entry a line as correction_include writes them."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such file")
    rows = [[None] * CODES for _ in TARGETS]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = ENTRY.search(line)
        if not match:
            continue
        target, code, sign, size = int(match[1]), int(match[2]), match[3], int(match[4])
        if target >= len(TARGETS) or code >= CODES or rows[target][code] is not None:
            raise CalibrationError(f"{path}:{number}: entry out of place: {line.strip()}")
        rows[target][code] = -size if sign else size
    missing = sum(value is None for row in rows for value in row)
    if missing:
        raise CalibrationError(f"{path}: {missing} of {len(TARGETS) * CODES} entries missing")
    return checked_table(rows)


def correction_include(table, title):
    """SystemVerilog text of cal_correction(target, code) for a table."""
    rows = checked_table(table)
    lines = [f"// {title}\n",
             "function automatic logic signed [6:0] cal_correction(input logic [1:0] target, input logic [5:0] code);\n",
             "  case ({target, code})\n"]
    for target, row in enumerate(rows):
        for code, value in enumerate(row):
            text = f"-7'sd{-value}" if value < 0 else f"7'sd{value}"
            lines.append(f"    {{2'd{target}, 6'd{code}}}: cal_correction = {text};\n")
    lines += ["    default: cal_correction = 7'sd0;\n", "  endcase\n", "endfunction\n"]
    return "".join(lines)
