# ============================================================================
# well_geometry.py    isolated p-well area and perimeter from a GDS
# ============================================================================

import sys

import klayout.db as db

path, cell_name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"{path} has no cell {cell_name}")

deep_nwell = db.Region(cell.begin_shapes_rec(layout.layer(64, 18)))
nwell = db.Region(cell.begin_shapes_rec(layout.layer(64, 20)))
scale = layout.dbu

# The isolated p-well is the deep n-well less its n-well ring; each line
# gives its area, perimeter and lower left corner.
for well in sorted((deep_nwell - nwell).merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
    box = well.bbox()
    print(f"{well.area() * scale * scale:.4f} {well.perimeter() * scale:.4f} {box.left * scale:.3f} {box.bottom * scale:.3f}")
