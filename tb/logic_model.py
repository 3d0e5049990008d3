"""biquad_ctrl under d_cosim driving the Verilog-A filter model, fitted at tt for the settings it visits."""
import argparse
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from thule_biquad import bench, model
from thule_biquad.law import FRACTION_MAX, FRACTION_MIN, scaled_word
from thule_biquad.measure import MeasurementError, read_wrdata

VDD = 1.8
ADDR_SETTING = 0
ADDR_TRIM_LOW = 1
ADDR_TRIM_HIGH = 2
ADDR_POWER = 3
RESET_FINE = 32
HIGH = 64

# bus timing of one write, the clock stopped between writes
PERIOD = 100e-9
CLOCK_RISE = 40e-9
WE_FALL = 60e-9
CLOCK_FALL = 90e-9
EDGE = 1e-9
RESET_RELEASE = 300e-9
SETTLE = 300e-9

DATA_BITS = 12
INPUTS = ("clk", "rst_n", "we", "a1", "a0") + tuple(f"w{bit}" for bit in reversed(range(DATA_BITS)))
OUTPUTS = ("rng", "man7", "man6", "man5", "man4", "man3", "man2", "man1", "man0", "exp2", "exp1", "exp0", "sat", "pd")

# ngspice lowercases the deck, sim_args included, so the compiled logic sits in the
# run folder under a lowercase name and is named relative to it
VVP = "biquad_ctrl.vvp"
COSIM_ERRORS = ("Unable to open input file", "mismatched XSPICE/co-simulator")

# The word check sees every wrong bit. The model at the logic's word must sit within
# a quarter of the smallest code step (3.87 %) of the model at the expected word, so
# a wrong code shows in the cutoff too, while a fraction a few units off shows only in
# the word. A named setting must be within half a nominal step of its target.
MATCH_TOLERANCE = 0.01
TARGET_TOLERANCE = (bench.STEP - 1) / 2


class Phase(NamedTuple):
    label: str
    writes: tuple
    target_hz: float | None = None


class Setting(NamedTuple):
    rng: str
    code: int
    fraction: int
    sat: bool
    pd: bool = False

    @property
    def key(self):
        return self.rng, self.code, self.fraction


class Word(NamedTuple):
    rng: int
    man: int
    exp: int
    sat: int
    pd: int


def trim_word(offset, fraction=0):
    return (fraction & 0x1F) << 7 | offset & 0x7F


PHASES = (
    Phase("after reset", ()),
    Phase("1 MHz setting (high 54)", ((ADDR_SETTING, HIGH + bench.HIGH_1M_CODE),), 1e6),
    Phase(f"10 kHz setting (low {bench.LOW_10K_CODE})", ((ADDR_SETTING, bench.LOW_10K_CODE),), 1e4),
    Phase("low trim +5", ((ADDR_TRIM_LOW, trim_word(5)),)),
    Phase("high trim -3 while low", ((ADDR_TRIM_HIGH, trim_word(-3)),)),
    Phase("high 54 with trim -3", ((ADDR_SETTING, HIGH + 54),)),
    Phase("high trim +20, saturated", ((ADDR_TRIM_HIGH, trim_word(20)),)),
    Phase(f"low {bench.LOW_10K_CODE} with trim -20, saturated", ((ADDR_TRIM_LOW, trim_word(-20)), (ADDR_SETTING, bench.LOW_10K_CODE))),
    Phase("high 63 with trim -64, saturated", ((ADDR_TRIM_HIGH, trim_word(-64)), (ADDR_SETTING, HIGH + 63))),
    Phase("reserved power bits", ((ADDR_POWER, 0xFFE),)),
    Phase("high trim cleared", ((ADDR_TRIM_HIGH, 0),)),
    Phase("1 MHz setting with fraction -16",
          ((ADDR_TRIM_HIGH, trim_word(0, -16)), (ADDR_SETTING, HIGH + bench.HIGH_1M_CODE))),
    Phase("1 MHz setting with fraction +15", ((ADDR_TRIM_HIGH, trim_word(0, 15)),)),
    Phase("10 kHz setting with fraction -16", ((ADDR_TRIM_LOW, trim_word(0, -16)), (ADDR_SETTING, bench.LOW_10K_CODE))),
    Phase("power-down", ((ADDR_POWER, 1),)),
    Phase("high 54 written in power-down", ((ADDR_SETTING, HIGH + 54),)),
    Phase("power-up", ((ADDR_POWER, 0),)),
)


# reference of the register file

def signed7(value):
    value &= 0x7F
    return value - 128 if value & 0x40 else value


def signed5(value):
    value &= 0x1F
    return value - 32 if value & 0x10 else value


def expected_settings(phases):
    """Range, clipped code, fraction, code saturation and power-down after each phase's writes."""
    rng, fine, trims, fractions, pd = 0, RESET_FINE, [0, 0], [0, 0], False
    settings = []
    for phase in phases:
        for address, data in phase.writes:
            if address == ADDR_SETTING:
                rng, fine = data >> 6 & 1, data & 0x3F
            elif address in (ADDR_TRIM_LOW, ADDR_TRIM_HIGH):
                trims[address - ADDR_TRIM_LOW] = signed7(data)
                fractions[address - ADDR_TRIM_LOW] = signed5(data >> 7)
            else:
                pd = bool(data & 1)
        total = fine + trims[rng]
        code = min(max(total, 0), 63)
        settings.append(Setting("high" if rng else "low", code, fractions[rng], code != total, pd))
    return settings


# stimulus

def bus(time, we, address, data):
    lines = {"we": we, "a1": address >> 1 & 1, "a0": address & 1}
    lines.update({f"w{bit}": data >> bit & 1 for bit in range(DATA_BITS)})
    return [(time, name, level) for name, level in lines.items()]


def schedule(phases):
    """Level changes of every input line as (time, line, level), and the time each phase is read."""
    changes = [(0.0, name, 0) for name in INPUTS]
    for pulse in (100e-9, 200e-9):
        changes += [(pulse, "clk", 1), (pulse + 50e-9, "clk", 0)]
    changes.append((RESET_RELEASE, "rst_n", 1))

    time = RESET_RELEASE + PERIOD
    reads = []
    for phase in phases:
        for address, data in phase.writes:
            changes += bus(time, 1, address, data)
            changes += [(time + CLOCK_RISE, "clk", 1), (time + WE_FALL, "we", 0), (time + CLOCK_FALL, "clk", 0)]
            time += PERIOD

        # one edge with we low and the bus inverted, which must change nothing
        address, data = phase.writes[-1] if phase.writes else (0, 0)
        changes += bus(time, 0, 3 - address, (1 << DATA_BITS) - 1 - data)
        changes += [(time + CLOCK_RISE, "clk", 1), (time + CLOCK_FALL, "clk", 0)]
        time += PERIOD + SETTLE
        reads.append(time)
        time += PERIOD
    return changes, reads, time


def pwl(changes, name, vdd=VDD):
    """PWL source values of one line from its level changes, with EDGE transitions."""
    points = []
    level = None
    for time, line, value in sorted(change for change in changes if change[1] == name):
        if value == level:
            continue
        if level is None:
            points.append((time, value))
        else:
            points += [(time, level), (time + EDGE, value)]
        level = value
    return " ".join(f"{time:.4g} {vdd * value:g}" for time, value in points)


def logic_deck(vvp, changes, stop, vdd=VDD):
    sources = "".join(f"V{name} {name}_a 0 pwl({pwl(changes, name, vdd)})\n" for name in INPUTS)
    loads = "".join(f"R{name} {name} 0 1meg\n" for name in OUTPUTS)
    inputs = " ".join(f"{name}_a" for name in INPUTS)
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    outputs = " ".join(OUTPUTS)
    vectors = " ".join(f"v({name})" for name in OUTPUTS)
    return f"""* logic: biquad_ctrl under Icarus, register writes, DAC word read after each phase
.option num_threads=1

{sources}
.model to_logic adc_bridge(in_low={0.3 * vdd:g} in_high={0.7 * vdd:g})
.model to_analog dac_bridge(out_low=0 out_high={vdd:g} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
a_in [{inputs}] [{digital_in}] to_logic
a_ctrl [{digital_in}] [{digital_out}] null ctrl
a_out [{digital_out}] [{outputs}] to_analog
{loads}
""" + bench.control_section(f"tran 1n {stop:.4g} 0 1n\nwrdata logic.dat {vectors}\n")


def check_cosim(log, path):
    """Fail when Icarus did not load the logic, which ngspice reports only as a note."""
    for line in log.splitlines():
        if any(error in line for error in COSIM_ERRORS):
            raise bench.BenchError(f"{path}: d_cosim: {line.strip()}")


def read_words(path, reads, vdd=VDD):
    """The word on the output lines at each read time, None where a line is neither low nor high."""
    try:
        data = read_wrdata(path)
        time = data["time"]
        lines = {name: data[f"v({name})"] for name in OUTPUTS}
    except (MeasurementError, KeyError) as error:
        raise bench.BenchError(f"{path}: {error}") from None
    if not reads or time[0] > min(reads) or time[-1] < max(reads):
        raise bench.BenchError(f"{path}: the transient does not cover the read times")
    words = []
    for read in reads:
        bits = {}
        for name, values in lines.items():
            level = np.interp(read, time, values) / vdd
            bits[name] = 1 if level > 0.9 else 0 if level < 0.1 else None
        if None in bits.values():
            words.append(None)
            continue
        man = sum(bits[f"man{bit}"] << bit for bit in range(8))
        exp = sum(bits[f"exp{bit}"] << bit for bit in range(3))
        words.append(Word(bits["rng"], man, exp, bits["sat"], bits["pd"]))
    return words


# model filter

def model_cutoffs(settings, folder):
    """Cutoff of the model filter at each setting, fitted at tt to ota_prog and the buffer alone.

    As in the model bench, ota_prog is matched first at the setting's typical cutoff
    and then at the model's own.
    """
    folder.mkdir(exist_ok=True)
    header, netlist = bench.typical_folder(folder, ("ota_prog", "bias", "vcm_gen", "buffer"))
    _, _, figures = model.fit_filter(header, netlist, folder, settings, "logic, tt")
    return {setting: figures[setting][0] for setting in settings}


def check_compiled(pairs):
    """Fail when a Verilog-A source is newer than its compiled model."""
    for source, compiled in pairs:
        if source.stat().st_mtime > compiled.stat().st_mtime:
            raise bench.BenchError(f"{compiled}: older than {source}; run make model")


# checks

def word_table(law):
    """Every DAC word that a code and a fraction give, with the pairs that give it.

    The pairs of one word are listed with fraction 0 first and then by the size of
    the fraction, since many words are reached from two neighbouring codes.
    """
    table = {}
    for code, (man, exp) in enumerate(law):
        for fraction in range(FRACTION_MIN, FRACTION_MAX + 1):
            scaled = scaled_word(man, exp, fraction)[:2]
            table.setdefault(scaled, []).append((code, fraction))
    for pairs in table.values():
        pairs.sort(key=lambda pair: (abs(pair[1]), pair[1], pair[0]))
    return table


def expected_word(setting, law):
    """(man, exp, sat) that the logic must put out at a setting.

    In power-down man and exp are zero, and sat keeps the value of the registers.
    """
    man, exp, clipped = scaled_word(*law[setting.code], setting.fraction)
    sat = int(setting.sat or clipped)
    return (0, 0, sat) if setting.pd else (man, exp, sat)


def word_setting(word, table, expected=None):
    """(range, code, fraction) that a word selects, or None when no code and fraction give it.

    The expected setting is taken when it gives the word, so the model runs once there.
    """
    pairs = table.get((word.man, word.exp))
    if not pairs:
        return None
    rng = "high" if word.rng else "low"
    if expected is not None and expected[0] == rng and tuple(expected[1:]) in pairs:
        return tuple(expected)
    return (rng, *pairs[0])


def check_words(phases, expected, words, law):
    """Messages for every output that misses its expected value, and the number of checks."""
    messages = []
    for phase, setting, word in zip(phases, expected, words, strict=True):
        if word is None:
            messages.append(f"{phase.label}: an output line is neither low nor high")
            continue
        rng = 1 if setting.rng == "high" else 0
        man, exp, sat = expected_word(setting, law)
        if word.rng != rng:
            messages.append(f"{phase.label}: rng {word.rng}, expected {rng}")
        if (word.man, word.exp) != (man, exp):
            messages.append(f"{phase.label}: word man {word.man} exp {word.exp}, expected man {man} exp {exp} "
                            f"(code {setting.code} fraction {setting.fraction}{', power-down' if setting.pd else ''})")
        if word.sat != sat:
            messages.append(f"{phase.label}: sat {word.sat}, expected {sat}")
        if word.pd != setting.pd:
            messages.append(f"{phase.label}: pd {word.pd}, expected {int(setting.pd)}")
    return messages, 4 * len(phases)


def check_cutoffs(phases, expected, driven, cutoffs):
    """Messages for every phase whose model cutoff misses, and the number of checks.

    driven holds the (range, code, fraction) that the logic's word selects, or None.
    Phases in power-down are checked as words only.
    """
    messages = []
    checks = 0
    for phase, setting, actual in zip(phases, expected, driven, strict=True):
        if setting.pd:
            continue
        wanted = cutoffs[setting.key]
        checks += 1 + (phase.target_hz is not None)
        if actual is None:
            messages.append(f"{phase.label}: no code and fraction give the logic's word, so the model was not run")
            if phase.target_hz is not None:
                messages.append(f"{phase.label}: no model cutoff to compare with {phase.target_hz:g} Hz")
            continue
        fc = cutoffs[actual]
        if abs(fc / wanted - 1) > MATCH_TOLERANCE:
            messages.append(f"{phase.label}: model cutoff {fc:.5g} Hz, expected {wanted:.5g} Hz "
                            f"({setting.rng} code {setting.code} fraction {setting.fraction})")
        if phase.target_hz is not None and abs(fc / phase.target_hz - 1) > TARGET_TOLERANCE:
            messages.append(f"{phase.label}: model cutoff {fc:.5g} Hz, off its target {phase.target_hz:g} Hz "
                            f"by more than {100 * TARGET_TOLERANCE:.2g} %")
    return messages, checks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vvp", type=Path, help="biquad_ctrl compiled by iverilog")
    parser.add_argument("folder", type=Path, help="run folder")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = model.osdi_files()
    check_compiled([(bench.root() / "model" / f"{path.stem}.va", path) for path in compiled])
    law = bench.law()
    table = word_table(law)

    # logic
    changes, reads, stop = schedule(PHASES)
    shutil.copyfile(arguments.vvp, folder / VVP)
    log = bench.run(logic_deck(VVP, changes, stop), folder, "logic")
    check_cosim(log, folder / "logic.log")
    words = read_words(folder / "logic.dat", reads)
    expected = expected_settings(PHASES)

    # model at the words the logic put out and at the expected ones, power-down aside
    driven = [None if word is None or setting.pd else word_setting(word, table, setting.key)
              for word, setting in zip(words, expected)]
    settings = sorted({setting.key for setting in expected if not setting.pd}
                      | {setting for setting in driven if setting})
    cutoffs = model_cutoffs(settings, folder / "model")

    word_messages, word_checks = check_words(PHASES, expected, words, law)
    cutoff_messages, cutoff_checks = check_cutoffs(PHASES, expected, driven, cutoffs)
    for phase, setting, word, actual in zip(PHASES, expected, words, driven):
        shown = ("unknown" if word is None
                 else f"rng {word.rng} man {word.man} exp {word.exp} sat {word.sat} pd {word.pd}")
        wanted = f"{setting.rng} code {setting.code} fraction {setting.fraction}"
        if setting.pd:
            print(f"{phase.label}: {shown}, power-down, registers at {wanted}")
            continue
        fc = f"{cutoffs[actual]:.5g} Hz" if actual else "not run"
        print(f"{phase.label}: {shown}, model cutoff {fc}, expected {wanted} at {cutoffs[setting.key]:.5g} Hz")
    for message in word_messages + cutoff_messages:
        print(f"FAIL {message}")

    named = {phase.target_hz: actual for phase, actual in zip(PHASES, driven) if phase.target_hz}
    for target, name in ((1e6, "fc_1m_khz"), (1e4, "fc_10k_khz")):
        if named.get(target):
            print(f"{name} = {cutoffs[named[target]] / 1e3:.5g}")
    print(f"model_checks = {word_checks + cutoff_checks}")
    print(f"model_failures = {len(word_messages) + len(cutoff_messages)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bench.BenchError as error:
        sys.exit(f"logic_model: {error}")
