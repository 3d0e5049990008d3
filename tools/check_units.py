"""Compare the unit counts of an extracted, merged netlist with its schematic, exactly.

signoff's LVS merges parallel devices and compares their total width within
1 %, so one DAC or mirror unit drawn on the wrong net of two can pass it. Here
every device is keyed by its model, its terminals' nets, W and L, and the
number of units under each key must be the same on both sides.

Terminals are matched by net name: the layout labels every port and internal
net of the schematic, so Magic keeps those names, and a net that Magic had to
name itself is reported. Drain and source are taken in either order. A MOS
whose drain, gate and source are one net is a dummy and is left out. Wire
capacitors of the extraction (C lines) are not units.

    python3 tools/check_units.py SCHEMATIC.spice EXTRACTED.spice
"""

import re
import sys
from collections import Counter

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KIT_PREFIX = "sky130_fd_pr__"


class UnitError(ValueError):
    """A netlist that this check cannot read."""


def _number(text, line):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise UnitError(f"unreadable value {text!r} in: {line}")
    return float(match[1]) * SCALE[match[2] or ""]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith("+"):
            if not lines:
                raise UnitError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text, extracted):
    """Return (ports, nets, units by key, dummy units) of the one subcircuit in a netlist."""
    ports = None
    ended = False
    nets = set()
    units = Counter()
    dummies = 0
    for line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            if ports is not None:
                raise UnitError("more than one .subckt")
            ports = tuple(words[2:])
            nets.update(ports)
            continue
        if words[0] == ".ends":
            ended = True
            continue
        if ports is None or ended:
            raise UnitError(f"line outside the .subckt: {line}")
        if words[0].startswith("c") and extracted:
            continue
        if not words[0].startswith("x"):
            raise UnitError(f"unread line: {line}")

        # instance: nets, model, parameters
        first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if first_parameter < 3:
            raise UnitError(f"no model in: {line}")
        model = words[first_parameter - 1]
        terminals = words[1:first_parameter - 1]
        if not model.startswith(KIT_PREFIX):
            raise UnitError(f"not a kit device: {line}")
        values = {}
        for word in words[first_parameter:]:
            key, _, value = word.partition("=")
            if not key or not value:
                raise UnitError(f"unreadable parameter {word!r} in: {line}")
            values[key] = _number(value, line)
        for key in ("w", "l"):
            if key not in values:
                raise UnitError(f"no {key} in: {line}")
        if "mult" in values and "m" in values and values["mult"] != values["m"]:
            raise UnitError(f"mult and m differ in: {line}")
        count = values.get("mult", values.get("m", 1.0))
        if count != int(count) or count < 1:
            raise UnitError(f"unit count {count:g} in: {line}")

        if "fet" in model:
            if len(terminals) != 4:
                raise UnitError(f"a MOS needs four nets: {line}")
            drain, gate, source, bulk = terminals
            if drain == gate == source:
                dummies += int(count)
                continue
            terminals = [min(drain, source), gate, max(drain, source), bulk]
        nets.update(terminals)
        units[(model, tuple(terminals), float(f"{values['w']:.6g}"), float(f"{values['l']:.6g}"))] += int(count)
    if ports is None:
        raise UnitError("no .subckt")
    if not ended:
        raise UnitError("no .ends")
    if not units:
        raise UnitError("no devices")
    return ports, nets, units, dummies


def describe(key):
    model, terminals, width, length = key
    return f"{model} {' '.join(terminals)} w={width:g} l={length:g}"


def compare(schematic_text, extracted_text):
    """Return the list of differences (empty when the counts match) and a summary line."""
    ports, nets, units, _ = read(schematic_text, extracted=False)
    drawn_ports, drawn_nets, drawn_units, dummies = read(extracted_text, extracted=True)
    differences = []
    if drawn_ports != ports:
        differences.append(f"ports differ: schematic {' '.join(ports)}, extracted {' '.join(drawn_ports)}")
    for net in sorted(drawn_nets - nets):
        differences.append(f"extracted net {net} is not in the schematic (a net that the layout does not label)")
    for key in sorted(set(units) | set(drawn_units)):
        if units[key] != drawn_units[key]:
            differences.append(f"schematic {units[key]}, extracted {drawn_units[key]}: {describe(key)}")
    summary = (f"{len(units)} device groups, {sum(units.values())} units in the schematic, "
               f"{sum(drawn_units.values())} extracted ({dummies} dummy units left out)")
    return differences, summary


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            schematic_text = handle.read()
        with open(argv[2]) as handle:
            extracted_text = handle.read()
        differences, summary = compare(schematic_text, extracted_text)
    except (OSError, UnitError) as error:
        print(f"check_units: {error}", file=sys.stderr)
        return 1
    if differences:
        for line in differences:
            print(f"check_units: {line}", file=sys.stderr)
        print(f"check_units: FAIL, {len(differences)} differences between {argv[1]} and {argv[2]}; {summary}",
              file=sys.stderr)
        return 1
    print(f"check_units: {summary}, every unit count matches")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
