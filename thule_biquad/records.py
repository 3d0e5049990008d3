"""Design records of the schematic filter: device operating points, noise contributions and DC levels."""

import math
import re
from pathlib import Path
from typing import NamedTuple

from . import bench

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# corner header, as signoff writes it


class Corner(NamedTuple):
    process: str
    vdd: float
    temperature: float
    rescap: str


CORNERS = {
    "ss_cold": Corner("ss", 1.62, -40, "high"),
    "tt": Corner("tt", 1.8, 27, "typical"),
    "ss_hot": Corner("ss", 1.62, 85, "high"),
    "ff_cold": Corner("ff", 1.98, -40, "low"),
}

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")


class RecordError(RuntimeError):
    """A record could not be made from the results given."""


def corner_header(name, pdk_root=None):
    """Simulation header of a corner: the kit's files one by one, then .temp and vdd."""
    if name not in CORNERS:
        raise RecordError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    corner = CORNERS[name]
    combined = f"{pdk_root or bench.PDK_ROOT}/sky130A/libs.tech/combined"
    parameters = "nom" if corner.rescap == "typical" else corner.rescap
    title = f"{corner.process}, {corner.vdd:g} V, {corner.temperature:g} C"
    if corner.rescap != "typical":
        title += f", res {corner.rescap}, cap {corner.rescap}"
    files = ([f"continuous/parameters_fet_{corner.process}.spice",
              f"continuous/parameters_res_{parameters}.spice",
              f"continuous/parameters_cap_{parameters}.spice"]
             + [f"continuous/{model}.spice" for model in MODEL_FILES]
             + [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
                f"rescap/res_{corner.rescap}__cap_{corner.rescap}.spice",
                f"rescap/res_{corner.rescap}__cap_{corner.rescap}__lin.spice"])
    switches = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
    return (f"* run at {title}\n"
            + "".join(f".param {switch}\n" for switch in switches)
            + "".join(f".include {combined}/{path}\n" for path in files)
            + f".temp {corner.temperature:g}\n.param vdd={corner.vdd:g}\n")


def thermal_voltage(temperature):
    """kT/q in V at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def schematic_folder(folder, corner):
    """Header of a corner and the schematic cell netlists, written into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    text = corner_header(corner)
    missing = [line.split()[1] for line in text.splitlines()
               if line.startswith(".include") and not Path(line.split()[1]).is_file()]
    if missing:
        raise RecordError(f"corner {corner}: the kit has no {missing[0]}")
    header.write_text(text)
    netlist.write_text("".join((bench.root() / "cells" / f"{name}.spice").read_text() for name in bench.CELLS))
    return header, netlist


# devices of a cell

class Device(NamedTuple):
    name: str
    model: str
    channel: str


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise RecordError(f"continuation with no line before it: {line!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuit_lines(text, name):
    """Lines of one .subckt in a netlist, continuations joined and comments dropped."""
    inside, body = False, []
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise RecordError(f"subcircuit {name} defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
            body.append(None)
        elif inside:
            body.append(line)
    if inside:
        raise RecordError(f"subcircuit {name} has no .ends")
    if not body:
        raise RecordError(f"no subcircuit {name}")
    return [line for line in body if line is not None]


def instance_cell(line):
    """Subcircuit or model name of an X line: its last word before the first parameter."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise RecordError(f"not an instance line: {line!r}")
    return words[-1].lower()


def mos_devices(text, cell):
    """The kit's MOS devices of a cell, in netlist order, as Device(name, model, channel)."""
    devices = []
    for line in subcircuit_lines(text, cell):
        if not line.lower().startswith("x"):
            continue
        model = instance_cell(line)
        found = re.fullmatch(r"sky130_fd_pr__([np])fet_\w+", model)
        if found:
            devices.append(Device(line.split()[0].lower(), model, found.group(1)))
    if not devices:
        raise RecordError(f"{cell}: no MOS devices of the kit")
    return devices


def check_instance(text, parent, instance, cell):
    """Fail unless parent places instance as a copy of cell."""
    for line in subcircuit_lines(text, parent):
        if line.split()[0].lower() == instance:
            if instance_cell(line) != cell:
                raise RecordError(f"{parent}: {instance} is a {instance_cell(line)}, not a {cell}")
            return
    raise RecordError(f"{parent}: no instance {instance}")


def device_vector(path, device, parameter):
    """ngspice's name of a device parameter inside the filter, e.g. @m.x_core.x_int2.xm1.msky130_fd_pr__nfet_01v8[id]."""
    return f"@m.x_core.{path}.{device.name}.m{device.model}[{parameter}]"


# operating points

OP_PARAMETERS = ("id", "vgs", "vds", "vdsat", "vth")


def op_lines(placed, output):
    """Control lines that print every parameter of every (instance path, Device) into output."""
    lines = []
    for index, (path, device) in enumerate(placed):
        vectors = " ".join(device_vector(path, device, parameter) for parameter in OP_PARAMETERS)
        lines.append(f"print {vectors} {'>' if index == 0 else '>>'} {output}\n")
    return "".join(lines)


def read_prints(path):
    """Name and value of every 'name = value' line that ngspice's print wrote, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        try:
            if not found:
                raise ValueError
            value = float(found.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a 'name = value' line: {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {value} is not finite")
        if found.group(1) in values:
            raise RecordError(f"{path}:{number}: {found.group(1)} printed twice")
        values[found.group(1)] = value
    if not values:
        raise RecordError(f"{path}: empty")
    return values


def read_operating_points(path, placed):
    """{(instance path, device name): {parameter: value}} for every placed device, from op_lines' output."""
    values = read_prints(path)
    points = {}
    for instance, device in placed:
        point = {}
        for parameter in OP_PARAMETERS:
            vector = device_vector(instance, device, parameter)
            if vector not in values:
                raise RecordError(f"{path}: no {vector}")
            point[parameter] = values.pop(vector)
        points[(instance, device.name)] = point
    if values:
        raise RecordError(f"{path}: unexpected {next(iter(values))}")
    return points


# Devices that are meant to leave saturation, by designer name in each cell.
# A device with no entry is an analog device, and a negative margin on it is a fault.
ROLES = {
    "ota_prog": ((r"xi\w+", "bit inverter"), (r"xs\w+", "switch"), (r"xmd\d+", "triode degeneration")),
    "buffer": (),
}


def role(cell, name):
    """A device's designed role: a role from ROLES, or 'analog'."""
    for pattern, label in ROLES.get(cell, ()):
        if re.fullmatch(pattern, name):
            return label
    return "analog"


def saturation_margin(vds, vdsat, temperature):
    """|vds| - max(|vdsat|, 4 kT/q), in V."""
    return abs(vds) - max(abs(vdsat), 4 * thermal_voltage(temperature))


def is_off(vgs, temperature):
    """True when the gate sits at the source, within 4 kT/q."""
    return abs(vgs) < 4 * thermal_voltage(temperature)


def status(cell, name, point, temperature):
    """(margin in V, status text) of one device; the text starts with FAULT for an analog device out of saturation."""
    margin = saturation_margin(point["vds"], point["vdsat"], temperature)
    designed = role(cell, name)
    off = is_off(point["vgs"], temperature)
    if designed != "analog":
        return margin, designed + (", off" if off else "")
    if off:
        return margin, "off"
    if margin >= 0:
        return margin, "saturated"
    return margin, "FAULT: negative margin"


# noise

def noise_start(start, stop, points):
    """Lowest frequency at or above start of a decade grid that ends exactly at stop.

    ngspice's summary integrates up to the last point of the sweep, which falls
    short of stop unless stop lies on the grid.
    """
    if not (0 < start < stop) or points < 1:
        raise RecordError(f"no noise sweep from {start} to {stop} Hz at {points} points a decade")
    steps = math.floor(points * math.log10(stop / start) * (1 + 1e-12))
    return stop / 10 ** (steps / points)


FLICKER = ("1overf",)
MOS_TERMS = ("1overf", "id", "igs", "igd", "igb", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb")
RESISTOR_TERMS = ("1overf", "thermal")


class Contribution(NamedTuple):
    flicker: float
    thermal: float

    @property
    def total(self):
        return self.flicker + self.thermal


def read_noise_summary(path, output="onoise_total", tolerance=1e-3):
    """Integrated output noise power by element, from 'print all' of ngspice's summary plot.

    Returns (total in V^2, {element: Contribution in V^2}). ngspice prints rms
    values, each element's terms as element.term (MOS) or element_term
    (resistors). Every element's terms must add up to its total, and the
    elements to the output total, within tolerance, so a term or an element
    that is missed or counted twice fails.
    """
    values = read_prints(path)
    if output not in values:
        raise RecordError(f"{path}: no {output}")
    total = values[output] ** 2
    if not total > 0:
        raise RecordError(f"{path}: {output} is {values[output]}")

    names = {name[len(output) + 1:]: value for name, value in values.items()
             if name.startswith(output) and name != output and name[len(output)] in "._"}
    stray = [name for name in values if name.startswith(output) and name != output
             and name[len(output)] not in "._"]
    if stray:
        raise RecordError(f"{path}: {stray[0]} is not an element of {output}")

    elements = {}
    terms = {}
    for name, value in names.items():
        for separator, known in ((".", MOS_TERMS), ("_", RESISTOR_TERMS)):
            element, _, term = name.rpartition(separator)
            if element in names and term in known:
                terms.setdefault(element, {})[term] = value ** 2
                break
        else:
            elements[name] = value ** 2
    orphans = sorted(set(terms) - set(elements))
    if orphans:
        raise RecordError(f"{path}: terms of {orphans[0]}, which is itself a term")

    contributions = {}
    for element, power in elements.items():
        parts = terms.get(element)
        if not parts:
            raise RecordError(f"{path}: {output}.{element} has no terms")
        flicker = sum(value for term, value in parts.items() if term in FLICKER)
        thermal = sum(value for term, value in parts.items() if term not in FLICKER)
        if not math.isclose(flicker + thermal, power, rel_tol=tolerance, abs_tol=1e-12 * total):
            raise RecordError(f"{path}: terms of {element} add up to {flicker + thermal:.4g} V^2, "
                              f"its total is {power:.4g} V^2")
        contributions[element] = Contribution(flicker, thermal)
    summed = sum(part.total for part in contributions.values())
    if not math.isclose(summed, total, rel_tol=tolerance):
        raise RecordError(f"{path}: elements add up to {summed:.4g} V^2, {output} is {total:.4g} V^2")
    return total, contributions


def element_label(element):
    """Designer's instance path of a noise element: m.x_core.x_int2.xm1.msky130_fd_pr__nfet_01v8 -> x_int2.xm1.

    A kit device is a subcircuit, so the last level (its inner device) is dropped.
    A top-level element of the bench keeps its name.
    """
    kind, dot, path = element.partition(".")
    if not dot:
        return element
    levels = path.split(".")
    if len(levels) < 2:
        raise RecordError(f"noise element {element!r} has no instance path")
    levels = levels[:-1]
    if levels[0] == "x_core":
        levels = levels[1:]
    return ".".join(levels)


def group_noise(contributions, key=element_label):
    """Contributions summed by key(element), largest total first, as a list of (label, Contribution)."""
    grouped = {}
    for element, part in contributions.items():
        label = key(element)
        flicker, thermal = grouped.get(label, (0.0, 0.0))
        grouped[label] = (flicker + part.flicker, thermal + part.thermal)
    rows = [(label, Contribution(*powers)) for label, powers in grouped.items()]
    return sorted(rows, key=lambda row: (-row[1].total, row[0]))


def block_label(element):
    """The block of the filter that a noise element sits in (x_int2), or the bench."""
    label = element_label(element)
    return label.split(".")[0] if "." in label else "bench"


# DC levels

def dc_levels(data):
    """Rows of (vin, x, y, vout) offsets from vcm in V, from a DC sweep read by read_wrdata."""
    names = ("v(vin)", "v(x_core.x)", "v(x_core.y)", "v(vout)", "v(vcm)")
    missing = [name for name in names if name not in data]
    if missing:
        raise RecordError(f"DC sweep has no {missing[0]}")
    vin, x, y, vout, vcm = (data[name] for name in names)
    rows = [(float(a - d), float(b - d), float(c - d), float(e - d)) for a, b, c, e, d in zip(vin, x, y, vout, vcm)]
    return rows
