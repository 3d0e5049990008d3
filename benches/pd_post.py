"""Wake-up time of the pd bench: pd falling to vout within 1 % of its settled level."""
import os
from pathlib import Path

from thule_biquad.bench import BenchError
from thule_biquad.measure import MeasurementError, read_wrdata, settling_time

PD_FALL = 220e-6
FINAL_WINDOW = 10e-6

run = Path(os.environ["SIGNOFF_DIR"])
try:
    data = read_wrdata(run / "pd.dat")
    time, pd = data["time"], data["v(pd)"]
    if not (pd[time < PD_FALL].max() > 0.9 * pd.max() and pd[-1] < 0.1 * pd.max()):
        raise BenchError(f"{run / 'pd.dat'}: pd does not fall at {PD_FALL * 1e6:g} us")
    wakeup = settling_time(time, data["v(vout)"], PD_FALL, 0.01, FINAL_WINDOW)
except (MeasurementError, KeyError) as error:
    raise SystemExit(f"pd_post: {error}") from None
print(f"wakeup_us = {wakeup * 1e6:.4g}")
