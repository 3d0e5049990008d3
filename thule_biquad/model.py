"""Verilog-A model of the filter: its parameters from ota_prog and the buffer alone, and its decks."""

from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from . import bench
from .measure import MeasurementError, cutoff, fit_q, read_wrdata

OSDI = ("build/model/ota.osdi", "build/model/buffer.osdi")
MODEL_NETLIST = "model/biquad.spice"

# block sweeps against the setting's typical cutoff
SWEEP = (1 / 30, 10.0)


class OtaParameters(NamedTuple):
    gm: float
    gout: float
    fp: float
    cinp: float
    cinn: float
    cdiff: float
    cout: float


class BufferParameters(NamedTuple):
    gain: float
    fz: float
    fd: float
    fb: float
    qb: float
    cin: float


def compared_codes():
    """Every fourth fine code and both ends of the range."""
    return sorted(set(range(0, 64, 4)) | {63})


def osdi_files():
    paths = [bench.root() / name for name in OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise bench.BenchError(f"{', '.join(missing)}: no compiled model; run make model")
    return paths


# block runs

def block_deck(title, header, netlist, control):
    """ota_prog and the buffer alone, biased by the bias block as in the filter.

    ota_prog's output and both inputs sit on their own sources at 0.68 vdd, so that
    one .ac at a time with one source driven gives a column of its admittance
    matrix. The buffer follows a source at 0.68 vdd into its 5 pF load. Those
    sources return to ground rather than to vcm_gen, whose ac ripple would add to
    the drive.
    """
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {bench.root()}/rtl/fine_law.inc
.include {bench.root()}/benches/setting.inc

Vdd vdd 0 {{vdd}}
Iref iref 0 5u
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vcm vcm 0 {{0.68*vdd}}

x_ota inp inn out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog
Vinp inp vcm dc 0 ac 0
Vinn inn vcm dc 0 ac 0
Vout out 0 {{0.68*vdd}} ac 0

Vbin bin vcm dc 0 ac 0
x_buf bin bout bout ibuf pd vdd 0 buffer
Cwire bout 0 30f
Cload bout 0 5p

""" + bench.control_section(control)


def block_lines(rng, code, output, fraction=0):
    """Control lines for the three .ac runs of ota_prog at one setting, one file per driven port."""
    man, exp = bench.word(code, fraction)
    fc = bench.nominal_cutoff(rng, code)
    sweep = f"ac dec 20 {fc * SWEEP[0]:.6g} {fc * SWEEP[1]:.6g}\n"
    lines = (f"alterparam rngp = {1 if rng == 'high' else 0}\n"
             f"alterparam manp = {man}\n"
             f"alterparam expp = {exp}\n"
             "reset\n")
    for port in ("inp", "inn", "out"):
        source = "Vout" if port == "out" else f"V{port}"
        lines += (f"alter @{source}[acmag] = 1\n"
                  + sweep
                  + f"wrdata {output}_{port}.dat i(Vinp) i(Vinn) i(Vout)\n"
                  + "destroy all\n"
                  + f"alter @{source}[acmag] = 0\n")
    return lines


def buffer_lines(output):
    return ("alter @Vbin[acmag] = 1\n"
            "ac dec 20 100 100meg\n"
            f"wrdata {output} v(bout) i(Vbin)\n"
            "destroy all\n"
            "alter @Vbin[acmag] = 0\n")


# fits

def _at(freq, values, f0):
    """Complex values interpolated in log frequency at f0."""
    x = np.log(freq)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(np.log(f0), x, values.real), np.interp(np.log(f0), x, values.imag))


def fit_ota(freq, y_inp, y_inn, y_out, f0):
    """Model parameters of ota_prog from its admittance columns, matched at f0.

    y_inp holds the currents into the output (held at vcm), into inp and into inn
    for 1 V at inp, y_inn the same for 1 V at inn, and y_out the current into the
    output for 1 V there. Gm and its excess-phase pole match the mean of the two
    inputs' transconductance in magnitude and phase at f0, which should be the
    filter's cutoff. Output conductance and capacitances are read at f0 too.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 4 or not np.all(np.diff(freq) > 0):
        raise MeasurementError("frequencies: need four or more, rising")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(f"f0 = {f0:.4g} Hz: outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    w = 2 * np.pi * f0

    transfer = 0.5 * (_at(freq, y_inp[0], f0) - _at(freq, y_inn[0], f0))
    if not np.isfinite(transfer) or transfer.real <= 0:
        raise MeasurementError(f"gm at {f0:.4g} Hz: {transfer:.4g}, not positive")
    lag = -np.angle(transfer)
    fp = f0 / np.tan(lag) if lag > 0 else np.inf
    gm = abs(transfer) * np.hypot(1, f0 / fp)

    # inp and inn each see their own capacitance to ground and one between them
    cdiff = -_at(freq, y_inp[2], f0).imag / w
    cinp = _at(freq, y_inp[1], f0).imag / w - cdiff
    cinn = _at(freq, y_inn[1], f0).imag / w - cdiff
    out = _at(freq, y_out, f0)
    gout, cout = out.real, out.imag / w
    for name, value in (("cinp", cinp), ("cinn", cinn), ("cdiff", cdiff), ("cout", cout)):
        if not value >= 0:
            raise MeasurementError(f"{name} = {value:.3g} F: not a capacitance")
    return OtaParameters(gm, max(gout, 0.0), fp, cinp, cinn, cdiff, cout)


def buffer_response(freq, parameters):
    """Follower response of the buffer model at freq."""
    s = 1j * np.asarray(freq, dtype=float)
    gain, fz, fd, fb, qb = parameters[:5]
    return gain * (1 + s / fz) / ((1 + s / fd) * (1 + s / (qb * fb) + (s / fb) ** 2))


def fit_buffer(freq, h, y_in, top=3e6):
    """Gain, doublet, pole pair and input capacitance of the buffer from its follower response.

    The model's response is fitted to h in relative terms from the lowest frequency
    up to top, which covers the filter's highest cutoff and its -3 dB crossing.
    The input capacitance is the mean over the points a decade under the pole.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or len(freq) < 8 or h.shape != freq.shape or not np.all(np.diff(freq) > 0):
        raise MeasurementError("buffer: need eight or more rising frequencies with a response each")
    if not np.all(np.isfinite(h)):
        raise MeasurementError("buffer: response not finite")
    if np.any(h == 0):
        raise MeasurementError("buffer: response is zero at some frequency")
    used = freq <= top
    if used.sum() < 8:
        raise MeasurementError(f"buffer: fewer than eight points under {top:.3g} Hz")
    f3 = cutoff(freq, h)
    f, target = freq[used], h[used]

    def residual(logs):
        error = buffer_response(f, np.exp(logs)) / target - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(target[0]), 2 * f[0] * 10, f[0] * 10, f3, 0.5])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success:
        raise MeasurementError(f"buffer: the fit did not converge ({fit.message})")
    gain, fz, fd, fb, qb = np.exp(fit.x)
    worst = np.max(np.abs(buffer_response(f, (gain, fz, fd, fb, qb)) / target - 1))
    if worst > 0.01:
        raise MeasurementError(f"buffer: the model is {100 * worst:.2g} % off its response under {top:.3g} Hz")
    low = freq <= f3 / 10
    cin = np.mean(np.asarray(y_in, dtype=complex)[low].imag / (2 * np.pi * freq[low]))
    if not cin >= 0:
        raise MeasurementError(f"buffer cin = {cin:.3g} F: not a capacitance")
    return BufferParameters(gain, fz, fd, fb, qb, cin)


def read_block(prefix):
    """Admittance columns of one setting from the three wrdata files of block_lines."""
    columns = {}
    for port in ("inp", "inn", "out"):
        path = Path(f"{prefix}_{port}.dat")
        try:
            data = read_wrdata(path)
            columns[port] = (data["frequency"], data["i(Vinp)"], data["i(Vinn)"], data["i(Vout)"])
        except (MeasurementError, KeyError, OSError) as error:
            raise bench.BenchError(f"{path}: {error}") from None
    freq = columns["inp"][0]
    # ngspice's source current flows into its positive node, so the OTA's output current is i(Vout)
    # and an input's current is minus that of its source
    y_inp = (columns["inp"][3], -columns["inp"][1], -columns["inp"][2])
    y_inn = (columns["inn"][3], -columns["inn"][2], -columns["inn"][1])
    y_out = -columns["out"][3]
    return freq, y_inp, y_inn, y_out


# model filter

def model_deck(title, header, netlist, control):
    """The model filter with the bench's source and load, around a .control section."""
    ota, buffer = osdi_files()
    return f"""* {title}
.include {header}
.include {netlist}
.option num_threads=1
.include {bench.root()}/{MODEL_NETLIST}
.param gm = 1e-4 gout = 0 fp = 1e12 cinp = 0 cinn = 0 cdiff = 0 cout = 0 gain = 1 fz = 1e12 fd = 1e12 fb = 1e12 qb = 0.5 cbuf = 0

Vdd vdd 0 {{vdd}}
Vpd pd 0 0
x_vcm vcm pd vdd 0 vcm_gen
cw_vcm vcm 0 80f
x_model vin vout vcm 0 biquad_model gm={{gm}} gout={{gout}} fp={{fp}} cinp={{cinp}} cinn={{cinn}}
+ cdiff={{cdiff}} cout={{cout}} gain={{gain}} fz={{fz}} fd={{fd}} fb={{fb}} qb={{qb}}
+ cbuf={{cbuf}}
Vsig src vcm dc 0 ac 1
Rsrc src vin 10k
Cload vout 0 5p

""" + bench.control_section(control, setup=f"pre_osdi {ota}\npre_osdi {buffer}\n")


def model_lines(rng, code, ota, buffer, output):
    fc = bench.nominal_cutoff(rng, code)
    values = {**ota._asdict(), "gain": buffer.gain, "fz": buffer.fz, "fd": buffer.fd, "fb": buffer.fb,
              "qb": buffer.qb, "cbuf": buffer.cin}
    if not np.isfinite(values["fp"]):
        values["fp"] = 1e15
    lines = "".join(f"alterparam {name} = {value:.8g}\n" for name, value in values.items())
    return (lines + "reset\n"
            + f"ac dec 100 {fc / 30:.6g} {fc * 6:.6g}\n"
            + f"wrdata {output} v(vout) v(vin)\n"
            + "destroy all\n")


def response_figures(path):
    """Cutoff and Q of vout against vin from a wrdata file."""
    try:
        data = read_wrdata(path)
        freq, h = data["frequency"], data["v(vout)"] / data["v(vin)"]
        fc = cutoff(freq, h)
        return fc, fit_q(freq, h, fc).q
    except (MeasurementError, KeyError, OSError) as error:
        raise bench.BenchError(f"{path}: {error}") from None


def agreement(model, transistors):
    """Largest |model / transistors - 1| in per cent over the settings both hold, and its setting."""
    common = sorted(set(model) & set(transistors))
    if not common or set(common) != set(transistors):
        raise bench.BenchError("model and transistor cutoffs cover different settings")
    errors = {key: 100 * (model[key] / transistors[key] - 1) for key in common}
    worst = max(common, key=lambda key: (abs(errors[key]), key))
    return abs(errors[worst]), worst, errors


def write_codemap(path, settings, figures, parameters, transistors):
    """One corner's code map on the model, with the transistor cutoff where it was run."""
    with open(path, "w") as table:
        table.write("range,code,fraction,man,exp,fc_hz,q,gm_s,fp_hz,transistor_fc_hz,err_pct\n")
        for setting in settings:
            rng, code, *rest = setting
            fraction = rest[0] if rest else 0
            man, exp = bench.word(code, fraction)
            fc, q = figures[setting]
            ota = parameters[setting]
            measured = transistors.get(setting)
            compared = f"{measured:.6e},{100 * (fc / measured - 1):.4f}" if measured else ","
            table.write(f"{rng},{code},{fraction},{man},{exp},{fc:.6e},{q:.5f},{ota.gm:.6e},{ota.fp:.6e},"
                        f"{compared}\n")


def fit_filter(header, netlist, folder, settings, title):
    """Model parameters and model filter figures at each setting, fitted to ota_prog and the buffer alone.

    Each OTA is matched first at the setting's typical cutoff and then at the
    model's own. Returns the OTA parameters by setting, the buffer's, and the
    model's (cutoff, Q) by setting.
    """
    folder = Path(folder)
    control = "".join(block_lines(setting[0], setting[1], f"block_{bench.label(setting)}", *setting[2:])
                      for setting in settings)
    control += buffer_lines("buffer.dat")
    bench.run(block_deck(f"{title}: ota_prog and buffer alone", header, netlist, control), folder, "blocks")
    try:
        data = read_wrdata(folder / "buffer.dat")
        buffer = fit_buffer(data["frequency"], data["v(bout)"], -data["i(Vbin)"])
    except (MeasurementError, KeyError) as error:
        raise bench.BenchError(f"{folder / 'buffer.dat'}: {error}") from None
    blocks = {setting: read_block(folder / f"block_{bench.label(setting)}") for setting in settings}

    matched = {setting: bench.nominal_cutoff(*setting[:2]) for setting in settings}
    for _ in range(2):
        try:
            parameters = {setting: fit_ota(*blocks[setting], matched[setting]) for setting in settings}
        except MeasurementError as error:
            raise bench.BenchError(f"ota_prog fit: {error}") from None
        control = "".join(model_lines(setting[0], setting[1], parameters[setting], buffer,
                                      f"model_{bench.label(setting)}.dat") for setting in settings)
        bench.run(model_deck(f"{title}: model filter", header, netlist, control), folder, "model")
        figures = {setting: response_figures(folder / f"model_{bench.label(setting)}.dat") for setting in settings}
        matched = {setting: figures[setting][0] for setting in settings}
    return parameters, buffer, figures
