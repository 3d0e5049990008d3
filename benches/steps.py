"""steps: cutoff at all 64 fine codes of both ranges, smallest and largest step.

The nominal typical run also rebuilds the ratio table and compares it with the committed one.
"""
import os
import sys

from thule_biquad import bench, trim
from thule_biquad.measure import steps

header, netlist, run = bench.environment()
corner = os.environ.get("SIGNOFF_CORNER", "")
cutoffs = bench.sweep_cutoffs(header, netlist, run)

low_min, low_max = steps(cutoffs["low"])
high_min, high_max = steps(cutoffs["high"])
print(f"low_min_pct = {low_min:.4g}")
print(f"low_max_pct = {low_max:.4g}")
print(f"high_min_pct = {high_min:.4g}")
print(f"high_max_pct = {high_max:.4g}")
print(f"min_pct = {min(low_min, high_min):.4g}")
print(f"max_pct = {max(low_max, high_max):.4g}")
print(f"span_low = {cutoffs['low'][-1] / cutoffs['low'][0]:.4g}")
print(f"span_high = {cutoffs['high'][-1] / cutoffs['high'][0]:.4g}")
with open(run / "cutoffs.csv", "w") as table:
    table.write("code,low_hz,high_hz\n")
    for code in range(64):
        table.write(f"{code},{cutoffs['low'][code]:.6e},{cutoffs['high'][code]:.6e}\n")

# Mismatch samples are other parts, so only the nominal typical run is held to
# the committed table. Without that table the two figures are missing and their
# rows fail.
mismatch = "MC_MM_SWITCH=1" in header.read_text()
if corner == "tt" and not mismatch:
    ranges = bench.ratio_table(cutoffs, corner)
    trim.write_table(run / "ratio_table.json", ranges)
    committed = trim.load_table(bench.root() / "data" / "ratio_table.json")
    moved = sum(committed[rng].reference_code != ranges[rng].reference_code for rng in ranges)
    drift = max(abs(100 * (new / old - 1)) for rng in ranges
                for old, new in zip(committed[rng].ratios, ranges[rng].ratios))
    print(f"table_reference_moved = {moved}")
    print(f"table_drift_pct = {drift:.4g}")
sys.exit(0)
