"""steps: cutoff at all 64 fine codes of both ranges, smallest and largest step.

Also writes the ratio table of this run, and at tt compares it with the committed one.
"""
import os
import sys

from thule_biquad import bench, trim
from thule_biquad.measure import steps

header, netlist, run = bench.environment()
corner = os.environ.get("SIGNOFF_CORNER", "")

control = ""
for rng in ("low", "high"):
    for code in range(64):
        control += bench.ac_lines(rng, code, f"steps_{rng}_{code}.dat")
bench.run(bench.filter_deck("steps: cutoff by fine code", header, netlist, control), run, "steps")

cutoffs = {rng: [bench.measured_cutoff(run / f"steps_{rng}_{code}.dat") for code in range(64)]
           for rng in ("low", "high")}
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

# ratio table of this run, referenced to the codes nearest 100 kHz
digest = trim.netlist_digest(bench.netlists() + bench.law_files())
ranges = {}
for rng, values in cutoffs.items():
    reference = min(range(64), key=lambda code: abs(values[code] / 100e3 - 1))
    ranges[rng] = trim.range_from_cutoffs(values, reference, corner, digest)
trim.write_table(run / "ratio_table.json", ranges)
with open(run / "cutoffs.csv", "w") as table:
    table.write("code,low_hz,high_hz\n")
    for code in range(64):
        table.write(f"{code},{cutoffs['low'][code]:.6e},{cutoffs['high'][code]:.6e}\n")

# mismatch samples are other parts, so only the nominal typical run is held to the table
mismatch = "MC_MM_SWITCH=1" in header.read_text()
committed_path = bench.root() / "data" / "ratio_table.json"
if corner == "tt" and not mismatch:
    # Without a committed table the two table figures are not printed, and
    # their rows fail; this run's table is still written for make ratio-table.
    if committed_path.is_file():
        committed = trim.load_table(committed_path)
        moved = sum(committed[rng].reference_code != ranges[rng].reference_code for rng in ranges)
        drift = max(abs(100 * (new / old - 1)) for rng in ranges
                    for old, new in zip(committed[rng].ratios, ranges[rng].ratios))
        print(f"table_reference_moved = {moved}")
        print(f"table_drift_pct = {drift:.4g}")
    else:
        print(f"steps: {committed_path}: no committed ratio table", file=sys.stderr)
sys.exit(0)
