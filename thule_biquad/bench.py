"""Shared parts of the command benches: the filter deck, the fine law and ngspice runs."""

import csv
import os
import re
import subprocess
from pathlib import Path

from . import law as fine_law
from . import trim
from .measure import MeasurementError, cutoff, read_wrdata

CELLS = ("ota_prog", "bias", "vcm_gen", "buffer")
OP_LIMIT = 0.05
# drawn cells: their extracted netlists (make layout), as signoff hands them over
DRAWN = {"ota_prog": "build/layout/ota_prog.spice"}

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# The kit's files one by one, as signoff includes them: the .lib call re-reads
# the whole library on every reset, which made a 128-setting sweep take ten minutes.
_COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"
TT_HEADER = "* tt, 1.8 V, 27 C\n" + "".join(f".param {name}\n" for name in (
    "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")) + "".join(
    f".include {_COMBINED}/{name}\n" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")) + """.temp 27
.param vdd = 1.8
"""

# ratio tables at typical process and 1.8 V, by the temperature that they were made at
RATIO_TABLES = {-40: "data/ratio_table_m40c.json", 27: "data/ratio_table.json", 85: "data/ratio_table_85c.json"}

# operating point of the filter decks
OPTRAN = """* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
"""

# typical cutoffs that fix the sweep windows
LOW_10K_CODE = 9
HIGH_1M_CODE = 54
STEP = 1.052


class BenchError(RuntimeError):
    """A simulation did not run or gave no result."""


def root():
    """The project's root, which is the working folder that signoff and make start in.

    The package's own path is not used, because an editable install of another
    checkout would then simulate that checkout's cells.
    """
    here = Path.cwd()
    if not (here / "cells" / "biquad_core.spice").is_file():
        raise BenchError(f"{here}: not the project's root (no cells/biquad_core.spice)")
    return here


def netlists():
    """The netlists that the filter decks simulate, in a fixed order, for a ratio table's digest.

    ota_prog counts as extracted, so a change to its layout script that leaves
    the extracted netlist alone leaves the digest alone.
    """
    top = root()
    return [cell_netlist(name) for name in CELLS] + [top / "cells" / "biquad_core.spice",
                                                     top / "benches" / "setting.inc"]


def cell_netlist(name):
    """A cell's netlist as the filter simulates it: ota_prog extracted from its layout, the others as drawn."""
    if name in DRAWN:
        path = root() / DRAWN[name]
        if not path.is_file():
            raise BenchError(f"{path}: no extracted netlist of {name}; run make layout")
        return path
    return root() / "cells" / f"{name}.spice"


def law_files():
    """The generated fine law, which the decks include and select() reads."""
    return [root() / "rtl" / "fine_law.inc", root() / "rtl" / "fine_law.csv"]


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
    path = root() / "rtl" / "fine_law.csv"
    if not path.is_file():
        raise BenchError(f"{path}: no fine law")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    words = [(int(row["man"]), int(row["exp"])) for row in csv.DictReader(rows)]
    if len(words) != 64:
        raise BenchError(f"{path}: {len(words)} codes, expected 64")
    return words


def nominal_cutoff(rng, code):
    """Typical cutoff of a setting, used only to place sweep windows."""
    if rng == "high":
        return 1e6 * STEP ** (code - HIGH_1M_CODE)
    return 1e4 * STEP ** (code - LOW_10K_CODE)


def control_section(control, setup=""):
    """The deck's .control section: setup lines, wrdata with one scale and names, then control."""
    return f""".control
{setup}set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def filter_deck(title, header, netlist, control):
    """The filter with its bench source and load, around a .control section."""
    top = root()
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {top}/cells/biquad_core.spice
.include {top}/rtl/fine_law.inc
.include {top}/benches/setting.inc
.include {top}/benches/nodeset.inc

Vdd vdd 0 {{vdd}}
Iref iref 0 5u

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Vsig src vcm dc 0 ac 1 sin(0 {{amp}} {{ftone}} 0 0 0)
Rsrc src vin 10k
Cload vout 0 5p
.param amp = 0 ftone = 1k

""" + control_section(control, setup=OPTRAN)


def word(code, fraction=0):
    """DAC word (man, exp) of a fine code, scaled by a trim fraction as biquad_ctrl scales it."""
    man, exp = law()[code]
    try:
        man, exp, _ = fine_law.scaled_word(man, exp, fraction)
    except fine_law.LawError as error:
        raise BenchError(f"code {code}, fraction {fraction}: {error}") from None
    return man, exp


def setting(rng, code, fraction=0):
    """A setting as the benches key it: (range, code), with the fraction only when it is not zero."""
    return (rng, code, fraction) if fraction else (rng, code)


def label(setting):
    """File-name label of a setting (range, code) or (range, code, fraction)."""
    rng, code, *rest = setting
    fraction = rest[0] if rest else 0
    return f"{rng}_{code}" if fraction == 0 else f"{rng}_{code}_f{fraction}"


def select(rng, code, fraction=0):
    """Control lines that apply one setting and log its operating point to op.txt."""
    man, exp = word(code, fraction)
    return (f"alterparam rngp = {1 if rng == 'high' else 0}\n"
            f"alterparam manp = {man}\n"
            f"alterparam expp = {exp}\n"
            "reset\n"
            "op\n"
            "let op_x = v(x_core.x) - v(vcm)\n"
            "let op_y = v(x_core.y) - v(vcm)\n"
            f"echo \"{rng} {code} $&op_x $&op_y\" >> op.txt\n"
            "destroy all\n")


def ac_lines(rng, code, output, points=100, below=30.0, above=6.0, fraction=0):
    """Control lines for an .ac sweep around a setting's cutoff, written to output."""
    fc = nominal_cutoff(rng, code)
    return (select(rng, code, fraction)
            + f"ac dec {points} {fc / below:.6g} {fc * above:.6g}\n"
            + f"wrdata {output} v(vout) v(vin)\n")


def check_offset(label, offset_x, offset_y, limit=OP_LIMIT):
    """Larger of |x - vcm| and |y - vcm|, failing beyond limit.

    A failed operating point becomes ngspice's transient one, which can leave the
    integrators far from vcm. An .ac or .noise linearised there is wrong without
    any error, so such a run must not give figures.
    """
    offset = max(abs(offset_x), abs(offset_y))
    if not offset <= limit:
        raise BenchError(f"{label}: x or y sits {1e3 * offset:.0f} mV from vcm (limit {1e3 * limit:.0f} mV)")
    return offset


def check_operating_points(run_folder, limit=OP_LIMIT):
    """Worst offset over the settings logged in op.txt as 'range code x-vcm y-vcm'."""
    path = Path(run_folder) / "op.txt"
    if not path.is_file() or not path.read_text().strip():
        raise BenchError(f"{path}: no operating points logged")
    worst = 0.0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            rng, code, offset_x, offset_y = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: not an operating-point row: {line!r}") from None
        worst = max(worst, check_offset(f"{path}:{number}: {rng} code {code}", offset_x, offset_y, limit))
    return worst


def run(deck, run_folder, name):
    """Write and run a deck with ngspice, failing on any error."""
    path = Path(run_folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(run_folder) / "op.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(run_folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{path}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|.*fatal)", line)]
    if errors:
        raise BenchError(f"{path}: {errors[0].strip()}")
    if "op.txt" in deck:
        check_operating_points(run_folder)
    return log


def sweep_cutoffs(header, netlist, run_folder):
    """Cutoff of every fine code of both ranges, as {range: [64 cutoffs]}."""
    control = "".join(ac_lines(rng, code, f"steps_{rng}_{code}.dat") for rng in ("low", "high") for code in range(64))
    run(filter_deck("steps: cutoff by fine code", header, netlist, control), run_folder, "steps")
    return {rng: [measured_cutoff(Path(run_folder) / f"steps_{rng}_{code}.dat") for code in range(64)]
            for rng in ("low", "high")}


def nearest_code(cutoffs, target):
    """Fine code whose cutoff is nearest target."""
    return min(range(len(cutoffs)), key=lambda code: abs(cutoffs[code] / target - 1))


def ratio_table(cutoffs, corner):
    """Ratio table of a sweep, each range referenced to its code nearest 100 kHz."""
    digest = trim.netlist_digest(netlists() + law_files())
    return {rng: trim.range_from_cutoffs(values, nearest_code(values, 100e3), corner, digest)
            for rng, values in cutoffs.items()}


def check_cells(netlist):
    """Fail unless a cell netlist from signoff holds exactly the cells that netlists() digests.

    Comment lines and spacing are ignored, as in the digest.
    """
    simulated = trim.netlist_text(Path(netlist).read_text())
    project = "".join(trim.netlist_text(cell_netlist(name).read_text()) for name in CELLS)
    if simulated != project:
        raise BenchError(f"{netlist}: the simulated cells differ from {', '.join(map(str, netlists()[:len(CELLS)]))}")


def table_corner(temperature):
    """The corner that the ratio table made at a temperature names."""
    return "tt" if temperature == 27 else f"tt, {temperature:g} C"


def ratio_tables_from_sweeps(sweeps):
    """The ratio tables of RATIO_TABLES from typical sweeps at their temperatures, by temperature.

    The 27 C sweep picks each range's reference code and the other tables keep
    it, because table_at interpolates only between tables that share it.
    """
    missing = sorted(set(RATIO_TABLES) - set(sweeps))
    if missing:
        raise BenchError(f"no sweep at {', '.join(f'{t:g} C' for t in missing)}")
    typical = ratio_table(sweeps[27], table_corner(27))
    tables = {}
    for temperature in RATIO_TABLES:
        tables[temperature] = typical if temperature == 27 else {
            rng: trim.range_from_cutoffs(sweeps[temperature][rng], typical[rng].reference_code,
                                         table_corner(temperature), typical[rng].digest)
            for rng in trim.RANGES}
    return tables


def header_at(header, temperature, folder):
    """A copy of a simulation header in folder, with its one .temp line set to temperature."""
    text, count = re.subn(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", Path(header).read_text(),
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"{header}: {count} .temp lines, expected one")
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def typical_folder(folder, cells, temperature=27):
    """Header and cell netlists of a typical run outside signoff, written into folder.

    A drawn cell comes from its extracted netlist, as in signoff's runs. Returns the paths of the two files, for filter_deck or ota_deck.
    """
    folder = Path(folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    if TT_HEADER.count(".temp 27\n") != 1:
        raise BenchError("the typical header has no single .temp line to set")
    header.write_text(TT_HEADER.replace(".temp 27\n", f".temp {temperature:g}\n"))
    netlist.write_text("".join(cell_netlist(name).read_text() for name in cells))
    return header, netlist


def header_temperature(header):
    """The temperature in C that a simulation header sets with .temp."""
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", Path(header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .temp lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{header}: .temp {found[0]!r} is not a number") from None


def ratio_tables():
    """The committed ratio tables, by temperature."""
    return {temperature: trim.load_table(root() / path) for temperature, path in RATIO_TABLES.items()}


def measured_cutoff(path):
    """Cutoff of vout against vin from a wrdata file of an .ac sweep."""
    try:
        data = read_wrdata(path)
        return cutoff(data["frequency"], data["v(vout)"] / data["v(vin)"])
    except (MeasurementError, KeyError) as error:
        raise BenchError(f"{path}: {error}") from None


def ota_deck(title, header, netlist, control):
    """ota_prog alone, biased as in the filter, with its output held at 0.68 vdd.

    The output goes to its own source, because its DC current would pull the
    divider of vcm_gen down and starve the tail at the high words.
    """
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {root()}/benches/setting.inc

Vdd vdd 0 {{vdd}}
Iref iref 0 5u
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
x_vcm vcm pd vdd 0 vcm_gen
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog
Vin inp vcm dc 0 ac 1
Vout out 0 {{0.68*vdd}}
Vunused ibuf 0 0.7

""" + control_section(control)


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
                  f"echo \"{index} {man} {exp} $&gm\" >> {output}\n"
                  "destroy all\n")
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
