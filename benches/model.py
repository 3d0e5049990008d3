"""model: the Verilog-A filter against the transistors, its parameters from ota_prog and the buffer alone.

The model runs at every code of both ranges, for the code map, and at the two
ends of the trim fraction at the 10 kHz and 1 MHz settings; the transistor
filter runs at every fourth code and the ends of each range.
"""
import sys

from thule_biquad import bench, model

header, netlist, run = bench.environment()
settings = [(rng, code) for rng in ("low", "high") for code in range(64)]
settings += [(rng, code, fraction) for rng, code in (("low", bench.LOW_10K_CODE), ("high", bench.HIGH_1M_CODE))
             for fraction in (-16, 15)]
compared = [(rng, code) for rng in ("low", "high") for code in model.compared_codes()]

# model filter, fitted to the blocks alone
parameters, _, figures = model.fit_filter(header, netlist, run, settings, "model")
matched = {setting: figures[setting][0] for setting in settings}
for rng, code, fraction in settings[128:]:
    print(f"fraction_{rng}_{code}_f{fraction}_pct = {100 * (matched[rng, code, fraction] / matched[rng, code] - 1):.4g}")

# transistor filter
control = "".join(bench.ac_lines(rng, code, f"transistors_{rng}_{code}.dat") for rng, code in compared)
bench.run(bench.filter_deck("model: transistor filter", header, netlist, control), run, "transistors")
transistors = {setting: bench.measured_cutoff(run / f"transistors_{setting[0]}_{setting[1]}.dat")
               for setting in compared}

worst, (worst_range, worst_code), errors = model.agreement({setting: matched[setting] for setting in compared},
                                                           transistors)
for (rng, code), error in errors.items():
    print(f"err_{rng}_{code}_pct = {error:.4g}")
print(f"worst_code = {worst_code}")
print(f"worst_high = {1 if worst_range == 'high' else 0}")
print(f"fc_err_pct = {worst:.4g}")

model.write_codemap(run / "codemap.csv", settings, figures, parameters, transistors)
sys.exit(0)
