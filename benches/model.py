"""model: the Verilog-A filter against the transistors, its parameters from ota_prog and the buffer alone.

The model runs at every code of both ranges, for the code map; the transistor
filter runs at every fourth code and the ends of each range.
"""
import sys

from thule_biquad import bench, model
from thule_biquad.measure import MeasurementError, read_wrdata

header, netlist, run = bench.environment()
settings = [(rng, code) for rng in ("low", "high") for code in range(64)]
compared = [(rng, code) for rng in ("low", "high") for code in model.compared_codes()]

# blocks alone
control = "".join(model.block_lines(rng, code, f"block_{rng}_{code}") for rng, code in settings)
control += model.buffer_lines("buffer.dat")
bench.run(model.block_deck("model: ota_prog and buffer alone", header, netlist, control), run, "blocks")
try:
    data = read_wrdata(run / "buffer.dat")
    buffer = model.fit_buffer(data["frequency"], data["v(bout)"], -data["i(Vbin)"])
except (MeasurementError, KeyError) as error:
    raise bench.BenchError(f"{run / 'buffer.dat'}: {error}") from None
blocks = {setting: model.read_block(run / f"block_{setting[0]}_{setting[1]}") for setting in settings}

# model filter, matched first at the typical cutoff and then at its own
matched = {setting: bench.nominal_cutoff(*setting) for setting in settings}
for _ in range(2):
    try:
        parameters = {setting: model.fit_ota(*blocks[setting], matched[setting]) for setting in settings}
    except MeasurementError as error:
        raise bench.BenchError(f"ota_prog fit: {error}") from None
    control = "".join(model.model_lines(rng, code, parameters[rng, code], buffer, f"model_{rng}_{code}.dat")
                      for rng, code in settings)
    bench.run(model.model_deck("model: filter", header, netlist, control), run, "model")
    figures = {setting: model.response_figures(run / f"model_{setting[0]}_{setting[1]}.dat") for setting in settings}
    matched = {setting: figures[setting][0] for setting in settings}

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

model.write_codemap(run / "codemap.csv", settings, bench.law(), figures, parameters, transistors)
sys.exit(0)
