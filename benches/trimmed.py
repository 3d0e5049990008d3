"""trimmed: THD, tail headroom and supply current at the codes that the trim returns at this corner.

The cutoff is measured at each range's reference code and trimmed with the
ratio table at the corner's temperature, as in production. THD is taken for
100 mV peak at vout at one fifth of the cutoff measured at the trimmed 1 MHz
code. The tail headroom is the smallest Vds - max(Vdsat, 4 UT) of the tail
units that are on, over every trimmed code and the top code of each range.
"""
import re
import sys
from pathlib import Path

from thule_biquad import bench, trimmed

header, netlist, run = bench.environment()
temperature = bench.header_temperature(header)
codes, _, measured = trimmed.trimmed_codes(header, netlist, run)
code_1m = codes["high", 1e6]

# THD at the trimmed 1 MHz code
fc_1m = trimmed.measured_cutoffs(header, netlist, run, [("high", code_1m)], "trimmed")["high", code_1m]
ftone = fc_1m / 5
bench.run(bench.filter_deck("trimmed: THD at the trimmed 1 MHz code", header, netlist,
                            "option reltol=1e-4\n" + trimmed.peak_lines("high", code_1m, 0.1, ftone, "thd.dat")),
          run, "thd")
swing, distortion = trimmed.read_tone(run / "thd.dat", ftone)

# operating points of the tail units, and the supply current at the trimmed 1 MHz code
tails = trimmed.tail_units(trimmed.mos_devices(Path(netlist).read_text()))
settings = sorted({(rng, code) for (rng, _), code in codes.items()} | {("low", 63), ("high", 63)})
control = ""
for rng, code in settings:
    prints = f"echo \"headroom {rng} {code}\"\n" + trimmed.headroom_lines(tails) + "print -i(Vdd)\n"
    control += bench.select(rng, code).replace("destroy all\n", prints + "destroy all\n")
log = bench.run(bench.filter_deck("trimmed: tail headroom", header, netlist, control), run, "headroom")

sections = re.split(r"^headroom (low|high) (\d+)\s*$", log, flags=re.MULTILINE)
if len(sections) != 3 * len(settings) + 1:
    raise bench.BenchError(f"{run / 'headroom.log'}: {(len(sections) - 1) // 3} settings logged, "
                           f"expected {len(settings)}")
headroom = {}
supply = {}
for rng, code, text in zip(sections[1::3], sections[2::3], sections[3::3]):
    headroom[rng, int(code)] = trimmed.read_headroom(text, tails, temperature)
    found = re.findall(r"^\s*-i\(vdd\)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise bench.BenchError(f"{run / 'headroom.log'}: no supply current at {rng} code {code}")
    supply[rng, int(code)] = float(found[0])

label = {100e3: "100k", 10e3: "10k", 1e6: "1m"}
for (rng, target), code in sorted(codes.items()):
    print(f"code_{rng}_{label[target]} = {code}")
for rng in ("low", "high"):
    print(f"reference_{rng}_khz = {measured[rng] / 1e3:.5g}")
print(f"fc_1m_khz = {fc_1m / 1e3:.5g}")
print(f"vout_vpp = {swing:.4g}")
print(f"thd_1m_dbc = {distortion:.4g}")
print(f"idd_1m_ma = {1e3 * supply['high', code_1m]:.4g}")
for (rng, code), (margin, unit) in sorted(headroom.items()):
    print(f"headroom_{rng}_{code}_mv = {1e3 * margin:.4g}")
(margin, unit), (rng, code) = min((value, setting) for setting, value in headroom.items())
print(f"tail_headroom_mv = {1e3 * margin:.4g}")
print(f"headroom_worst_code = {code}")
print(f"headroom_worst_high = {1 if rng == 'high' else 0}")
print(f"headroom worst unit: {unit}", file=sys.stderr)
sys.exit(0)
