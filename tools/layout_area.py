"""Footprint of a drawn cell: the bounding box of its GDS top cell, every layer included."""
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: layout_area.py CELL.gds")
layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as error:
    sys.exit(f"layout_area: {sys.argv[1]}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"layout_area: {sys.argv[1]}: {len(tops)} top cells, expected one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"layout_area: {sys.argv[1]}: the top cell is empty")
print(f"{tops[0].name}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
