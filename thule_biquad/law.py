"""Fine law: the DAC word for each fine code, chosen from simulated OTA Gm."""

import argparse
import csv
import math
import shlex
import sys
from pathlib import Path

CODES = 64
RATIO = 1.052
ANCHOR_CODE = 54
ANCHOR_GM = 133e-6
COMMAND = "python3 -m thule_biquad.law"


FRACTION_MIN = -16
FRACTION_MAX = 15
FRACTION_SCALE = 256

# The sum of a trim fraction and a calibration fraction, which the
# calibration's reference (thule_biquad.calibration) scales by.
WIDE_FRACTION_MIN = -32
WIDE_FRACTION_MAX = 31


class LawError(ValueError):
    """The fine law cannot be built from the candidates given."""


# Fraction

def scaled_word(man, exp, fraction, wide=False):
    """The DAC word (man, exp, clipped) that biquad_ctrl puts out for a law word and a trim fraction.

    The mantissa is scaled by (256 + fraction) / 256 and rounded half up. A
    result above 255 is halved and the exponent raised; one below 128 is doubled
    and the exponent lowered. At exponent 7 a result above 255 clips to 255, and
    at exponent 0 a result below 128 stays as it is, since the DAC takes any
    mantissa. clipped is True only for the clip at exponent 7. The fraction is
    one trim fraction (-16 to 15), or with wide set the sum of a trim and a
    calibration fraction (-32 to 31).
    """
    low_fraction, high_fraction = (WIDE_FRACTION_MIN, WIDE_FRACTION_MAX) if wide else (FRACTION_MIN, FRACTION_MAX)
    for value, name, low, high in ((man, "man", 0, 255), (exp, "exp", 0, 7),
                                   (fraction, "fraction", low_fraction, high_fraction)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise LawError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    product = man * (FRACTION_SCALE + fraction)
    scaled = (product + 128) >> 8
    if scaled > 255:
        if exp == 7:
            return 255, 7, True
        return (product + 256) >> 9, exp + 1, False
    if scaled < 128 and exp > 0:
        return (product + 64) >> 7, exp - 1, False
    return scaled, exp, False


def word_value(man, exp):
    """Tail current of a DAC word in units of the smallest mantissa step at exponent 0."""
    return man * 2 ** exp


# Candidates

def _word(entry, index):
    try:
        man, exp, gm = entry
    except (TypeError, ValueError):
        raise LawError(f"candidate {index}: expected (man, exp, gm), got {entry!r}") from None
    for value, name, low, high in ((man, "man", 128, 255), (exp, "exp", 0, 7)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise LawError(f"candidate {index}: {name} must be an integer from {low} to {high}, got {value!r}")
    if isinstance(gm, bool) or not isinstance(gm, (int, float)) or not math.isfinite(gm) or gm <= 0:
        raise LawError(f"candidate {index}: gm must be positive and finite, got {gm!r}")
    return man, exp, float(gm)


def read_candidates(path):
    """Read candidate words from a CSV with the columns man, exp and gm (in S)."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise LawError(f"{path}: empty")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"man", "exp", "gm"} <= set(reader.fieldnames):
        raise LawError(f"{path}: header must name man, exp and gm, got {reader.fieldnames}")
    candidates = []
    for number, row in enumerate(reader, start=2):
        try:
            candidates.append((int(row["man"]), int(row["exp"]), float(row["gm"])))
        except (TypeError, ValueError):
            raise LawError(f"{path}: row {number} is not numbers: {row}") from None
    if not candidates:
        raise LawError(f"{path}: no candidate rows")
    return candidates


# Law

def choose_words(candidates, ratio=RATIO, anchor_code=ANCHOR_CODE, anchor_gm=None):
    """Pick for every fine code the candidate word nearest its Gm target.

    The target of code k is anchor_gm * ratio^(k - anchor_code), with anchor_gm
    133 uS unless given. Nearness is log distance, and a tie goes to the lower Gm.
    Returns the 64 chosen (man, exp, gm) and the worst law error in % (largest
    magnitude). Raises when a target lies more than half a step beyond the
    candidates, or when the chosen words do not rise strictly in Gm.
    """
    words = [_word(entry, index) for index, entry in enumerate(candidates)]
    if not words:
        raise LawError("no candidates")
    if len({(man, exp) for man, exp, _ in words}) != len(words):
        raise LawError("a DAC word appears twice among the candidates")
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 1):
        raise LawError(f"ratio must exceed 1, got {ratio!r}")
    if anchor_gm is None:
        anchor_gm = ANCHOR_GM
    if not (isinstance(anchor_gm, (int, float)) and math.isfinite(anchor_gm) and anchor_gm > 0):
        raise LawError(f"anchor_gm must be positive, got {anchor_gm!r}")

    targets = [anchor_gm * ratio ** (code - anchor_code) for code in range(CODES)]
    lowest = min(gm for _, _, gm in words)
    highest = max(gm for _, _, gm in words)
    half_step = math.sqrt(ratio)
    if targets[0] < lowest / half_step or targets[-1] > highest * half_step:
        raise LawError(f"targets {targets[0]:.4g} to {targets[-1]:.4g} S exceed the candidates' "
                       f"{lowest:.4g} to {highest:.4g} S by more than half a step")

    ordered = sorted(words, key=lambda word: (word[2], word[1], word[0]))
    chosen = []
    for target in targets:
        best = min(ordered, key=lambda word: abs(math.log(word[2] / target)))
        chosen.append(best)

    for code in range(1, CODES):
        if chosen[code][2] <= chosen[code - 1][2]:
            raise LawError(f"codes {code - 1} and {code} get Gm {chosen[code - 1][2]:.4g} and "
                           f"{chosen[code][2]:.4g} S: the law does not rise")
    worst = max((100 * (word[2] / target - 1) for word, target in zip(chosen, targets)), key=abs)
    return chosen, abs(worst)


# Generated files

def _header(comment, command, source_note, provisional):
    if provisional:
        first = (f"{comment} Provisional fine law, generated by `{command}`. "
                 "It will be regenerated from simulation. Do not edit.\n")
    else:
        first = f"{comment} Generated by `{command}`. Do not edit.\n"
    return first + f"{comment} Gm from {source_note}.\n"


def write_law(words, csv_path, svh_path, inc_path, source_note, command=COMMAND, provisional=False):
    """Write the law as a CSV, a SystemVerilog include and an ngspice include.

    The SystemVerilog include holds the function fine_law(code), which returns
    {man[7:0], exp[2:0]}. The ngspice include sets man_c<code> and expo_c<code>
    (exp is taken by ngspice's own function).
    """
    if len(words) != CODES:
        raise LawError(f"expected {CODES} words, got {len(words)}")
    words = [_word(word, code) for code, word in enumerate(words)]

    lines = [_header("#", command, source_note, provisional), "code,man,exp,gm\n"]
    lines += [f"{code},{man},{exp},{gm:.6e}\n" for code, (man, exp, gm) in enumerate(words)]
    Path(csv_path).write_text("".join(lines))

    lines = [_header("//", command, source_note, provisional),
             "function automatic logic [10:0] fine_law(input logic [5:0] code);\n",
             "  case (code)\n"]
    lines += [f"    6'd{code}: fine_law = {{8'd{man}, 3'd{exp}}};\n" for code, (man, exp, _) in enumerate(words)]
    lines += ["    default: fine_law = 11'bx;\n", "  endcase\n", "endfunction\n"]
    Path(svh_path).write_text("".join(lines))

    lines = [_header("*", command, source_note, provisional)]
    lines += [f".param man_c{code} = {man} expo_c{code} = {exp}\n" for code, (man, exp, _) in enumerate(words)]
    Path(inc_path).write_text("".join(lines))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Build the fine law from candidate words.")
    parser.add_argument("candidates", help="CSV with columns man, exp, gm (S)")
    parser.add_argument("--source", required=True, help="what the Gm values come from, for the file headers")
    parser.add_argument("--csv", default="rtl/fine_law.csv")
    parser.add_argument("--svh", default="rtl/fine_law.svh")
    parser.add_argument("--inc", default="rtl/fine_law.inc")
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--anchor-code", type=int, default=ANCHOR_CODE)
    parser.add_argument("--anchor-gm", type=float, default=ANCHOR_GM)
    parser.add_argument("--provisional", action="store_true", help="mark the files as a provisional law")
    arguments = parser.parse_args(argv)

    command = " ".join([COMMAND] + [shlex.quote(argument) for argument in
                                    (sys.argv[1:] if argv is None else argv)])
    try:
        words, worst = choose_words(read_candidates(arguments.candidates), arguments.ratio,
                                    arguments.anchor_code, arguments.anchor_gm)
        write_law(words, arguments.csv, arguments.svh, arguments.inc, arguments.source,
                  command, arguments.provisional)
    except LawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"law_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
