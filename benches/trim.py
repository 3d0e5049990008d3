"""trim: cutoff at the reference code, trim procedure with the ratio table, cutoff at the returned setting.

Every target is trimmed from the one measured cutoff of its range, with the
ratio table at the corner's temperature: once to a whole code written with zero
offset, and once to a code and a trim fraction, which is then measured and
trimmed again from that measurement.
"""
import sys

from thule_biquad import bench, trimmed
from thule_biquad.bench import setting

header, netlist, run = bench.environment()
codes, fine, measured = trimmed.trimmed_codes(header, netlist, run)
settings = sorted({(rng, code) for (rng, _), code in codes.items()}
                  | {setting(rng, *pair) for (rng, _), pair in fine.items()})
cutoffs = trimmed.measured_cutoffs(header, netlist, run, settings, "trimmed")

second = trimmed.retrimmed(header, fine, cutoffs)
remaining = sorted({setting(rng, *pair) for (rng, _), pair in second.items()} - set(cutoffs))
if remaining:
    cutoffs.update(trimmed.measured_cutoffs(header, netlist, run, remaining, "retrimmed"))

for (rng, target), code in codes.items():
    error = 100 * (cutoffs[rng, code] / target - 1)
    label = {100e3: "", 10e3: "_10k", 1e6: "_1m"}[target]
    print(f"{rng}{label}_code = {code}")
    print(f"{rng}{label}_err_pct = {error:.4g}")
for (rng, target), first in fine.items():
    label = {100e3: f"100k_{rng}", 10e3: "10k", 1e6: "1m"}[target]
    code, fraction = second[rng, target]
    print(f"fine_{label}_first_code = {first[0]}")
    print(f"fine_{label}_first_fraction = {first[1]}")
    print(f"fine_{label}_first_err_pct = {100 * (cutoffs[setting(rng, *first)] / target - 1):.4g}")
    print(f"fine_{label}_code = {code}")
    print(f"fine_{label}_fraction = {fraction}")
    print(f"fine_{label}_err_pct = {100 * (cutoffs[setting(rng, code, fraction)] / target - 1):.4g}")
for rng in trimmed.TARGETS:
    print(f"{rng}_reference_khz = {measured[rng] / 1e3:.5g}")
print(f"table_temperature_c = {bench.header_temperature(header):g}")
sys.exit(0)
