"""dr: 1%-THD output swing over in-band output noise, at the 1 MHz and 10 kHz settings.

With the argument `trimmed`, the settings are the codes that the trim returns
at this corner for 1 MHz (high range) and 10 kHz (low range), from the cutoff
measured at each range's reference code; without it they are the typical
codes. Each tone sits at one fifth of the cutoff measured in the same run,
and the noise is integrated from 10 Hz to that cutoff.
"""
import sys

from thule_biquad import bench, trimmed

FIRST_DRIVES = {"1m": (0.1, 0.2), "10k": (0.03, 0.06)}

header, netlist, run = bench.environment()
if sys.argv[1:] == ["trimmed"]:
    codes, _, _ = trimmed.trimmed_codes(header, netlist, run)
    settings = {"1m": ("high", codes["high", 1e6]), "10k": ("low", codes["low", 10e3])}
elif sys.argv[1:]:
    sys.exit(f"dr: unknown arguments {sys.argv[1:]}")
else:
    settings = {"1m": ("high", bench.HIGH_1M_CODE), "10k": ("low", bench.LOW_10K_CODE)}

for name, (rng, code) in settings.items():
    figures = trimmed.dynamic_range(header, netlist, run, f"dr_{name}", rng, code, FIRST_DRIVES[name])
    print(f"code_{name} = {code}")
    print(f"fc_{name}_khz = {figures['fc_khz']:.5g}")
    print(f"noise_{name}_uv = {figures['noise_uv']:.4g}")
    print(f"swing_{name}_vpp = {figures['swing_vpp']:.4g}")
    print(f"check_thd_{name}_dbc = {figures['check_thd_dbc']:.4g}")
    print(f"dr_{name}_db = {figures['dr_db']:.4g}")
sys.exit(0)
