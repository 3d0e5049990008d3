"""Fine law from ota_prog alone at tt: Gm of every DAC word, then the word for each code."""
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thule_biquad import bench, law

# Gm of ota_prog alone that puts the filter's typical cutoff at 1 MHz at code 54.
# It stands below 2 pi 1 MHz sqrt(C1 C2) of the arrays alone, because the OTAs'
# and the buffer's capacitance add to both nodes; 133.2 uS gave 1031 kHz.
ANCHOR_GM = 130.1e-6
WORKERS = 8

root = bench.root()
cells = "".join((root / "cells" / f"{name}.spice").read_text() for name in ("ota_prog", "bias", "vcm_gen"))


def exponent_gm(folder, exp):
    """Gm of the 128 words of one exponent, in a run folder of its own."""
    folder.mkdir()
    (folder / "header.spice").write_text(bench.TT_HEADER)
    (folder / "cells.spice").write_text(cells)
    words = [(man, exp) for man in range(128, 256)]
    deck = bench.ota_deck(f"fine law: Gm of exponent {exp}, high range, tt", folder / "header.spice",
                          folder / "cells.spice", bench.gm_lines(words, "high", "gm.txt"))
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
              "ota_prog alone at tt, high range, output held at vcm, 1 kHz", command="make law")
print(f"law_error_pct = {worst:.3f}")
