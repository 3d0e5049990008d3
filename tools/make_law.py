"""Fine law from ota_prog alone at tt: Gm of every DAC word, then the word for each code."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thule_biquad import bench, law  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HEADER = f"""* tt, 1.8 V, 27 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
"""

words = [(man, exp) for exp in range(8) for man in range(128, 256)]
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / "header.spice").write_text(HEADER)
    cells = "".join((bench.ROOT / "cells" / f"{name}.spice").read_text() for name in ("ota_prog", "bias", "vcm_gen"))
    (folder / "cells.spice").write_text(cells)
    deck = bench.ota_deck("fine law: Gm of every DAC word, high range, tt", folder / "header.spice",
                          folder / "cells.spice", bench.gm_lines(words, "high", "gm.txt"))
    bench.run(deck, folder, "law")
    candidates = bench.read_gm(folder / "gm.txt")
    (bench.ROOT / "build").mkdir(exist_ok=True)
    with open(bench.ROOT / "build" / "law_candidates.csv", "w") as table:
        table.write("man,exp,gm\n")
        table.writelines(f"{man},{exp},{gm:.6e}\n" for man, exp, gm in candidates)

chosen, worst = law.choose_words(candidates)
law.write_law(chosen, bench.ROOT / "rtl" / "fine_law.csv", bench.ROOT / "rtl" / "fine_law.svh",
              bench.ROOT / "rtl" / "fine_law.inc",
              "ota_prog alone at tt, high range, output held at vcm, 1 kHz", command="make law")
print(f"law_error_pct = {worst:.3f}")
