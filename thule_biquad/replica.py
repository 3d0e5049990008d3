"""Decks of the calibration's analog part: the replica's integrations and the comparator's decisions."""

import math
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from . import bench
from .measure import MeasurementError, read_wrdata

TCLK = 100e-9
SETTLE = 30e-6
EDGE = 1e-9
# capacitors CA and CB, 10 units of 20 um MIM at tt
REPLICA_CAP = 8.1e-12
# step and reference of cal_ref in units of vdd
STEP = 1 / 90
REFERENCE = 5 / 90
MIDPOINT = 61 / 90


class CalTarget(NamedTuple):
    name: str
    rng: str
    code: int
    replica_range: int
    cycles: int
    hz: float


# the cycles at 10 MHz, as biquad_ctrl counts them
CAL_TARGETS = (CalTarget("1m", "high", 54, 0, 30, 1e6), CalTarget("100k_high", "high", 7, 1, 35, 1e5),
               CalTarget("100k_low", "low", 55, 0, 30, 1e5), CalTarget("10k", "low", 9, 0, 315, 1e4))
HANDOVER = 30


class Timing(NamedTuple):
    reset: float
    start_a: float
    end_a: float
    start_b: float
    end_b: float
    compare: tuple
    stop: float


def timing(cycles, start=SETTLE, tclk=TCLK, compare=False):
    """Edge times of one decision: reset, integration onto CA, hand-over, reversed integration, comparisons."""
    reset = max(40, cycles // 2)
    start_a = start + reset * tclk
    end_a = start_a + cycles * tclk
    start_b = end_a + HANDOVER * tclk
    end_b = start_b + cycles * tclk
    # thrown-away, direct and swapped comparator clocks, 5 cycles apart
    clocks = (end_b + 4 * tclk, end_b + 9 * tclk, end_b + 14 * tclk) if compare else ()
    stop = end_b + (17 * tclk if compare else 10 * tclk)
    return Timing(start, start_a, end_a, start_b, end_b, clocks, stop)


def pwl(name, level, edges):
    """A control source that starts at level (0 or 1) and toggles at each edge."""
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge, level), (edge + EDGE, 1 - level)]
        level = 1 - level
    values = " ".join(f"{time:.9g} {{vdd*{value}}}" for time, value in points)
    return f"V{name} {name} 0 pwl({values})\n"


def controls(times, tclk=TCLK):
    """Sources of the calibration lines for one decision.

    Until the reset the output is parked and both resets precharge CA and CB,
    as the logic does while the first word settles.
    """
    lines = (pwl("cal_in_a", 0, [times.start_a, times.end_a]) + pwl("cal_in_b", 0, [times.start_b, times.end_b])
             + pwl("cal_rst_a", 1, [times.start_a]) + pwl("cal_rst_b", 1, [times.start_b])
             + pwl("cal_int_a", 0, [times.reset, times.end_a]) + pwl("cal_int_b", 0, [times.end_a, times.end_b])
             + pwl("cal_park", 1, [times.reset, times.end_b]))
    clock_edges = [edge for rise in times.compare for edge in (rise, rise + tclk / 2)]
    lines += pwl("cal_clk", 0, clock_edges)
    swap = [times.compare[1] + 2 * tclk] if times.compare else []
    return lines + pwl("cal_swap", 0, swap)


def block_deck(title, header, netlist, control, sources):
    """The calibration blocks alone on the bias cell's vbt, the DAC word from setting.inc."""
    top = bench.root()
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {top}/rtl/fine_law.inc
.include {top}/benches/setting.inc
.param rrngp = 0

Vdd vdd 0 {{vdd}}
Iref iref 0 5u
Vcal_pd cal_pd 0 0
Vcal_rng cal_rng 0 {{vdd*rrngp}}
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Rbuf ibuf 0 100k
x_cref vhi vstep vmid vlo cal_pd vdd 0 cal_ref
x_csw rinp rinn rout ca cb vstep vmid vhi vlo cal_in_a cal_in_b cal_rst_a cal_rst_b cal_int_a cal_int_b cal_park vdd 0 cal_switches
x_crep rinp rinn rout ca cb vbt cal_rng man0 man1 man2 man3 man4 man5 man6 man7 cal_pd vdd 0 cal_replica
x_ccmp ca cb cal_swap cal_clk cal_out cal_pd vdd 0 cal_comparator
{sources}
""" + bench.control_section(control)


def word_lines(man, exp, replica_range):
    return f"alterparam manp = {man}\nalterparam expp = {exp}\nalterparam rrngp = {replica_range}\nreset\n"


def integration_lines(name, times, cycles, tclk=TCLK):
    """Control lines that measure the capacitors, the replica's effective gm/C and the levels of one decision.

    The step is read in the middle of the first integration, where nothing
    but gates loads the string. The park afterwards sends the replica's
    output current into vmid, which read the step 0.85 % low at tt. The high
    and low levels are where CB and CA stood when they were released.
    """
    middle = (times.start_a + times.end_a) / 2
    return (f"tran 5n {times.stop:.9g} 0 20n\n"
            f"meas tran va0 find v(ca) at={times.start_a - 0.1e-6:.9g}\n"
            f"meas tran va find v(ca) at={times.end_b + tclk:.9g}\n"
            f"meas tran vb0 find v(cb) at={times.start_b - 0.1e-6:.9g}\n"
            f"meas tran vb find v(cb) at={times.end_b + tclk:.9g}\n"
            f"meas tran vstep find v(vstep) at={middle:.9g}\n"
            f"meas tran vmid find v(vmid) at={middle:.9g}\n"
            "let vs = vstep - vmid\n"
            f"let step_{name}_mv = vs*1e3\n"
            f"let high_{name}_mv = (vb0 - vmid)*1e3\n"
            f"let low_{name}_mv = (vmid - va0)*1e3\n"
            f"let mid_{name}_mv = vmid*1e3\n"
            f"let diff_{name}_mv = (va - vb)*1e3\n"
            f"let gc_{name}_per_us = (va - va0 + vb0 - vb)/(2*vs*{cycles * tclk:.9g})*1e-6\n"
            f"let vos_{name}_mv = vs*((vb0 - vb) - (va - va0))/((vb0 - vb) + (va - va0))*1e3\n"
            + "".join(f"echo \"{kind}_{name}_{unit} = $&{kind}_{name}_{unit}\"\n"
                      for kind, unit in (("diff", "mv"), ("gc", "per_us"), ("vos", "mv"), ("step", "mv"),
                                         ("high", "mv"), ("low", "mv"), ("mid", "mv"))))


def figures(log, names):
    """The named figures of a run's echo lines, every one present and numeric."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise bench.BenchError(f"{match.group(1)} = {match.group(2)}: not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise bench.BenchError(f"no {', '.join(missing)} in the run's output")
    return found


class Levels(NamedTuple):
    """The levels in volts: vmid, and the step and CB's and CA's starting levels as distances from it."""
    mid: float
    step: float
    high: float
    low: float


IDEAL_LEVELS = Levels(MIDPOINT * 1.8, STEP * 1.8, REFERENCE * 1.8, REFERENCE * 1.8)


def levels_of(found, label):
    """The string's levels from an integration's figures."""
    return Levels(*(found[f"{kind}_{label}_mv"] * 1e-3 for kind in ("mid", "step", "high", "low")))


def integration(header, netlist, run, target, man, exp, label):
    """Difference, effective gm/C (per us), cancelled offset and the string's levels of one decision at a word."""
    times = timing(target.cycles)
    names = [f"{kind}_{label}_{unit}" for kind, unit in (("diff", "mv"), ("gc", "per_us"), ("vos", "mv"),
                                                           ("step", "mv"), ("high", "mv"), ("low", "mv"), ("mid", "mv"))]
    deck = block_deck(f"cal: {label}", header, netlist,
                      word_lines(man, exp, target.replica_range) + integration_lines(label, times, target.cycles),
                      controls(times))
    return figures(bench.run(deck, run, label), names)


def read_vcd(path):
    """Value changes of a VCD file as {signal name: [(time in s, value string)]}."""
    text = path.read_text() if hasattr(path, "read_text") else open(path).read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasurementError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise MeasurementError(f"{path}: no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasurementError(f"{path}: no end of definitions")
    changes = {name: [] for name in names.values()}
    # the initial values of $dumpvars come before the first time stamp
    time = 0.0
    for token in body[1].split()[2:]:
        if token.startswith("#"):
            time = int(token[1:]) * unit
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes[names[token[1:]]].append((time, token[0].lower()))
        else:
            raise MeasurementError(f"{path}: unread token {token!r}")
    return changes


def value_at(changes, name, time):
    """A signal's value (0 or 1) just before a time."""
    before = [value for at, value in changes[name] if at < time]
    if not before or before[-1] not in "01":
        raise MeasurementError(f"{name} has no known value before {time:.6g} s")
    return int(before[-1])


def rises(changes, name):
    return [at for at, value in changes[name] if value == "1"]


def read_trace(changes):
    """The search's decisions as (word index, direct, swapped), from the logic's events.

    A decision is three comparator clocks: one thrown away and the direct one,
    both with cal_swap low, and the swapped one with it high. The result of each
    is cal_out at the next clock edge, when the logic samples it.
    """
    needed = [f"d_m{bit}" for bit in range(8)] + [f"d_e{bit}" for bit in range(3)]
    needed += ["d_cal_clk", "d_cal_swap", "d_cal_out", "d_clk"]
    missing = [name for name in needed if name not in changes]
    if missing:
        raise MeasurementError(f"trace: no {', '.join(missing)}")
    clocks = rises(changes, "d_cal_clk")
    edges = rises(changes, "d_clk")
    results = []
    for rise in clocks:
        later = [edge for edge in edges if edge > rise + 1e-12]
        if not later:
            raise MeasurementError(f"trace: no clock edge after the comparator clock at {rise:.6g} s")
        man = sum(value_at(changes, f"d_m{bit}", rise + 1e-12) << bit for bit in range(8))
        exp = sum(value_at(changes, f"d_e{bit}", rise + 1e-12) << bit for bit in range(3))
        if man < 128:
            raise MeasurementError(f"trace: mantissa {man} below 128 at {rise:.6g} s")
        results.append((exp * 128 + man - 128, value_at(changes, "d_cal_swap", rise + 1e-12),
                        value_at(changes, "d_cal_out", later[0] + 1e-12)))
    if len(results) % 3:
        raise MeasurementError(f"trace: {len(results)} comparator clocks, not three a decision")
    decisions = []
    for warm, direct, swapped in zip(results[0::3], results[1::3], results[2::3]):
        if not warm[0] == direct[0] == swapped[0] or (warm[1], direct[1], swapped[1]) != (0, 0, 1):
            raise MeasurementError(f"trace: comparator clocks out of order at word index {direct[0]}")
        decisions.append((direct[0], direct[2], swapped[2]))
    return decisions


def decision(direct, swapped):
    """above, below or tie from the direct and the swapped comparison."""
    if direct and not swapped:
        return "above"
    if swapped and not direct:
        return "below"
    return "tie"


# replica-to-cutoff table

CORRECTION_MIN = -64
CORRECTION_MAX = 63


def threshold(target, levels=IDEAL_LEVELS, tclk=TCLK):
    """The replica's gm/C (per second) at which a decision turns: 2 gm/C Vs N tclk = vhi - vlo."""
    return (levels.high + levels.low) / (2 * levels.step) / (target.cycles * tclk)


def interpolate_log(points, x):
    """y at x on the straight lines through (x, y) points in log-log, extended from the end segments."""
    points = sorted(points)
    if len(points) < 2 or any(px <= 0 or py <= 0 for px, py in points):
        raise bench.BenchError(f"{points}: need two or more positive points")
    if len({px for px, _ in points}) != len(points):
        raise bench.BenchError(f"{points}: repeated abscissa")
    if x <= 0:
        raise bench.BenchError(f"{x}: not positive")
    segment = 0
    while segment < len(points) - 2 and x > points[segment + 1][0]:
        segment += 1
    (x0, y0), (x1, y1) = points[segment], points[segment + 1]
    slope = math.log(y1 / y0) / math.log(x1 / x0)
    return y0 * (x / x0) ** slope


def correction_row(target, replica_points, cutoffs, words, levels=IDEAL_LEVELS):
    """Correction in 1/256 of the word for each code of the target's range, with the clipped codes.

    For a threshold word between codes c and c + 1, a part whose replica and
    filter both sit a factor k from typical reaches the threshold where the
    typical replica's gm/C is threshold / k, and needs the filter word whose
    typical cutoff is target / k. The entry is that word over the threshold
    word, taken at the geometric middle of the code's interval.
    """
    if len(cutoffs) != 64 or len(words) != 64:
        raise bench.BenchError(f"{len(cutoffs)} cutoffs and {len(words)} words, expected 64 of each")
    values = [man << exp for man, exp in words]
    if any(b <= a for a, b in zip(values, values[1:])) or any(b <= a for a, b in zip(cutoffs, cutoffs[1:])):
        raise bench.BenchError("words and cutoffs must rise with the code")
    turn = threshold(target, levels)
    cutoff_points = list(zip(values, cutoffs))
    inverse = [(fc, value) for value, fc in cutoff_points]
    row, clipped = [], []
    for code in range(64):
        upper = values[code + 1] if code < 63 else values[code] * values[code] / values[code - 1]
        middle = math.sqrt(values[code] * upper)
        k = turn / interpolate_log(replica_points, middle)
        needed = interpolate_log(inverse, target.hz / k)
        entry = round(256 * (needed / middle - 1))
        if not CORRECTION_MIN <= entry <= CORRECTION_MAX:
            clipped.append(code)
            entry = min(max(entry, CORRECTION_MIN), CORRECTION_MAX)
        row.append(entry)
    return row, clipped


# search on the model, the logic under d_cosim

# targets as the control register codes them
TARGET_CODES = {target.name: index for index, target in enumerate(CAL_TARGETS)}
CLOCKS = {10e6: 0, 8e6: 1}
LOGIC_SIGNALS = ([f"d_m{bit}" for bit in range(8)] + [f"d_e{bit}" for bit in range(3)]
                 + ["d_rng", "d_busy", "d_done", "d_fail", "d_cal_pd", "d_cal_clk", "d_cal_swap", "d_cal_out",
                    "d_clk", "d_we"])


def bus_writes(writes, period, first):
    """Sources of the register port for writes [(address, data)], one a period from clock edge first on."""
    lines = []
    edges = [first + 2 * index * period for index in range(len(writes))]
    def source(name, values):
        points = [(0.0, 0)]
        for edge, value in zip(edges, values):
            points += [(edge - period / 2, points[-1][1]), (edge - period / 2 + EDGE, value)]
        values_text = " ".join(f"{time:.9g} {{vdd*{value}}}" for time, value in points)
        return f"V{name}_src {name}_src 0 pwl({values_text})\nR{name} {name}_src {name} 1k\n"
    we = []
    for edge in edges:
        we += [(edge - period / 2, 1), (edge + period / 2, 0)]
    we_points = [(0.0, 0)]
    for time, value in we:
        we_points += [(time, we_points[-1][1]), (time + EDGE, value)]
    lines.append("Vwe_src we_src 0 pwl(" + " ".join(f"{t:.9g} {{vdd*{v}}}" for t, v in we_points) + ")\n"
                 "Rwe we_src we 1k\n")
    for bit in range(3):
        lines.append(source(f"a{bit}", [(address >> bit) & 1 for address, _ in writes]))
    for bit in range(12):
        lines.append(source(f"w{bit}", [(data >> bit) & 1 for _, data in writes]))
    return "".join(lines)


# biquad_ctrl's ports in d_cosim's order, as benches/ctrl.inc lists them
LOGIC_INPUTS = (["d_clk", "d_rst", "d_we", "d_a2", "d_a1", "d_a0"] + [f"d_w{bit}" for bit in reversed(range(12))]
                + ["d_cal_out"])
CAL_LINES = ["cal_pd", "cal_rng", "cal_rst_a", "cal_rst_b", "cal_int_a", "cal_int_b", "cal_park", "cal_in_a",
             "cal_in_b", "cal_swap", "cal_clk"]
LOGIC_OUTPUTS = (["d_rng"] + [f"d_m{bit}" for bit in reversed(range(8))] + [f"d_e{bit}" for bit in reversed(range(3))]
                 + ["d_sat", "d_pd"] + [f"d_r{bit}" for bit in reversed(range(12))] + ["d_busy", "d_done", "d_fail"]
                 + [f"d_{line}" for line in CAL_LINES])
# ngspice lowercases the deck, sim_args included, so the run folder holds a copy
# of the compiled logic under a lowercase name
LOGIC_COPY = "biquad_ctrl.vvp"


def logic_part(clock):
    """biquad_ctrl under d_cosim on a digital clock, its word and calibration lines to analog nodes.

    A digital oscillator clocks the logic, because an analog clock's edges made
    the solver stop some 40 times a cycle and the search run 25 times slower.
    """
    inputs = LOGIC_INPUTS[1:]
    analog_in = " ".join(name[2:] if name != "d_rst" else "rst_n" for name in inputs)
    lines = [".model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["{LOGIC_COPY}"]',
             f".model register_clock d_osc(cntl_array=[-1 1] freq_array=[{clock:.9g} {clock:.9g}] duty_cycle=0.5 "
             "init_phase=180 rise_delay=1e-10 fall_delay=1e-10)",
             "Vclock_control clock_control 0 0",
             "a_clock clock_control d_clk register_clock",
             f"a_in [{analog_in}] [{' '.join(inputs)}] to_logic",
             f"a_ctrl [{' '.join(LOGIC_INPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] null ctrl"]
    driven = [f"d_m{bit}" for bit in range(8)] + [f"d_e{bit}" for bit in range(3)] + [f"d_{line}" for line in CAL_LINES]
    analog = [f"man{name[3:]}" if name.startswith("d_m") else f"exp{name[3:]}" if name.startswith("d_e") else name[2:]
              for name in driven]
    lines.append(f"a_out [{' '.join(driven)}] [{' '.join(analog)}] to_analog")
    return "\n".join(lines) + "\n"


def copy_logic(folder):
    """The compiled logic into a run folder, for logic_part's deck."""
    source = bench.root() / "build" / "rtl" / "biquad_ctrl.vvp"
    if not source.is_file():
        raise bench.BenchError(f"{source}: no compiled logic; run make rtl")
    shutil.copyfile(source, Path(folder) / LOGIC_COPY)


def model_deck(title, header, target, points, clock, stop, levels, offset=0.0):
    """The logic's whole search under d_cosim on a model replica whose gm/C follows the word.

    points are (word value, gm/C per second) of the transistor replica at this
    corner, and levels the string's taps there. The replica is a current source into ideal capacitors, its gm/C
    interpolated in log-log from points, with ideal switches and levels. The
    comparator decides the sign of V(CA) - V(CB), swapped with cal_swap, at each
    rise of cal_clk, with offset added.
    """
    top = bench.root()
    period = 1 / clock
    first = 2e-6
    writes = [(0, (64 if target.rng == "high" else 0) | target.code),
              (3, 2 | TARGET_CODES[target.name] << 2 | CLOCKS[clock] << 4)]
    table = ", ".join(f"{math.log(value):.6g}, {math.log(gc):.6g}" for value, gc in sorted(points))
    word = (" + ".join(f"{1 << bit}*v(man{bit})" for bit in range(8)) + ")/vdd*pow(2, ("
            + " + ".join(f"{1 << bit}*v(exp{bit})" for bit in range(3)) + ")/vdd)")
    signals = " ".join(LOGIC_SIGNALS)
    return f"""* {title}
.include {header}
.option num_threads=1
.param cap = {REPLICA_CAP:.6g}

Vdd vdd 0 {{vdd}}
* the clock runs through reset, because the logic's asynchronous reset needs
* an edge to act on under d_cosim
Vrst rst_src 0 pwl(0 0 {first + 5.5 * period:.9g} 0 {first + 5.5 * period + EDGE:.9g} {{vdd}})
Rrst rst_src rst_n 1k
{bus_writes(writes, period, first + 10 * period)}
{logic_part(clock)}

* levels of cal_ref, as the transistor string gave them at this corner
Vmid vmid 0 {levels.mid:.9g}
Vstep vstep vmid {levels.step:.9g}
Vhi vhi vmid {levels.high:.9g}
Vlo vlo vmid {-levels.low:.9g}

* switches of cal_switches
.model cal_switch sw vt={{vdd/2}} vh=0.05 ron=200 roff=1e12
Sstep_p rinp vstep cal_in_a 0 cal_switch
Smid_p rinp vmid vmid_p_on 0 cal_switch
Estep_p vmid_p_on 0 vdd cal_in_a 1
Sstep_n rinn vstep cal_in_b 0 cal_switch
Smid_n rinn vmid vmid_n_on 0 cal_switch
Estep_n vmid_n_on 0 vdd cal_in_b 1
Sint_a rout ca cal_int_a 0 cal_switch
Sint_b rout cb cal_int_b 0 cal_switch
Spark rout vmid cal_park 0 cal_switch
Srst_a ca vlo cal_rst_a 0 cal_switch
Srst_b cb vhi cal_rst_b 0 cal_switch

* replica: gm/C from the word on the DAC lines
Bgc gc 0 V = exp(pwl(ln(max(({word}, 1)), {table}))
Brep 0 rout I = cap*v(gc)*(v(rinp) - v(rinn))
Rrout rout vmid 1g
Cca ca 0 {{cap}}
Ccb cb 0 {{cap}}

* comparator, sampled on cal_clk
Bcmp cmp 0 V = ((v(ca) - v(cb))*(v(cal_swap) > vdd/2 ? -1 : 1) + {offset:.6g}) > 0 ? vdd : 0
a_cmp [cmp] [d_cmp] to_logic
a_latch d_cmp d_cal_clk null null d_cmp_q null cmp_latch
.model cmp_latch d_dff
a_cmp_out [d_cmp_q] [cal_out] to_analog

.control
save v(ca) v(cb)
tran 1u {stop:.9g} 0 1u
eprvcd {signals} > search.vcd
.endc
.end
"""


def decision_lines(name, times, tclk=TCLK):
    """Control lines that print cal_out after the direct and the swapped comparison of one decision."""
    direct, swapped = (rise + 0.45 * tclk for rise in times.compare[1:])
    return (f"tran 5n {times.stop:.9g} 0 20n\n"
            f"meas tran direct_{name}_v find v(cal_out) at={direct:.9g}\n"
            f"meas tran swapped_{name}_v find v(cal_out) at={swapped:.9g}\n"
            f"meas tran va_final find v(ca) at={times.end_b + tclk:.9g}\n"
            f"meas tran vb_final find v(cb) at={times.end_b + tclk:.9g}\n"
            f"let diff_{name}_mv = (va_final - vb_final)*1e3\n"
            f"echo \"direct_{name}_v = $&direct_{name}_v\"\n"
            f"echo \"swapped_{name}_v = $&swapped_{name}_v\"\n"
            f"echo \"diff_{name}_mv = $&diff_{name}_mv\"\n")


def logic_level(volts, vdd):
    """0 or 1 from a logic line's voltage, failing between 30 and 70 % of vdd."""
    if volts < 0.3 * vdd:
        return 0
    if volts > 0.7 * vdd:
        return 1
    raise bench.BenchError(f"{volts:.4g} V is not a logic level at vdd = {vdd:g} V")


def transistor_decision(header, netlist, run, target, index, label, vdd):
    """(direct, swapped, difference in mV) of one decision at word index on the calibration blocks."""
    times = timing(target.cycles, compare=True)
    man, exp = 128 + (index & 0x7F), index >> 7
    names = [f"direct_{label}_v", f"swapped_{label}_v", f"diff_{label}_mv"]
    deck = block_deck(f"cal: decision {label}", header, netlist,
                      word_lines(man, exp, target.replica_range) + decision_lines(label, times), controls(times))
    found = figures(bench.run(deck, run, label), names)
    return logic_level(found[names[0]], vdd), logic_level(found[names[1]], vdd), found[names[2]]


# vcm on entering calibration

WAKE = 5e-6


def vcm_shift(header, netlist, run, target, man, exp):
    """vcm's move in mV on entering calibration, and its largest excursion.

    The move is vcm averaged over the decision's two integrations against vcm
    before the calibration wakes. The excursion is the peak in between, most of
    it the kick that the replica's waking tail gives the shared vbt.
    """
    times = timing(target.cycles, start=WAKE + 3e-6, compare=True)
    sources = (controls(times) + pwl("cal_pd", 1, [WAKE])
               + f"Vcal_rng cal_rng 0 {{vdd*{target.replica_range}}}\n")
    control = (bench.select_word(target.rng, man, exp, target.code)
               + f"tran 5n {times.stop:.9g} 0 20n\n"
               f"meas tran vcm_before avg v(vcm) from=2u to={WAKE:.9g}\n"
               f"meas tran vcm_during avg v(vcm) from={times.start_a:.9g} to={times.end_b:.9g}\n"
               f"meas tran vcm_high max v(vcm) from={WAKE:.9g} to={times.stop:.9g}\n"
               f"meas tran vcm_low min v(vcm) from={WAKE:.9g} to={times.stop:.9g}\n"
               "let vcm_move_mv = (vcm_during - vcm_before)*1e3\n"
               "let vcm_up_mv = (vcm_high - vcm_before)*1e3\n"
               "let vcm_down_mv = (vcm_before - vcm_low)*1e3\n"
               "echo \"vcm_move_mv = $&vcm_move_mv\"\n"
               "echo \"vcm_up_mv = $&vcm_up_mv\"\n"
               "echo \"vcm_down_mv = $&vcm_down_mv\"\n")
    deck = bench.filter_deck("cal: vcm while the calibration runs", header, netlist, control, calibration=sources)
    found = figures(bench.run(deck, run, "vcm_shift"), ["vcm_move_mv", "vcm_up_mv", "vcm_down_mv"])
    return abs(found["vcm_move_mv"]), max(found["vcm_up_mv"], found["vcm_down_mv"])
