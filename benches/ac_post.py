"""Cutoff and Q from the ac bench's responses."""
import os
from pathlib import Path

from thule_biquad.bench import check_operating_points
from thule_biquad.measure import cutoff, fit_q, read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])


def response(setting):
    data = read_wrdata(run / f"ac_{setting}.dat")
    return data["frequency"], data["v(vout)"] / data["v(vin)"]


print(f"op_mv = {1e3 * check_operating_points(run):.3g}")

results = {}
for setting in ("1m", "10k", "bottom", "top", "ref_low", "ref_high"):
    freq, h = response(setting)
    results[setting] = (freq, h, cutoff(freq, h))

print(f"fc_bottom_khz = {results['bottom'][2] / 1e3:.5g}")
print(f"fc_top_khz = {results['top'][2] / 1e3:.5g}")
print(f"fc_1m_khz = {results['1m'][2] / 1e3:.5g}")
print(f"fc_10k_khz = {results['10k'][2] / 1e3:.5g}")
print(f"fc_ref_low_khz = {results['ref_low'][2] / 1e3:.5g}")
print(f"fc_ref_high_khz = {results['ref_high'][2] / 1e3:.5g}")
for setting in ("1m", "10k"):
    freq, h, fc = results[setting]
    fit = fit_q(freq, h, fc)
    print(f"q_{setting} = {fit.q:.5g}")
    print(f"pole_{setting}_mhz = {fit.pole_hz / 1e6:.5g}")
