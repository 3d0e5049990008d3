"""trim: cutoff at the reference code, trim procedure with the ratio table, cutoff at the returned code.

Every target is trimmed from the one measured cutoff of its range, with the
ratio table at the corner's temperature, and the returned code is written
with zero offset.
"""
import sys

from thule_biquad import bench, trim

TARGETS = {"low": (100e3, 10e3), "high": (100e3, 1e6)}

header, netlist, run = bench.environment()
table = trim.table_at(bench.ratio_tables(), bench.header_temperature(header))
digest = trim.netlist_digest(bench.netlists() + bench.law_files())

# production measurement at the reference codes
control = "".join(bench.ac_lines(rng, table[rng].reference_code, f"reference_{rng}.dat") for rng in TARGETS)
bench.run(bench.filter_deck("trim: reference codes", header, netlist, control), run, "reference")
measured = {rng: bench.measured_cutoff(run / f"reference_{rng}.dat") for rng in TARGETS}

# trimmed codes
chosen = {}
for rng, targets in TARGETS.items():
    for target in targets:
        chosen[rng, target] = trim.trim_code(table, rng, table[rng].reference_code, measured[rng], target, digest)
control = "".join(bench.ac_lines(rng, code, f"trimmed_{rng}_{int(target)}.dat")
                  for (rng, target), code in chosen.items())
bench.run(bench.filter_deck("trim: trimmed codes", header, netlist, control), run, "trimmed")

for (rng, target), code in chosen.items():
    error = 100 * (bench.measured_cutoff(run / f"trimmed_{rng}_{int(target)}.dat") / target - 1)
    label = {100e3: "", 10e3: "_10k", 1e6: "_1m"}[target]
    print(f"{rng}{label}_code = {code}")
    print(f"{rng}{label}_err_pct = {error:.4g}")
for rng in TARGETS:
    print(f"{rng}_reference_khz = {measured[rng] / 1e3:.5g}")
print(f"table_temperature_c = {bench.header_temperature(header):g}")
sys.exit(0)
