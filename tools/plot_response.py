"""Plot the ac bench's responses of one run folder into a small PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thule_biquad.measure import read_wrdata  # noqa: E402

run, output = Path(sys.argv[1]), Path(sys.argv[2])
figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
for setting, label in (("1m", "1 MHz setting"), ("10k", "10 kHz setting"), ("bottom", "low range, code 0"),
                       ("top", "high range, code 63")):
    data = read_wrdata(run / f"ac_{setting}.dat")
    gain = 20 * np.log10(np.abs(data["v(vout)"] / data["v(vin)"]))
    axis.semilogx(data["frequency"], gain, label=label)
    print(f"{label}: gain at the lowest point {gain[0]:.2f} dB")
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("gain (dB)")
axis.set_ylim(-60, 5)
axis.grid(True, which="both", alpha=0.3)
axis.legend(fontsize=7)
figure.tight_layout()
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output)
print(f"wrote {output}")
