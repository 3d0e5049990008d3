import math

import numpy as np
import pytest

from thule_biquad.measure import MeasurementError, tone, tone_gain_db


def two_tones(gain_low, gain_high, uneven=False):
    stop = 20e-6
    count = 20001
    if uneven:
        time = np.sort(np.concatenate(([0.0, stop], np.random.default_rng(3).uniform(0, stop, count - 2))))
    else:
        time = np.linspace(0, stop, count)
    x = 0.025 * np.sin(2 * math.pi * 200e3 * time) + 0.01 * np.sin(2 * math.pi * 5e6 * time)
    y = (gain_low * 0.025 * np.sin(2 * math.pi * 200e3 * time + 0.3)
         + gain_high * 0.01 * np.sin(2 * math.pi * 5e6 * time - 1.0) + 0.7)
    return time, x, y


def test_amplitude_and_phase_of_a_known_tone():
    time = np.linspace(0, 10e-6, 5001)
    value = 0.1 * np.cos(2 * math.pi * 1e6 * time + 0.5)
    phasor = tone(time, value, 1e6, 4)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.5, abs=1e-3)


def test_two_tones_are_separated():
    time, x, y = two_tones(0.99, 0.04)
    assert tone_gain_db(time, x, y, 200e3, 4) == pytest.approx(20 * math.log10(0.99), abs=0.01)
    assert tone_gain_db(time, x, y, 5e6, 100) == pytest.approx(20 * math.log10(0.04), abs=0.05)


def test_gain_above_one_keeps_its_sign_in_db():
    time, x, y = two_tones(2.0, 0.5)
    assert tone_gain_db(time, x, y, 200e3, 4) == pytest.approx(6.02, abs=0.02)
    assert tone_gain_db(time, y, x, 200e3, 4) == pytest.approx(-6.02, abs=0.02)


def test_uneven_time_steps():
    time, x, y = two_tones(0.5, 0.1, uneven=True)
    assert tone_gain_db(time, x, y, 200e3, 4) == pytest.approx(-6.02, abs=0.05)


def test_missing_input_tone_fails():
    time, x, y = two_tones(1.0, 0.1)
    with pytest.raises(MeasurementError):
        tone_gain_db(time, np.zeros_like(x), y, 200e3, 4)


def test_window_longer_than_the_transient_fails():
    time, x, y = two_tones(1.0, 0.1)
    with pytest.raises(MeasurementError):
        tone_gain_db(time, x, y, 200e3, 5)


@pytest.mark.parametrize("bad", [float("nan"), "text"])
def test_garbled_samples_fail(bad):
    time, x, y = two_tones(1.0, 0.1)
    y = y.astype(object)
    y[100] = bad
    with pytest.raises((MeasurementError, TypeError, ValueError)):
        tone_gain_db(time, x, y, 200e3, 4)
