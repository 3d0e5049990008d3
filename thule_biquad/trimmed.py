"""The settings that a trimmed part runs, and what is measured there: linearity, dynamic range and tail headroom."""

import re
from pathlib import Path

from . import bench, trim
from .measure import MeasurementError, dr_db, integrated_noise, read_wrdata, swing_for_thd, thd, tone

# trim targets of each range, as production trims them
TARGETS = {"low": (100e3, 10e3), "high": (100e3, 1e6)}
BOLTZMANN_OVER_Q = 8.617333e-5
KIT_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
OTA_INSTANCES = ("x_in", "x_int1", "x_int2", "x_damp")


# Trim

def trim_inputs(header):
    """Ratio table at the header's temperature, the netlists' digest and the law's words."""
    table = trim.table_at(bench.ratio_tables(), bench.header_temperature(header))
    return table, trim.netlist_digest(bench.netlists() + bench.law_files()), bench.law()


def trimmed_codes(header, netlist, run_folder, targets=TARGETS):
    """Trimmed code of every target, from one measured cutoff per range and the table at the header's temperature.

    Returns the codes by (range, target), the (code, fraction) pairs that the
    trim with a fraction returns for the same measurements, and the measured
    reference cutoffs by range.
    """
    table, digest, words = trim_inputs(header)
    references = [(rng, table[rng].reference_code) for rng in targets]
    cutoffs = measured_cutoffs(header, netlist, run_folder, references, "reference")
    measured = {rng: cutoffs[rng, code] for rng, code in references}
    codes, fine = {}, {}
    for rng, range_targets in targets.items():
        reference = table[rng].reference_code
        for target in range_targets:
            codes[rng, target] = trim.trim_code(table, rng, reference, measured[rng], target, digest)
            fine[rng, target] = trim.trim_setting(table, words, rng, reference, measured[rng], target, digest)
    return codes, fine, measured


def retrimmed(header, fine, cutoffs):
    """Second step of the trim with a fraction, from the cutoff measured at each first-step setting.

    fine maps (range, target) to the (code, fraction) of the first step, and
    cutoffs holds the cutoff measured there, keyed by bench.setting().
    """
    table, digest, words = trim_inputs(header)
    return {(rng, target): trim.retrim_setting(table, words, rng, (code, fraction),
                                               cutoffs[bench.setting(rng, code, fraction)], target, digest)
            for (rng, target), (code, fraction) in fine.items()}


def measured_cutoffs(header, netlist, run_folder, settings, name):
    """Cutoff of each setting, (range, code) or (range, code, fraction), from one deck."""
    run_folder = Path(run_folder)
    control = "".join(bench.ac_lines(setting[0], setting[1], f"{name}_{bench.label(setting)}.dat",
                                     fraction=setting[2] if len(setting) > 2 else 0) for setting in settings)
    bench.run(bench.filter_deck(f"{name}: cutoffs", header, netlist, control), run_folder, name)
    return {setting: bench.measured_cutoff(run_folder / f"{name}_{bench.label(setting)}.dat") for setting in settings}


# Tone runs

def _tran_lines(ftone, output, periods=8, settle=3.5):
    period = 1 / ftone
    return (f"tran {period / 512:.4g} {periods * period:.4g} {settle * period:.4g} {period / 256:.4g}\n"
            f"wrdata {output} v(vout) v(vcm)\n")


def tone_lines(rng, code, amplitude, ftone, output):
    """Control lines of a transient at one drive amplitude (peak at the source), written to output."""
    return (bench.select(rng, code)
            + f"alterparam amp = {amplitude:.6g}\nalterparam ftone = {ftone:.6g}\nreset\n"
            + _tran_lines(ftone, output))


def peak_lines(rng, code, peak, ftone, output):
    """Control lines of a transient whose drive is scaled by the .ac gain for `peak` volts at vout."""
    return (bench.select(rng, code)
            + f"alterparam ftone = {ftone:.6g}\nreset\n"
            + f"ac lin 1 {ftone:.6g} {ftone:.6g}\n"
            + f"let drive = {peak:.6g}/abs(v(vout) - v(vcm))\n"
            + "set drivevalue = \"$&drive\"\n"
            + "alterparam amp = $drivevalue\n"
            + "reset\n"
            + _tran_lines(ftone, output))


def read_tone(path, ftone, periods=4):
    """Swing (Vpp of the fundamental) and THD in dBc of vout against vcm from a tone run."""
    try:
        data = read_wrdata(path)
        time, vout = data["time"], data["v(vout)"] - data["v(vcm)"]
        return 2 * abs(tone(time, vout, ftone, periods=periods)), thd(time, vout, ftone, periods=periods)
    except (MeasurementError, KeyError) as error:
        raise bench.BenchError(f"{path}: {error}") from None


def swing_at(points, target_dbc):
    """Swing at which THD is target_dbc, from the two runs nearest to it.

    points holds (swing, thd) pairs. The two whose THD lies nearest the target
    fix the straight line of THD in dB against swing in dB.
    """
    if len(points) < 2:
        raise MeasurementError("two runs or more are needed for a swing")
    nearest = sorted(points, key=lambda point: (abs(point[1] - target_dbc), point[0]))[:2]
    (a1, t1), (a2, t2) = nearest
    return swing_for_thd(a1, t1, a2, t2, target_dbc)


# Dynamic range

TARGET_DBC = -40.0
CHECK_DB = 1.0


def small_signal(header, netlist, run_folder, name, rng, code):
    """Cutoff of a setting and its output noise integrated from 10 Hz to that cutoff."""
    run_folder = Path(run_folder)
    fc_nominal = bench.nominal_cutoff(rng, code)
    control = (bench.ac_lines(rng, code, f"{name}_ac.dat")
               + f"noise v(vout) Vsig dec 40 10 {3 * fc_nominal:.6g}\n"
               + "setplot noise1\n"
               + f"wrdata {name}_noise.dat onoise_spectrum\n")
    bench.run(bench.filter_deck(f"{name}: small signal", header, netlist, control), run_folder, f"{name}_ac")
    fc = bench.measured_cutoff(run_folder / f"{name}_ac.dat")
    try:
        data = read_wrdata(run_folder / f"{name}_noise.dat")
        return fc, integrated_noise(data["frequency"], data["onoise_spectrum"], 10.0, fc)
    except (MeasurementError, KeyError) as error:
        raise bench.BenchError(f"{run_folder / (name + '_noise.dat')}: {error}") from None


def dynamic_range(header, netlist, run_folder, name, rng, code, first_drives):
    """Cutoff, noise, 1 %-THD swing and dynamic range of one setting.

    The tone sits at one fifth of the cutoff measured here. The swing comes from
    two runs and up to three check runs, each at the estimate from the two runs
    nearest -40 dBc, until one lands within CHECK_DB of it; the swing at exactly
    -40 dBc is then taken between the two runs nearest it.
    """
    run_folder = Path(run_folder)
    fc, noise = small_signal(header, netlist, run_folder, name, rng, code)
    ftone = fc / 5

    def tone_run(drive, index):
        output = f"{name}_{index}.dat"
        bench.run(bench.filter_deck(f"{name}: tone {index}", header, netlist,
                                    "option reltol=1e-4\n" + tone_lines(rng, code, drive, ftone, output)),
                  run_folder, f"{name}_{index}")
        return read_tone(run_folder / output, ftone)

    drives = list(first_drives)
    points = [tone_run(drive, index) for index, drive in enumerate(drives)]
    for _ in range(3):
        estimate = swing_at(points, TARGET_DBC)

        # drive scaled by the gain of the run nearest the target, within a factor of 3 of its drive
        closest = min(range(len(points)), key=lambda index: abs(points[index][1] - TARGET_DBC))
        gain = points[closest][0] / (2 * drives[closest])
        drive = min(max(estimate / (2 * gain), drives[closest] / 3), 3 * drives[closest])
        drives.append(drive)
        points.append(tone_run(drive, len(points)))
        if abs(points[-1][1] - TARGET_DBC) <= CHECK_DB:
            break
    else:
        raise bench.BenchError(f"{name}: no check run within {CHECK_DB} dB of {TARGET_DBC} dBc after 3 tries")
    swing = swing_at(points, TARGET_DBC)
    return {"fc_khz": fc / 1e3, "noise_uv": noise * 1e6, "swing_vpp": swing, "check_thd_dbc": points[-1][1],
            "dr_db": dr_db(swing, noise)}


# Tail headroom

def mos_devices(netlist_text, subckt="ota_prog"):
    """(name, drain, gate, source, bulk, model) of the kit's MOS devices in one subcircuit of a netlist."""
    lines = netlist_text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{subckt}\s", line, re.I)]
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} definitions of {subckt}, expected one")
    devices = []
    for line in lines[found[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return devices
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in KIT_MOS:
            devices.append((fields[0].lower(), *fields[1:6]))
    raise bench.BenchError(f"{subckt} has no .ends")


def tail_units(devices):
    """The tail DAC's units: NMOS devices from a pair source (s1, s2) to vss, gated by a mantissa switch (gm0 to gm7)."""
    tails = [device for device in devices
             if device[5] == KIT_MOS[0] and re.fullmatch(r"gm[0-7]", device[2])
             and {device[1], device[3]} <= {"s1", "s2", "vss"} and "vss" in (device[1], device[3])]
    if not tails:
        raise bench.BenchError("no tail units found in ota_prog")
    return tails


def device_path(instance, device):
    return f"@m.x_core.{instance}.{device[0]}.m{device[5]}"


def headroom_lines(tails, instances=OTA_INSTANCES):
    """Control lines that print id, vgs, vds and vdsat of every tail unit of every OTA after an operating point."""
    lines = ""
    for instance in instances:
        for device in tails:
            path = device_path(instance, device)
            lines += f"print {path}[id] {path}[vgs] {path}[vds] {path}[vdsat]\n"
    return lines


def read_headroom(log, tails, temperature_c, instances=OTA_INSTANCES, on_vgs=0.2):
    """Smallest Vds - max(Vdsat, 4 UT) in volts over the tail units that are on, and the unit that sets it.

    Units whose gate is held at vss (vgs under on_vgs) carry no current and are left out.
    """
    values = {}
    for name, value in re.findall(r"^\s*(@\S+)\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise bench.BenchError(f"not a number for {name}: {value!r}") from None
    floor = 4 * BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    worst = None
    for instance in instances:
        for device in tails:
            path = device_path(instance, device)
            try:
                vgs, vds, vdsat = (values[f"{path}[{key}]"] for key in ("vgs", "vds", "vdsat"))
            except KeyError:
                raise bench.BenchError(f"{path}: no operating point printed") from None
            if vgs < on_vgs:
                continue
            margin = abs(vds) - max(abs(vdsat), floor)
            if worst is None or margin < worst[0]:
                worst = (margin, f"{instance}.{device[0]}")
    if worst is None:
        raise bench.BenchError("no tail unit is on")
    return worst
