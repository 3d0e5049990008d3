import math
from pathlib import Path

import numpy as np
import pytest

from thule_biquad import measure
from thule_biquad.measure import (MeasurementError, cutoff, dr_db, fit_q, harmonic_levels_dbc, integrated_noise,
                                  read_wrdata, steps, swing_for_thd, thd)

CASES = Path(__file__).parent / "cases"

# The wrdata cases were written by ngspice-45 (wr_singlescale, wr_vecnames) from a
# 1 kohm, 159 nF lowpass driven by v1 (ac 1, sin 0.1 V at 1 kHz) at 27 C:
# ac dec 20 10 100k, tran 20u 2m, noise v(out) v1 dec 20 10 100k.
RC_FC = 1 / (2 * math.pi * 1e3 * 159e-9)
BOLTZMANN = 1.380649e-23


def biquad(freq, f0, q, gain=1.0, pole_hz=None):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    h = gain * w0**2 / (s**2 + s * w0 / q + w0**2)
    if pole_hz is not None:
        h = h / (1 + s / (2 * np.pi * pole_hz))
    return h


def log_sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# read_wrdata

def test_wrdata_ac_is_complex():
    data = read_wrdata(CASES / "wrdata_rc_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    freq, out = data["frequency"], data["v(out)"]
    assert freq.dtype == float and out.dtype == complex
    assert len(freq) == 81 and freq[0] == pytest.approx(10) and freq[-1] == pytest.approx(1e5)
    expected = 1 / (1 + 1j * freq / RC_FC)
    assert np.allclose(out, expected, rtol=1e-3, atol=1e-6)
    assert np.all(np.angle(out) < 0)
    assert np.allclose(data["v(in)"], 1)


def test_wrdata_tran_and_noise_are_real():
    tran = read_wrdata(CASES / "wrdata_rc_tran.txt")
    assert list(tran) == ["time", "v(out)", "v(in)"]
    assert tran["v(in)"].dtype == float
    assert np.all(np.diff(tran["time"]) > 0)
    assert np.allclose(tran["v(in)"], 0.1 * np.sin(2 * np.pi * 1e3 * tran["time"]), atol=1e-6)

    noise = read_wrdata(CASES / "wrdata_rc_noise.txt")
    assert list(noise) == ["frequency", "onoise_spectrum"]
    assert noise["onoise_spectrum"][0] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * 1e3), rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "vector names"),
    (" time v(out)\n 0.0 1.0\n 1.0 abc\n", "not a row of numbers"),
    (" time v(out)\n 0.0 1.0\n 1.0\n", "fields"),
    (" time v(out)\n 0.0 nan\n", "NaN"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "twice"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# cutoff

def test_cutoff_of_simulated_rc():
    data = read_wrdata(CASES / "wrdata_rc_ac.txt")
    assert cutoff(data["frequency"], data["v(out)"]) == pytest.approx(RC_FC, rel=5e-3)


@pytest.mark.parametrize("q", [0.7071, 0.6, 1.2])
def test_cutoff_of_biquad(q):
    # -3 dB point of a second-order lowpass: x^2 = (b + sqrt(b^2 + 4)) / 2, b = 2 - 1/Q^2
    b = 2 - 1 / q**2
    expected = 1e5 * math.sqrt((b + math.sqrt(b * b + 4)) / 2)
    freq = log_sweep(1e3, 1e7, 40)
    assert cutoff(freq, biquad(freq, 1e5, q, gain=0.5)) == pytest.approx(expected, rel=1e-3)
    assert cutoff(freq, np.abs(biquad(freq, 1e5, q))) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("freq, h, message", [
    ([], [], "empty"),
    ([1, 2, 3], [1, 0.5], "points"),
    ([3, 2, 1], [1, 0.5, 0.1], "rise"),
    ([1, 2, 2], [1, 0.5, 0.1], "rise"),
    ([1, 2, 3], [1, np.nan, 0.1], "NaN"),
    ([1, 2, 3], [1, 0.9, 0.8], "never falls"),
    ([0, 2, 3], [1, 0.5, 0.1], "positive"),
])
def test_cutoff_garbled(freq, h, message):
    with pytest.raises(MeasurementError, match=message):
        cutoff(freq, h)


# Q fit

@pytest.mark.parametrize("q", [0.7071, 0.6])
@pytest.mark.parametrize("pole_ratio", [None, 8.0])
def test_fit_q_recovers_biquad(q, pole_ratio):
    f0 = 1e6
    pole_hz = None if pole_ratio is None else pole_ratio * f0
    freq = log_sweep(1e4, 1e8, 20)
    h = biquad(freq, f0, q, gain=0.98, pole_hz=pole_hz)
    fit = fit_q(freq, h, cutoff(freq, h))
    assert fit.q == pytest.approx(q, rel=5e-3)
    assert fit.f0 == pytest.approx(f0, rel=5e-3)
    assert fit.gain == pytest.approx(0.98, rel=5e-3)
    if pole_hz is not None:
        assert fit.pole_hz == pytest.approx(pole_hz, rel=0.02)
    else:
        assert fit.pole_hz > 100 * f0


def uneven_sweep(start, stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=400) * math.log(stop / start) / 200
    freq = start * np.exp(np.concatenate(([0.0], np.cumsum(steps))))
    return freq[freq <= stop]


def test_fit_q_uses_only_its_window():
    # A second pole pair at 10 fc lowers the fitted Q slightly, and it must be
    # the same fit with or without the points outside 0.1 fc to 3 fc.
    freq = uneven_sweep(1e2, 1e8)
    h = biquad(freq, 1e5, 0.7071) * biquad(freq, 1e6, 0.7071)
    fc = cutoff(freq, h)
    inside = (freq >= 0.1 * fc) & (freq <= 3 * fc)
    assert np.count_nonzero(freq < 0.1 * fc) > 50 and np.count_nonzero(freq > 3 * fc) > 50
    fit = fit_q(freq, h, fc)
    alone = fit_q(freq[inside], h[inside], fc)
    assert fit.q == pytest.approx(alone.q, rel=1e-9)
    assert fit.f0 == pytest.approx(alone.f0, rel=1e-9)
    assert fit.q == pytest.approx(0.7071, rel=0.02)
    assert fit.f0 == pytest.approx(1e5, rel=0.05)


def test_fit_q_rejects_fourth_order():
    freq = log_sweep(1e4, 1e8, 20)
    h = biquad(freq, 1e6, 0.7071) * biquad(freq, 1.5e6, 0.7071)
    with pytest.raises(MeasurementError, match="residual"):
        fit_q(freq, h, cutoff(freq, h))


def test_fit_q_garbled():
    freq = log_sweep(1e4, 1e8, 2)
    with pytest.raises(MeasurementError, match="points"):
        fit_q(freq, biquad(freq, 1e6, 0.7071), 1e6)
    freq = log_sweep(1e4, 1e8, 20)
    h = biquad(freq, 1e6, 0.7071)
    h[30] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit_q(freq, h, 1e6)
    with pytest.raises(MeasurementError, match="positive"):
        fit_q(freq, biquad(freq, 1e6, 0.7071), -1e6)


# THD

def uneven_time(f0, periods, per_period, seed=1):
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.3, 1.7, size=int(periods * per_period * 1.2)) / (f0 * per_period)
    t = np.concatenate(([0.0], np.cumsum(step)))
    return t[t <= periods / f0]


def tone(t, f0, levels_dbc, amplitude=0.1, offset=0.9):
    v = offset + amplitude * np.sin(2 * np.pi * f0 * t)
    for harmonic, level in levels_dbc.items():
        v = v + amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * harmonic * f0 * t + 0.3 * harmonic)
    return v


@pytest.mark.parametrize("levels", [{2: -40, 3: -50}, {2: -50, 3: -40}])
def test_thd_known_harmonics(levels):
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    assert thd(t, tone(t, f0, levels), f0, 10) == pytest.approx(-39.586, abs=0.1)


def test_thd_counts_the_higher_harmonics():
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    levels = {2: -50, 3: -50, 5: -40, 7: -45}
    expected = 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))
    assert expected == pytest.approx(-38.19, abs=0.01)
    assert thd(t, tone(t, f0, levels), f0, 10) == pytest.approx(expected, abs=0.1)


def test_thd_single_harmonic():
    f0 = 2e5
    t = uneven_time(f0, 12, 100)
    assert thd(t, tone(t, f0, {2: -46}), f0, 8) == pytest.approx(-46, abs=0.1)


@pytest.mark.parametrize("levels", [{2: -40, 3: -60}, {2: -60, 3: -40}])
def test_harmonic_levels_known_answer(levels):
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    found = harmonic_levels_dbc(t, tone(t, f0, levels), f0, 10, harmonics=4)
    assert found[0] == 0
    assert found[1] == pytest.approx(levels[2], abs=0.1)
    assert found[2] == pytest.approx(levels[3], abs=0.1)
    assert found[3] < -100


def test_harmonic_levels_fail_without_fundamental_or_points():
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    with pytest.raises(MeasurementError, match="fundamental"):
        harmonic_levels_dbc(t, tone(t, 2 * f0, {}), f0, 10)
    with pytest.raises(MeasurementError, match="points"):
        harmonic_levels_dbc(uneven_time(f0, 30, 20), tone(uneven_time(f0, 30, 20), f0, {2: -40}), f0, 10)


def test_thd_incoherent_window_fails():
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    with pytest.raises(MeasurementError, match="coherent"):
        thd(t, tone(t, 1.01 * f0, {2: -40, 3: -50}), f0, 10)


def test_thd_unsettled_signal_fails():
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    v = tone(t, f0, {3: -45}) + 0.02 * np.exp(-t * f0 / 10)
    with pytest.raises(MeasurementError, match="coherent"):
        thd(t, v, f0, 10)


def test_thd_too_few_points_fails():
    f0 = 2e5
    t = uneven_time(f0, 30, 20)
    with pytest.raises(MeasurementError, match="points"):
        thd(t, tone(t, f0, {2: -40}), f0, 10)


def test_thd_missing_fundamental_fails():
    f0 = 2e5
    t = uneven_time(f0, 30, 200)
    v = 0.9 + 0.01 * np.sin(4 * np.pi * f0 * t) + 0.01 * np.sin(6 * np.pi * f0 * t)
    with pytest.raises(MeasurementError, match="fundamental missing"):
        thd(t, v, f0, 10)
    with pytest.raises(MeasurementError, match="fundamental missing"):
        thd(t, np.full(t.size, 0.9), f0, 10)


def test_thd_window_and_arguments():
    f0 = 2e5
    t = uneven_time(f0, 5, 200)
    v = tone(t, f0, {2: -40})
    with pytest.raises(MeasurementError, match="periods"):
        thd(t, v, f0, 10)
    with pytest.raises(MeasurementError, match="whole number"):
        thd(t, v, f0, 2.5)
    with pytest.raises(MeasurementError, match="whole number"):
        thd(t, v, f0, 1)
    with pytest.raises(MeasurementError, match="rise"):
        thd(t[::-1], v, f0, 4)


# integrated noise

def test_white_noise():
    freq = log_sweep(1, 1e7, 20)
    density = np.full(freq.size, 1e-7)
    assert integrated_noise(freq, density, 10, 1e6) == pytest.approx(1e-4, rel=5e-3)
    assert integrated_noise(freq, density, 13, 7.7e5) == pytest.approx(1e-7 * math.sqrt(7.7e5 - 13), rel=1e-6)


def test_flicker_noise():
    freq = log_sweep(1, 1e7, 20)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(1e6 / 10))
    assert integrated_noise(freq, density, 10, 1e6) == pytest.approx(expected, rel=5e-3)


def test_noise_of_simulated_rc():
    data = read_wrdata(CASES / "wrdata_rc_noise.txt")
    power = 4 * BOLTZMANN * 300.15 * 1e3 * RC_FC * (math.atan(1e5 / RC_FC) - math.atan(10 / RC_FC))
    assert integrated_noise(data["frequency"], data["onoise_spectrum"], 10, 1e5) == pytest.approx(
        math.sqrt(power), rel=5e-3)


@pytest.mark.parametrize("f_lo, f_hi, density, message", [
    (5, 1e3, 1e-7, "outside"),
    (10, 2e7, 1e-7, "outside"),
    (1e3, 1e3, 1e-7, "exceed"),
    (10, 1e3, -1e-7, "positive"),
    (10, 1e3, np.nan, "NaN"),
])
def test_noise_garbled(f_lo, f_hi, density, message):
    freq = log_sweep(10, 1e7, 20)
    with pytest.raises(MeasurementError, match=message):
        integrated_noise(freq, np.full(freq.size, density), f_lo, f_hi)


# swing for 1 % THD

@pytest.mark.parametrize("slope_db_per_decade", [20, 40])
@pytest.mark.parametrize("a1, a2", [(0.1, 0.2), (0.2, 0.1), (0.2, 0.3), (0.3, 0.2), (0.3, 0.5)])
def test_swing_for_thd(slope_db_per_decade, a1, a2):
    def law(amplitude):
        return -40 + slope_db_per_decade * math.log10(amplitude / 0.25)
    assert swing_for_thd(a1, law(a1), a2, law(a2)) == pytest.approx(0.25, rel=1e-9)
    assert swing_for_thd(a1, law(a1), a2, law(a2), target_dbc=-46) == pytest.approx(
        0.25 * 10 ** (-6 / slope_db_per_decade), rel=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((0.1, -40, 0.2, -45), "does not rise"),
    ((0.2, -45, 0.1, -40), "does not rise"),
    ((0.1, -45, 0.2, -45), "does not rise"),
    ((0.1, -45, 0.1, -40), "equal"),
    ((0, -45, 0.1, -40), "positive"),
    ((0.1, float("nan"), 0.2, -40), "finite"),
])
def test_swing_garbled(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        swing_for_thd(*arguments)


# steps

def cutoffs_with_steps(special):
    ratios = [1.05] * 63
    for code, ratio in special.items():
        ratios[code] = ratio
    return 1e4 * np.cumprod([1.0] + ratios)


@pytest.mark.parametrize("special", [{10: 1.03, 40: 1.058}, {10: 1.058, 40: 1.03}])
def test_steps_smallest_and_largest(special):
    low, high = steps(cutoffs_with_steps(special))
    assert low == pytest.approx(3.0)
    assert high == pytest.approx(5.8)


def test_steps_falling_code_is_negative():
    low, high = steps(cutoffs_with_steps({5: 0.99, 50: 1.06}))
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(6.0)


@pytest.mark.parametrize("values, message", [
    (np.ones(63), "64"),
    (np.append(np.ones(63), np.nan), "NaN"),
    (np.append(np.ones(63), 0.0), "positive"),
    (np.append(np.ones(63), -1.0), "positive"),
    (["a"] * 64, "numbers"),
])
def test_steps_garbled(values, message):
    with pytest.raises(MeasurementError, match=message):
        steps(values)


# dynamic range

def test_dynamic_range():
    assert dr_db(2 * math.sqrt(2), 1e-3) == pytest.approx(60.0)
    assert dr_db(0.25, 105e-6) == pytest.approx(58.50, abs=0.01)
    with pytest.raises(MeasurementError):
        dr_db(0, 1e-4)
    with pytest.raises(MeasurementError):
        dr_db(0.2, -1e-4)
    with pytest.raises(MeasurementError):
        dr_db("0.2", 1e-4)


# settling

def _exponential(tau=2e-6, start=10e-6, final=1.2, initial=0.3, stop=100e-6, points=20001):
    time = np.linspace(0, stop, points)
    values = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, values


@pytest.mark.parametrize("initial", [0.3, 2.0])
def test_settling_of_an_exponential(initial):
    time, values = _exponential(initial=initial)
    expected = 2e-6 * math.log(abs(initial - 1.2) / (0.01 * 1.2))
    assert measure.settling_time(time, values, 10e-6, 0.01, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settling_counts_from_start():
    time, values = _exponential()
    late = measure.settling_time(time, values, 5e-6, 0.01, 10e-6)
    assert late == pytest.approx(measure.settling_time(time, values, 10e-6, 0.01, 10e-6) + 5e-6, rel=0.01)


def test_settling_takes_the_last_excursion():
    time, values = _exponential()
    values = values.copy()
    values[(time > 40e-6) & (time < 41e-6)] += 0.1
    assert measure.settling_time(time, values, 10e-6, 0.01, 10e-6) == pytest.approx(31e-6, abs=0.01e-6)


def test_settled_signal_takes_no_time():
    time = np.linspace(0, 1e-4, 101)
    assert measure.settling_time(time, np.full(101, 1.2), 1e-5, 0.01, 1e-5) == 0


@pytest.mark.parametrize("arguments, message", [
    ((np.linspace(0, 1e-4, 11), np.linspace(0, 1, 11), 1e-5, 0.01, 1e-5), "last sample"),
    ((np.linspace(0, 1e-4, 11), np.zeros(11), 1e-5, 0.01, 1e-5), "zero"),
    ((np.linspace(0, 1e-4, 11), np.ones(10), 1e-5, 0.01, 1e-5), "points"),
    ((np.linspace(1e-4, 0, 11), np.ones(11), 1e-5, 0.01, 1e-5), "rise"),
    ((np.linspace(0, 1e-4, 11), np.ones(11), 2e-4, 0.01, 1e-5), "start"),
    ((np.linspace(0, 1e-4, 11), np.ones(11), 1e-5, -0.01, 1e-5), "positive"),
    ((np.linspace(0, 1e-4, 11), np.full(11, np.nan), 1e-5, 0.01, 1e-5), "NaN"),
])
def test_settling_garbled(arguments, message):
    with pytest.raises(measure.MeasurementError, match=message):
        measure.settling_time(*arguments)
