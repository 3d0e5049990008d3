"""steps: cutoff at all 64 fine codes of both ranges, smallest and largest step.

The nominal typical run also rebuilds the three ratio tables and compares them with the committed ones.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thule_biquad import bench, trim
from thule_biquad.measure import steps

header, netlist, run = bench.environment()
corner = os.environ.get("SIGNOFF_CORNER", "")

# Mismatch samples are other parts, so only the nominal typical run is held to
# the committed tables. Without them the table figures are missing and their
# rows fail.
mismatch = "MC_MM_SWITCH=1" in header.read_text()
rebuild = corner == "tt" and not mismatch

# sweeps, the other table temperatures in their own folders and processes
folders = {27: (header, run)}
try:
    if rebuild:
        if bench.header_temperature(header) != 27:
            raise bench.BenchError(f"{header}: tt is not at 27 C")
        for temperature in bench.RATIO_TABLES:
            if temperature != 27:
                folder = run / Path(bench.RATIO_TABLES[temperature]).stem
                folder.mkdir(exist_ok=True)
                folders[temperature] = (bench.header_at(header, temperature, folder), folder)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        jobs = {temperature: pool.submit(bench.sweep_cutoffs, sweep_header, netlist, folder)
                for temperature, (sweep_header, folder) in folders.items()}
        sweeps = {temperature: job.result() for temperature, job in jobs.items()}
except bench.BenchError as error:
    sys.exit(f"steps: {error}")
cutoffs = sweeps[27]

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

if not rebuild:
    sys.exit(0)

# ratio tables against the committed ones, one figure line per table
try:
    bench.check_cells(netlist)
    rebuilt = bench.ratio_tables_from_sweeps(sweeps)
    committed = bench.ratio_tables()
except (bench.BenchError, trim.TableError) as error:
    sys.exit(f"steps: {error}")
stale = []
for temperature, path in bench.RATIO_TABLES.items():
    old, new = committed[temperature], rebuilt[temperature]
    trim.write_table(folders[temperature][1] / "ratio_table.json", new)
    moved = sum(old[rng].reference_code != new[rng].reference_code for rng in trim.RANGES)
    drift = max(abs(100 * (b / a - 1)) for rng in trim.RANGES for a, b in zip(old[rng].ratios, new[rng].ratios))
    print(f"table_reference_moved = {moved}")
    print(f"table_drift_pct = {drift:.4g}")
    print(f"steps: {path}: {moved} reference codes moved, largest drift {drift:.4g} %", file=sys.stderr)
    for rng in trim.RANGES:
        if old[rng].corner != new[rng].corner:
            stale.append(f"{path}: {rng} corner is {old[rng].corner!r}, expected {new[rng].corner!r}")
        if old[rng].digest != new[rng].digest:
            stale.append(f"{path}: {rng} digest {old[rng].digest[:12]}... is not the netlists' "
                         f"{new[rng].digest[:12]}...")
if stale:
    sys.exit("steps: committed ratio tables do not match the simulated netlists (make ratio-table): "
             + "; ".join(stale))
sys.exit(0)
