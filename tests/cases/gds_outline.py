# ============================================================================
# gds_outline.py    bounding box, own labels and routing layers of a GDS cell
# ============================================================================

import sys

import klayout.db as db

# sky130 GDS layer numbers of the routing layers, by LEF name
ROUTING = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}

path, cell_name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"{path} has no cell {cell_name}")

box = cell.dbbox()
print(f"bbox {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")

# Labels of the cell itself, not of its subcells.  A label off the routing
# layers is named by its GDS layer and datatype.
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            layer = ROUTING.get(info.layer, f"{info.layer}/{info.datatype}")
            print(f"label {text.string} {layer} {text.x:.4f} {text.y:.4f}")

# Routing layers that the cell or any of its subcells draws on (drawing
# purpose 20).
for number, name in sorted(ROUTING.items()):
    index = layout.find_layer(number, 20)
    if index is not None and not cell.begin_shapes_rec(index).at_end():
        print(f"layer {name}")
