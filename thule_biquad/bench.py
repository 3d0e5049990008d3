"""Shared parts of the command benches: the filter deck, the fine law and ngspice runs."""

import csv
import os
import re
import subprocess
from pathlib import Path

from .measure import MeasurementError, cutoff, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LAW_CSV = ROOT / "rtl" / "fine_law.csv"
NETLISTS = [ROOT / "cells" / name for name in
            ("ota_prog.spice", "bias.spice", "vcm_gen.spice", "buffer.spice", "biquad_core.spice")]
LAW_FILES = [ROOT / "rtl" / "fine_law.inc", LAW_CSV]

# typical cutoffs that fix the sweep windows
LOW_10K_CODE = 9
HIGH_1M_CODE = 54
STEP = 1.052


class BenchError(RuntimeError):
    """A simulation did not run or gave no result."""


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    header, netlist, run = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return header, netlist, run


def law():
    """DAC words (man, exp) by fine code, from the generated law."""
    if not LAW_CSV.is_file():
        raise BenchError(f"{LAW_CSV}: no fine law")
    rows = [line for line in LAW_CSV.read_text().splitlines() if line and not line.startswith("#")]
    words = [(int(row["man"]), int(row["exp"])) for row in csv.DictReader(rows)]
    if len(words) != 64:
        raise BenchError(f"{LAW_CSV}: {len(words)} codes, expected 64")
    return words


def nominal_cutoff(rng, code):
    """Typical cutoff of a setting, used only to place sweep windows."""
    if rng == "high":
        return 1e6 * STEP ** (code - HIGH_1M_CODE)
    return 1e4 * STEP ** (code - LOW_10K_CODE)


def filter_deck(title, header, netlist, control):
    """The filter with its bench source and load, around a .control section."""
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {ROOT}/cells/biquad_core.spice
.include {ROOT}/rtl/fine_law.inc
.include {ROOT}/benches/setting.inc

Vdd vdd 0 {{vdd}}
Iref iref 0 5u

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 vdd 0 biquad_core
Vsig src vcm dc 0 ac 1 sin(0 {{amp}} {{ftone}} 0 0 0)
Rsrc src vin 10k
Cload vout 0 5p
.param amp = 0 ftone = 1k

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def select(rng, code):
    """Control lines that apply one setting."""
    words = law()
    man, exp = words[code]
    return (f"alterparam rngp = {1 if rng == 'high' else 0}\n"
            f"alterparam manp = {man}\n"
            f"alterparam expp = {exp}\n"
            "reset\n")


def ac_lines(rng, code, output, points=100, below=30.0, above=6.0):
    """Control lines for an .ac sweep around a setting's cutoff, written to output."""
    fc = nominal_cutoff(rng, code)
    return (select(rng, code)
            + f"ac dec {points} {fc / below:.6g} {fc * above:.6g}\n"
            + f"wrdata {output} v(vout) v(vin)\n")


def run(deck, run_folder, name):
    """Write and run a deck with ngspice, failing on any error."""
    path = Path(run_folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(run_folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{path}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|.*fatal)", line)]
    if errors:
        raise BenchError(f"{path}: {errors[0].strip()}")
    return log


def measured_cutoff(path):
    """Cutoff of vout against vin from a wrdata file of an .ac sweep."""
    try:
        data = read_wrdata(path)
        return cutoff(data["frequency"], data["v(vout)"] / data["v(vin)"])
    except (MeasurementError, KeyError) as error:
        raise BenchError(f"{path}: {error}") from None


def ota_deck(title, header, netlist, control):
    """ota_prog alone, biased as in the filter, with its output held at vcm."""
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {ROOT}/benches/setting.inc

Vdd vdd 0 {{vdd}}
Iref iref 0 5u
x_bias iref ibias iota1 iota2 iota3 ibuf vdd 0 bias
x_vcm vcm vdd 0 vcm_gen
x_ota inp vcm out ibias rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 vdd 0 ota_prog
Vin inp vcm dc 0 ac 1
Vout out vcm 0
Vunused1 iota1 0 0.7
Vunused2 iota2 0 0.7
Vunused3 iota3 0 0.7
Vunused4 ibuf 0 0.7

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def gm_lines(words, rng, output, frequency=1e3):
    """Control lines that print the Gm of ota_prog for each DAC word into output."""
    lines = f"echo \"index man exp gm\" > {output}\n"
    for index, (man, exp) in enumerate(words):
        lines += (f"alterparam rngp = {1 if rng == 'high' else 0}\n"
                  f"alterparam manp = {man}\n"
                  f"alterparam expp = {exp}\n"
                  "reset\n"
                  f"ac lin 1 {frequency:g} {frequency:g}\n"
                  "let gm = real(i(Vout))\n"
                  f"echo \"{index} {man} {exp} $&gm\" >> {output}\n")
    return lines


def read_gm(path):
    """(man, exp, gm) rows written by gm_lines."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines()[1:], start=2):
        fields = line.split()
        try:
            rows.append((int(fields[1]), int(fields[2]), float(fields[3])))
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not a Gm row: {line!r}") from None
    if not rows:
        raise BenchError(f"{path}: no Gm rows")
    return rows
