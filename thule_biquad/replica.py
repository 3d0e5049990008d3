"""Decks of the calibration's analog part, and the replica-to-cutoff correction from their figures."""

import math
import re
from typing import NamedTuple

from . import bench
from .measure import MeasurementError, read_wrdata

# the calibration blocks, beside the filter's cells
CAL_CELLS = ("cal_ref", "cal_switches", "cal_replica", "cal_comparator")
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


# integration cycles at 10 MHz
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
