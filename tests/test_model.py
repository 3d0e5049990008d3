import math

import numpy as np
import pytest

from thule_biquad import model
from thule_biquad.bench import BenchError
from thule_biquad.measure import MeasurementError


def log_sweep(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def ota_columns(freq, gm=10e-6, fp=500e3, gout=20e-9, cinp=80e-15, cinn=90e-15, cdiff=95e-15, cout=500e-15):
    """Admittance columns of an ideal transconductor with one excess-phase pole."""
    s = 2j * np.pi * freq
    transfer = gm / (1 + 1j * freq / fp)
    y_inp = (transfer, s * (cinp + cdiff), -s * cdiff)
    y_inn = (-transfer, s * (cinn + cdiff), -s * cdiff)
    y_out = gout + s * cout
    return y_inp, y_inn, y_out


# fit_ota

def test_ota_fit_recovers_known_parameters():
    freq = log_sweep(1e3, 1e6)
    fitted = model.fit_ota(freq, *ota_columns(freq), 72e3)
    assert fitted.gm == pytest.approx(10e-6, rel=1e-3)
    assert fitted.fp == pytest.approx(500e3, rel=1e-2)
    assert fitted.gout == pytest.approx(20e-9, rel=1e-3)
    assert fitted.cinp == pytest.approx(80e-15, rel=1e-3)
    assert fitted.cinn == pytest.approx(90e-15, rel=1e-3)
    assert fitted.cdiff == pytest.approx(95e-15, rel=1e-3)
    assert fitted.cout == pytest.approx(500e-15, rel=1e-3)


def test_ota_fit_tells_gm_from_twice_gm_and_sees_the_pole():
    freq = log_sweep(1e3, 1e6)
    single = model.fit_ota(freq, *ota_columns(freq, gm=10e-6), 72e3)
    double = model.fit_ota(freq, *ota_columns(freq, gm=20e-6), 72e3)
    assert double.gm / single.gm == pytest.approx(2, rel=1e-3)
    slow = model.fit_ota(freq, *ota_columns(freq, fp=250e3), 72e3)
    assert slow.fp == pytest.approx(250e3, rel=1e-2)


def test_ota_fit_without_lag_has_no_pole():
    freq = log_sweep(1e3, 1e6)
    fitted = model.fit_ota(freq, *ota_columns(freq, fp=1e30), 72e3)
    assert fitted.fp > 1e12


def test_ota_fit_fails_on_inverted_gm():
    freq = log_sweep(1e3, 1e6)
    y_inp, y_inn, y_out = ota_columns(freq)
    swapped = ((-y_inp[0],) + y_inp[1:], (-y_inn[0],) + y_inn[1:], y_out)
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_ota(freq, *swapped, 72e3)


def test_ota_fit_fails_on_negative_capacitance():
    freq = log_sweep(1e3, 1e6)
    y_inp, y_inn, y_out = ota_columns(freq)
    with pytest.raises(MeasurementError, match="cout"):
        model.fit_ota(freq, y_inp, y_inn, -y_out, 72e3)


@pytest.mark.parametrize("f0", [10.0, 1e8])
def test_ota_fit_fails_outside_the_sweep(f0):
    freq = log_sweep(1e3, 1e6)
    with pytest.raises(MeasurementError, match="outside"):
        model.fit_ota(freq, *ota_columns(freq), f0)


def test_ota_fit_fails_on_falling_or_short_sweeps():
    freq = log_sweep(1e3, 1e6)
    with pytest.raises(MeasurementError):
        model.fit_ota(freq[::-1], *ota_columns(freq[::-1]), 72e3)
    with pytest.raises(MeasurementError):
        model.fit_ota(freq[:3], *ota_columns(freq[:3]), 1.5e3)


# fit_buffer

def test_buffer_fit_recovers_doublet_and_pole():
    freq = log_sweep(100, 100e6)
    truth = (0.999, 82e3, 80e3, 9e6, 0.3)
    h = model.buffer_response(freq, truth)
    fitted = model.fit_buffer(freq, h, 2j * np.pi * freq * 250e-15)
    assert fitted.gain == pytest.approx(0.999, rel=1e-4)
    assert fitted.fd / fitted.fz == pytest.approx(80 / 82, rel=1e-3)
    assert fitted.fb / fitted.qb == pytest.approx(9e6 / 0.3, rel=2e-2)
    assert fitted.cin == pytest.approx(250e-15, rel=1e-3)


def test_buffer_fit_tells_a_pole_from_half_of_it():
    freq = log_sweep(100, 100e6)
    fast = model.fit_buffer(freq, model.buffer_response(freq, (1, 1e12, 1e12, 9e6, 0.7)), 0 * freq)
    slow = model.fit_buffer(freq, model.buffer_response(freq, (1, 1e12, 1e12, 4.5e6, 0.7)), 0 * freq)
    assert fast.fb / slow.fb == pytest.approx(2, rel=2e-2)


def test_buffer_fit_recovers_a_peaking_pole_pair():
    freq = log_sweep(100, 100e6)
    flat = model.fit_buffer(freq, model.buffer_response(freq, (1, 1e12, 1e12, 6e6, 0.5)), 0 * freq)
    peaking = model.fit_buffer(freq, model.buffer_response(freq, (1, 1e12, 1e12, 6e6, 0.9)), 0 * freq)
    assert (flat.qb, peaking.qb) == (pytest.approx(0.5, rel=2e-2), pytest.approx(0.9, rel=2e-2))
    assert peaking.fb == pytest.approx(6e6, rel=2e-2)


def test_buffer_fit_fails_on_garbled_response():
    freq = log_sweep(100, 100e6)
    h = model.buffer_response(freq, (1, 1e12, 1e12, 9e6, 0.5))
    h[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.fit_buffer(freq, h, 0 * freq)
    with pytest.raises(MeasurementError):
        model.fit_buffer(freq[:5], h[:5], 0 * freq[:5])


def test_buffer_fit_fails_on_a_response_it_cannot_follow():
    freq = log_sweep(100, 100e6)
    notch = (1 - (freq / 1e6) ** 2 + 1j * freq / 50e6) / (1 + 1j * freq / 5e6)
    with pytest.raises(MeasurementError):
        model.fit_buffer(freq, notch, 0 * freq)
    notch[40] = 0
    with pytest.raises(MeasurementError, match="zero"):
        model.fit_buffer(freq, notch, 0 * freq)


# agreement

def test_agreement_picks_the_largest_error_in_either_order():
    transistors = {("low", 0): 100.0, ("high", 4): 200.0}
    worst, setting, errors = model.agreement({("low", 0): 101.0, ("high", 4): 196.0}, transistors)
    assert (worst, setting) == (pytest.approx(2.0), ("high", 4))
    assert errors[("low", 0)] == pytest.approx(1.0)
    worst, setting, _ = model.agreement({("low", 0): 97.0, ("high", 4): 202.0}, transistors)
    assert (worst, setting) == (pytest.approx(3.0), ("low", 0))


def test_agreement_keeps_the_sign_of_each_error():
    _, _, errors = model.agreement({("low", 0): 95.0}, {("low", 0): 100.0})
    assert errors[("low", 0)] == pytest.approx(-5.0)


def test_agreement_fails_on_missing_settings():
    with pytest.raises(BenchError):
        model.agreement({("low", 0): 100.0}, {("low", 0): 100.0, ("low", 4): 120.0})
    with pytest.raises(BenchError):
        model.agreement({}, {})


def test_compared_codes_are_every_fourth_and_the_ends():
    codes = model.compared_codes()
    assert codes[0] == 0 and codes[-1] == 63
    assert codes == list(range(0, 64, 4)) + [63]
