"""trim: cutoff at the reference code, trim procedure with the ratio table, cutoff at the returned code.

Every target is trimmed from the one measured cutoff of its range, with the
ratio table at the corner's temperature, and the returned code is written
with zero offset.
"""
import sys

from thule_biquad import bench, trimmed

header, netlist, run = bench.environment()
codes, measured = trimmed.trimmed_codes(header, netlist, run)
cutoffs = trimmed.measured_cutoffs(header, netlist, run, sorted(set((rng, code) for (rng, _), code in codes.items())),
                                   "trimmed")

for (rng, target), code in codes.items():
    error = 100 * (cutoffs[rng, code] / target - 1)
    label = {100e3: "", 10e3: "_10k", 1e6: "_1m"}[target]
    print(f"{rng}{label}_code = {code}")
    print(f"{rng}{label}_err_pct = {error:.4g}")
for rng in trimmed.TARGETS:
    print(f"{rng}_reference_khz = {measured[rng] / 1e3:.5g}")
print(f"table_temperature_c = {bench.header_temperature(header):g}")
sys.exit(0)
