"""Fine law from ota_prog alone at tt: Gm of every DAC word, then the word for each code."""
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thule_biquad import bench, law

# Gm of ota_prog alone that puts the filter's typical cutoff at 1 MHz at code 54.
# It is set from the typical sweep of make ratio-table, not from C1 and C2 alone,
# because the OTAs' capacitance and excess phase move the cutoff by a few per cent.
ANCHOR_GM = 139.7e-6
WORKERS = 8

root = bench.root()


def exponent_gm(folder, exp):
    """Gm of the 128 words of one exponent, in a run folder of its own."""
    folder.mkdir()
    header, netlist = bench.typical_folder(folder, ("ota_prog", "bias", "vcm_gen"))
    words = [(man, exp) for man in range(128, 256)]
    deck = bench.ota_deck(f"fine law: Gm of exponent {exp}, high range, tt", header, netlist,
                          bench.gm_lines(words, "high", "gm.txt"))
    bench.run(deck, folder, "law")
    return bench.read_gm(folder / "gm.txt")


# one ngspice run for each exponent
with tempfile.TemporaryDirectory() as scratch:
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = pool.map(exponent_gm, [Path(scratch) / f"exp{exp}" for exp in range(8)], range(8))
        candidates = [row for rows in runs for row in rows]

(root / "build").mkdir(exist_ok=True)
with open(root / "build" / "law_candidates.csv", "w") as table:
    table.write("man,exp,gm\n")
    table.writelines(f"{man},{exp},{gm:.6e}\n" for man, exp, gm in candidates)

try:
    chosen, worst = law.choose_words(candidates, anchor_gm=ANCHOR_GM)
except law.LawError as error:
    sys.exit(f"make_law: {error}")
law.write_law(chosen, root / "rtl" / "fine_law.csv", root / "rtl" / "fine_law.svh", root / "rtl" / "fine_law.inc",
              "ota_prog alone at tt, high range, output held at 0.68 vdd by its own source, 1 kHz", command="make law")
print(f"law_error_pct = {worst:.3f}")
