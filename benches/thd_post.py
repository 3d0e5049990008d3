"""THD of vout from the thd bench's transient."""
import os
from pathlib import Path

import numpy as np

from thule_biquad.bench import check_operating_points
from thule_biquad.measure import read_wrdata, thd

run = Path(os.environ["SIGNOFF_DIR"])
print(f"op_mv = {1e3 * check_operating_points(run):.3g}")

data = read_wrdata(run / "thd.dat")
time = data["time"]
vout = data["v(vout)"] - data["v(vcm)"]

window = time >= time[-1] - 4 / 200e3
print(f"vout_vpp = {np.ptp(vout[window]):.4g}")
print(f"thd_dbc = {thd(time, vout, 200e3, periods=4):.4g}")
