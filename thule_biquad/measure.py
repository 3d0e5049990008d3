"""Measurements on ngspice results: cutoff, Q, THD, noise, swing, steps and dynamic range."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares


class MeasurementError(ValueError):
    """A measurement could not be made from the data given."""


# Inputs

def _vector(values, name, allow_complex=False):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasurementError(f"{name}: not an array ({error})") from None
    if array.dtype.kind not in "iuf" and not (allow_complex and array.dtype.kind == "c"):
        raise MeasurementError(f"{name}: expected numbers, got {array.dtype}")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinity")
    return array


def _sweep(freq, values, name, allow_complex=True):
    freq = _vector(freq, "frequency")
    values = _vector(values, name, allow_complex)
    if freq.size != values.size:
        raise MeasurementError(f"frequency has {freq.size} points, {name} has {values.size}")
    if freq[0] <= 0:
        raise MeasurementError("frequency must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must rise strictly from point to point")
    return freq, values


def _waveform(time, values, name):
    time = _vector(time, "time")
    values = _vector(values, name)
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} points, {name} has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly from point to point")
    return time, values


def _finite(value, name):
    if isinstance(value, (bool, str, bytes)):
        raise MeasurementError(f"{name}: not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: must be finite, got {value!r}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {value!r}")
    return number


# ngspice wrdata

def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first line holds the vector names and every further line one row of numbers.
    The first column is the scale (time, frequency, or the sweep). A complex vector
    (an .ac result) is written as two adjacent columns under the same name, real part
    first, and is returned as one complex array. Every other name must be unique.
    Returns a dict from vector name to a numpy array, in file order. A missing or
    empty file, a file without rows, a row with the wrong number of fields or a
    field that is not a number raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data rows")

    # pair up complex columns
    groups = []
    column = 0
    while column < len(names):
        if column + 1 < len(names) and names[column + 1] == names[column]:
            groups.append((names[column], column, True))
            column += 2
        else:
            groups.append((names[column], column, False))
            column += 1
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        seen.add(name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinity in row")
        rows.append(values)
    table = np.array(rows)

    result = {}
    for name, column, is_complex in groups:
        if is_complex:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column].copy()
    return result


# Cutoff

def cutoff(freq, h):
    """-3 dB frequency of |h| against its gain at the lowest frequency point.

    The crossing of 1/sqrt(2) is interpolated linearly in dB against log frequency
    between the two points around it. The first crossing counts.
    """
    freq, h = _sweep(freq, h, "response")
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasurementError("response is zero at the lowest frequency")
    gain_db = 20 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300))
    level = -10 * math.log10(2)

    below = np.nonzero(gain_db <= level)[0]
    if below.size == 0:
        raise MeasurementError(f"response never falls 3 dB (lowest {gain_db.min():.2f} dB)")
    index = below[0]
    if index == 0:
        raise MeasurementError("response is already 3 dB down at the lowest frequency")

    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = gain_db[index - 1], gain_db[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# Q fit

class QFit(NamedTuple):
    q: float
    f0: float
    pole_hz: float
    gain: float
    residual: float


def _biquad_pole(s, gain, w0, q, pole):
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2) / (1 + s / pole)


def fit_q(freq, h, fc, max_residual=0.05):
    """Fit K w0^2 / (s^2 + s w0/Q + w0^2) / (1 + s/p) to h from 0.1 fc to 3 fc.

    The real and imaginary errors are taken relative to |h| and weighted by each
    point's share of log frequency, so an uneven sweep does not favour one part of
    the band. The pole may run to its upper bound (1e5 f0), which means that no
    extra pole is seen. Returns QFit(q, f0, pole_hz, gain, residual), where residual
    is the rms relative error of the fit. A fit whose residual exceeds max_residual
    raises, because its Q would not describe the response.
    """
    freq, h = _sweep(freq, h, "response")
    fc = _positive(fc, "fc")
    window = (freq >= 0.1 * fc * (1 - 1e-9)) & (freq <= 3 * fc * (1 + 1e-9))
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"only {np.count_nonzero(window)} points from 0.1 fc to 3 fc, need 10")
    f = freq[window]
    data = h[window].astype(complex)
    magnitude = np.abs(data)
    if np.any(magnitude == 0):
        raise MeasurementError("response is zero inside the fit window")

    # log-frequency weights
    log_f = np.log(f)
    edges = np.concatenate(([log_f[0]], 0.5 * (log_f[1:] + log_f[:-1]), [log_f[-1]]))
    weight = np.sqrt(np.diff(edges) / (log_f[-1] - log_f[0]))
    s = 2j * np.pi * f

    def residuals(x):
        gain, w0, q, pole = x[0], math.exp(x[1]), math.exp(x[2]), math.exp(x[3])
        error = (_biquad_pole(s, gain, w0, q, pole) - data) / magnitude * weight
        return np.concatenate((error.real, error.imag))

    w_start = 2 * math.pi * fc
    gain_start = float(np.real(data[0]))
    if gain_start == 0:
        gain_start = float(magnitude[0])
    lower = [-np.inf, math.log(w_start / 10), math.log(0.05), math.log(0.5 * w_start)]
    upper = [np.inf, math.log(w_start * 10), math.log(20.0), math.log(1e5 * w_start)]
    start = [gain_start, math.log(w_start), math.log(0.7071), math.log(30 * w_start)]
    result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasurementError(f"Q fit did not converge: {result.message}")

    residual = float(np.sqrt(np.sum(result.fun**2) / 2))
    if residual > max_residual:
        raise MeasurementError(f"Q fit residual {residual:.3g} exceeds {max_residual}")
    gain, w0, q, pole = result.x[0], *np.exp(result.x[1:])
    return QFit(q=float(q), f0=float(w0 / (2 * math.pi)), pole_hz=float(pole / (2 * math.pi)),
                gain=float(gain), residual=residual)


# THD

def _coherent_window(t, v, f0, periods, min_points_per_period):
    """The last `periods` periods of f0 in v, resampled uniformly at 256 points a period."""
    t, v = _waveform(t, v, "voltage")
    f0 = _positive(f0, "f0")
    if isinstance(periods, bool) or int(periods) != periods or periods < 2:
        raise MeasurementError(f"periods must be a whole number of at least 2, got {periods!r}")
    periods = int(periods)

    stop = t[-1]
    start = stop - periods / f0
    if start < t[0] - 1e-12 * periods / f0:
        raise MeasurementError(f"transient covers {(t[-1] - t[0]) * f0:.3g} periods, window needs {periods}")
    inside = np.count_nonzero(t >= start)
    if inside < min_points_per_period * periods:
        raise MeasurementError(f"{inside} points in {periods} periods, need {min_points_per_period} a period")

    # uniform resampling
    first = max(int(np.searchsorted(t, start)) - 2, 0)
    spline = CubicSpline(t[first:], v[first:])
    samples = 256 * periods
    return spline(start + np.arange(samples) * (periods / f0) / samples), periods


def _power_spectrum(t, v, f0, periods, min_points_per_period):
    """Power by FFT bin of the coherent window, without DC; bin `periods` holds f0."""
    uniform, periods = _coherent_window(t, v, f0, periods, min_points_per_period)
    power = np.abs(np.fft.rfft(uniform) / uniform.size) ** 2
    power[0] = 0
    total = power.sum()
    if total == 0 or power[periods] < 0.5 * total:
        raise MeasurementError("fundamental missing: it carries less than half of the signal power")
    return power, periods


def harmonic_levels_dbc(t, v, f0, periods, harmonics=9, min_points_per_period=64):
    """Level in dBc of harmonics 1 to `harmonics` of f0 in v, from the window that thd uses."""
    power, periods = _power_spectrum(t, v, f0, periods, min_points_per_period)
    levels = power[periods * np.arange(1, harmonics + 1)] / power[periods]
    with np.errstate(divide="ignore"):
        return 10 * np.log10(levels)


def thd(t, v, f0, periods, harmonics=9, min_points_per_period=64, max_leakage_dbc=-60.0):
    """THD in dBc of v over the last `periods` periods of f0, harmonics 2 to `harmonics`.

    The window is resampled uniformly with a cubic spline, since ngspice steps time
    unevenly. The window must be coherent: the power in bins that are not harmonics
    of f0 must stay below max_leakage_dbc, which catches a wrong f0 and a signal
    that has not settled. It raises when the transient is shorter than the window,
    has fewer than min_points_per_period samples per period, or when the
    fundamental does not carry most of the signal.
    """
    power, periods = _power_spectrum(t, v, f0, periods, min_points_per_period)
    fundamental = power[periods]

    bins = periods * np.arange(2, harmonics + 1)
    distortion = power[bins].sum()
    other = np.ones(power.size, dtype=bool)
    other[0] = False
    other[periods * np.arange(1, harmonics + 1)] = False
    other[periods * (harmonics + 1):] = False
    leakage = power[other].sum()
    if leakage > 0 and 10 * math.log10(leakage / fundamental) > max_leakage_dbc:
        raise MeasurementError(
            f"window not coherent: {10 * math.log10(leakage / fundamental):.1f} dBc between harmonics")
    if distortion == 0:
        raise MeasurementError("no harmonic power, so THD is not defined")
    return 10 * math.log10(distortion / fundamental)


def tone(t, v, f0, periods, min_points_per_period=16):
    """Complex amplitude (peak) of v at f0 over the last `periods` periods of f0.

    Other tones count only when they complete whole periods in the window, so
    pick the window to hold whole periods of every tone present.
    """
    uniform, periods = _coherent_window(t, v, f0, periods, min_points_per_period)
    return 2 * np.fft.rfft(uniform)[periods] / uniform.size


def tone_gain_db(t, x, y, f0, periods, min_points_per_period=16):
    """Gain in dB from x to y at f0, from the coherent windows of both."""
    into = tone(t, x, f0, periods, min_points_per_period)
    out = tone(t, y, f0, periods, min_points_per_period)
    if abs(into) == 0:
        raise MeasurementError(f"no tone at {f0:g} Hz in the input")
    return 20 * math.log10(abs(out) / abs(into))


# Noise

def _log_interpolate(freq, density, f):
    index = int(np.searchsorted(freq, f))
    if freq[index] == f:
        return density[index]
    f0, f1 = freq[index - 1], freq[index]
    d0, d1 = density[index - 1], density[index]
    slope = math.log(d1 / d0) / math.log(f1 / f0)
    return d0 * math.exp(slope * math.log(f / f0))


def integrated_noise(freq, density, f_lo, f_hi):
    """rms voltage of a noise density (V/sqrt(Hz)) integrated from f_lo to f_hi.

    The square of the density is integrated by trapezoids over frequency. The
    ends are interpolated on log density against log frequency, and must lie
    inside the sweep.
    """
    freq, density = _sweep(freq, density, "density", allow_complex=False)
    f_lo = _positive(f_lo, "f_lo")
    f_hi = _positive(f_hi, "f_hi")
    if f_hi <= f_lo:
        raise MeasurementError(f"f_hi {f_hi} must exceed f_lo {f_lo}")
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {f_lo:g} to {f_hi:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("noise density must be positive")
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])

    inner = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate(([f_lo], freq[inner], [f_hi]))
    d = np.concatenate(([_log_interpolate(freq, density, f_lo)], density[inner],
                        [_log_interpolate(freq, density, f_hi)]))
    square = d**2
    return math.sqrt(float(np.sum(0.5 * (square[1:] + square[:-1]) * np.diff(f))))


# Swing

def swing_for_thd(a1, thd1_dbc, a2, thd2_dbc, target_dbc=-40.0):
    """Amplitude at which THD reaches target_dbc, from two runs.

    THD in dB is taken as a straight line against 20 log10 of the amplitude
    through the two runs, and the line is interpolated or extrapolated. The
    amplitudes keep the caller's unit. A third run at the result checks it.
    """
    a1 = _positive(a1, "a1")
    a2 = _positive(a2, "a2")
    thd1_dbc = _finite(thd1_dbc, "thd1_dbc")
    thd2_dbc = _finite(thd2_dbc, "thd2_dbc")
    target_dbc = _finite(target_dbc, "target_dbc")
    if a1 == a2:
        raise MeasurementError("the two amplitudes are equal")
    if (thd2_dbc - thd1_dbc) * (a2 - a1) <= 0:
        raise MeasurementError(f"THD does not rise with amplitude: {thd1_dbc} dBc at {a1}, {thd2_dbc} dBc at {a2}")

    slope = (thd2_dbc - thd1_dbc) / (20 * math.log10(a2 / a1))
    return a1 * 10 ** ((target_dbc - thd1_dbc) / slope / 20)


# Steps and dynamic range

def steps(fc, codes=64):
    """Smallest and largest step in % between adjacent codes, 100 (fc[k+1]/fc[k] - 1).

    A cutoff that falls from one code to the next gives a negative smallest step.
    """
    fc = _vector(fc, "cutoffs")
    if fc.size != codes:
        raise MeasurementError(f"expected {codes} cutoffs, got {fc.size}")
    if np.any(fc <= 0):
        raise MeasurementError("cutoffs must be positive")
    step = 100 * (fc[1:] / fc[:-1] - 1)
    return float(step.min()), float(step.max())


def dr_db(swing_vpp, noise_vrms):
    """Dynamic range in dB of a sine of swing_vpp peak to peak over noise_vrms."""
    swing_vpp = _positive(swing_vpp, "swing_vpp")
    noise_vrms = _positive(noise_vrms, "noise_vrms")
    return 20 * math.log10(swing_vpp / (2 * math.sqrt(2)) / noise_vrms)


# Settling

def settling_time(time, values, start, tolerance, final_window):
    """Time from start until values stay within tolerance (a fraction) of their final level.

    The final level is the mean over the last final_window seconds. The instant
    is interpolated between the last sample outside the band and the next one.
    A signal still outside the band at its last sample has not settled.
    """
    time, values = _waveform(time, values, "values")
    start = _finite(start, "start")
    tolerance = _positive(tolerance, "tolerance")
    final_window = _positive(final_window, "final_window")
    if not time[0] <= start < time[-1] - final_window:
        raise MeasurementError(f"start {start:g} s leaves no settling and final window within "
                               f"{time[0]:g} to {time[-1]:g} s")

    final = float(np.mean(values[time >= time[-1] - final_window]))
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError("the final level is zero, so a relative band has no width")
    outside = np.abs(values - final) > band
    after = np.flatnonzero((time >= start) & outside)
    if after.size == 0:
        return 0.0
    last = after[-1]
    if last == time.size - 1:
        raise MeasurementError("the signal is outside its band at the last sample")
    error0, error1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = time[last] + (time[last + 1] - time[last]) * (error0 - band) / (error0 - error1)
    return float(max(crossing, start) - start)
