"""Picture of the drawn ota_prog for the docs (make layout-plot): doc/ota_prog_layout.png.

Reads build/layout/ota_prog.gds from `make layout` and renders every layer
with KLayout's default colours. Run with $PYTHON_EXE, which has klayout.
"""
import sys
from pathlib import Path

import klayout.lay as lay

gds = Path("build/layout/ota_prog.gds")
out = Path("doc/ota_prog_layout.png")
if not gds.is_file():
    sys.exit(f"plot_layout: {gds}: no layout; run make layout")
view = lay.LayoutView()
view.load_layout(str(gds), True)
view.max_hier()
view.zoom_fit()
view.save_image(str(out), 500, 800)
print(f"plot_layout: wrote {out}")
