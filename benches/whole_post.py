"""Pass-band and stop-band gain from the whole bench's two-tone transient."""
import os
from pathlib import Path

import numpy as np

from thule_biquad.bench import check_offset
from thule_biquad.measure import read_wrdata, tone_gain_db

run = Path(os.environ["SIGNOFF_DIR"])
data = read_wrdata(run / "whole.dat")
time = data["time"]
vin = data["v(vin)"] - data["v(vcm)"]
vout = data["v(vout)"] - data["v(vcm)"]

# the setting must have reached the analog side before the tones count
for name in ("v(rng)", "v(man7)"):
    print(f"{name[2:-1]}_v = {data[name][-1]:.4g}")
print(f"sat_v = {data['v(sat)'][-1]:.4g}")

# integrators back at vcm, averaged over the last ten 200 kHz periods
window = time >= time[-1] - 10 / 200e3
offsets = [np.mean(data[name][window] - data["v(vcm)"][window]) for name in ("v(x_core.x)", "v(x_core.y)")]
print(f"op_mv = {1e3 * check_offset('whole', *offsets):.3g}")

print(f"pass_db = {tone_gain_db(time, vin, vout, 200e3, periods=4):.4g}")
print(f"stop_db = {tone_gain_db(time, vin, vout, 5e6, periods=100):.4g}")
