"""Power-down through the register port: the control lines in and after power-down, and the wake-up.

A line is wrong when a word line is high or pd low in power-down, or the
1 MHz word (man7) or pd is not back after it.
"""
import os
from pathlib import Path

from thule_biquad.measure import MeasurementError, read_wrdata, settling_time

PD_SET = 20e-6
PD_CLEAR = 50e-6
WORD = [f"v(man{bit})" for bit in range(8)] + [f"v(exp{bit})" for bit in range(3)]

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
try:
    data = read_wrdata(run / "whole_pd.dat")
    time = data["time"]
    before = (time > PD_SET - 1e-6) & (time < PD_SET)
    during = (time > PD_SET + 1e-6) & (time < PD_CLEAR)
    after = time > PD_CLEAR + 1e-6
    if data["v(rng)"][before].min() < 0.9 * vdd or data["v(pd)"][before].max() > 0.1 * vdd:
        raise MeasurementError("the 1 MHz setting is not on the lines before power-down")
    wrong = sum(int(data[line][during].max() > 0.1 * vdd) for line in WORD)
    wrong += int(data["v(pd)"][during].min() < 0.9 * vdd)
    wrong += int(data["v(man7)"][after].min() < 0.9 * vdd or data["v(pd)"][after].max() > 0.1 * vdd)
    wakeup = settling_time(time, data["v(vout)"], PD_CLEAR, 0.01, 10e-6)
except (MeasurementError, KeyError) as error:
    raise SystemExit(f"whole_pd_post: {error}") from None
print(f"lines_wrong = {wrong}")
print(f"wakeup_us = {wakeup * 1e6:.4g}")
