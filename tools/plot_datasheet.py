"""Datasheet plots from the bench folders of one signoff run at tt: responses, THD spectrum, noise, buffer loop."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thule_biquad.measure import harmonic_levels_dbc, read_wrdata  # noqa: E402

spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/biquad/spec")
out = Path("doc")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)
    print(f"wrote {out / name}")


# responses at the 10 kHz, 100 kHz and 1 MHz settings
figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
for setting, label in (("10k", "10 kHz setting (low, code 9)"), ("ref_low", "100 kHz, low range (code 55)"),
                       ("ref_high", "100 kHz, high range (code 7)"), ("1m", "1 MHz setting (high, code 54)")):
    data = read_wrdata(spec / "ac" / "tt" / f"ac_{setting}.dat")
    axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(vout)"] / data["v(vin)"])), label=label)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("gain (dB)")
axis.set_ylim(-50, 5)
axis.grid(True, which="both", alpha=0.3)
axis.legend(fontsize=7)
save(figure, "datasheet_response.png")

# THD spectrum, 200 mVpp at 200 kHz, 1 MHz setting
data = read_wrdata(spec / "thd" / "tt" / "thd.dat")
harmonics = np.arange(1, 10)
level = np.maximum(harmonic_levels_dbc(data["time"], data["v(vout)"] - data["v(vcm)"], 200e3, 4), -150)
figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
axis.bar(harmonics * 200, level - level.min() + 5, bottom=level.min() - 5, width=60)
axis.set_xlabel("frequency (kHz)")
axis.set_ylabel("level (dBc)")
axis.set_xticks(harmonics * 200)
axis.grid(True, axis="y", alpha=0.3)
save(figure, "datasheet_thd.png")

# output noise density at the two dynamic-range settings
figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
for setting, label in (("10k", "10 kHz setting"), ("1m", "1 MHz setting")):
    data = read_wrdata(spec / "dr" / "tt" / f"dr_{setting}_noise.dat")
    axis.loglog(data["frequency"], 1e9 * data["onoise_spectrum"], label=label)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("output noise (nV/rtHz)")
axis.grid(True, which="both", alpha=0.3)
axis.legend(fontsize=7)
save(figure, "datasheet_noise.png")

# buffer loop gain at unity gain into 5 pF, every corner
figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
for corner in ("tt", "ss_hot", "ff_cold", "ss_cold"):
    data = read_wrdata(spec / "buffer" / corner / "buffer_loop.dat")
    gain_axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data["loop"])), label=corner)
    phase_axis.semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(data["loop"]))), label=corner)
gain_axis.set_ylabel("loop gain (dB)")
gain_axis.axhline(0, color="grey", linewidth=0.5)
phase_axis.set_ylabel("phase (deg)")
phase_axis.set_xlabel("frequency (Hz)")
for axis in (gain_axis, phase_axis):
    axis.grid(True, which="both", alpha=0.3)
gain_axis.legend(fontsize=7)
save(figure, "datasheet_buffer_loop.png")
