# QARRAY layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad import layout as row  # noqa: E402

WIDTH = row.PAD_WIDTH
HEIGHT = row.QTERM_HEIGHT + 100.0
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# Cells of the row, left to right, with QENC2 standing on QTERM
PLACES = (("QREF", 0.0, 0.0), ("QTERM", WIDTH, 0.0), ("QENC2", WIDTH, row.QTERM_HEIGHT), ("QDEC2", 2 * WIDTH, 0.0))

# The IREF line each cell's bias strap takes, and the strap's x in the cell
TAPS = {"QENC2": 0, "QDEC2": 1}
TAP_X = 78.4

# Pins of the array: (name, cell, pin of the cell)
EDGE_PINS = (("B1IN", "QENC2", "B1"), ("B0IN", "QENC2", "B0"), ("PADOUT", "QTERM", "PAD"),
             ("PADIN", "QDEC2", "Q"), ("B1OUT", "QDEC2", "B1"), ("B0OUT", "QDEC2", "B0"))


def cell_pins(layout, cell):
    """Each labelled pin of a cell's GDS as {name: (layer key, box)}."""
    found = {}
    for key, number in row.METAL.items():
        labels = layout.find_layer(number, TEXT_DATATYPE)
        pins = layout.find_layer(number, PIN_DATATYPE)
        if labels is None or pins is None:
            continue
        boxes = [shape.dbox for shape in cell.shapes(pins).each() if shape.is_box()]
        for shape in cell.shapes(labels).each():
            if shape.is_text():
                point = pya.DPoint(shape.dtext.x, shape.dtext.y)
                found.setdefault(shape.dtext.string, [])
                found[shape.dtext.string] += [(key, box) for box in boxes if box.contains(point)]
    return found


def main():
    drawing = row.Drawing("QARRAY", 3 * WIDTH, HEIGHT)
    layout, top = drawing.layout, drawing.top
    gds = Path(globals().get("gds", "build/gds"))
    pins = {}

    # Bring in each cell's GDS and place it
    for name, x, y in PLACES:
        source = pya.Layout()
        source.read(str(gds / f"{name}.gds"))
        placed = layout.create_cell(name)
        placed.copy_tree(source.top_cell())
        pins[name] = {label: [(key, box.moved(x, y)) for key, box in boxes]
                      for label, boxes in cell_pins(source, source.top_cell()).items()}
        top.insert(pya.DCellInstArray(placed.cell_index(), pya.DTrans(pya.DVector(x, y))))

    # Flatten the cells one level, so the array is one cell over the kit's devices
    top.flatten(1, True)

    # Drop the cells' own labels, pin shapes and boundaries; the array labels its own pins
    for key, number in row.METAL.items():
        for datatype in (TEXT_DATATYPE, PIN_DATATYPE):
            index = layout.find_layer(number, datatype)
            if index is not None:
                top.shapes(index).clear()
    top.shapes(layout.layer(*row.BOUNDARY)).clear()
    drawing.box(row.BOUNDARY, 0, 0, 3 * WIDTH, HEIGHT)

    # Join each bias strap to its cell's IREF line
    for name, index in TAPS.items():
        x = next(offset for cell, offset, _ in PLACES if cell == name) + TAP_X
        low, high = row.iref_line(index)
        y = (low + high) / 2
        drawing.vias("M3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # Label the rails and lines at the array's left edge
    for net, band, key in (("VCC", row.UPPER_VCC, "TM2"), ("VEE", row.UPPER_VEE, "TM1")):
        drawing.pin(net, key, 0, band[0], 2.0, band[1])
    for net, (low, high) in [(f"IREF{index}", row.iref_line(index)) for index in range(row.GROUP)] + list(row.VR_LINES.items()):
        drawing.pin(net, row.LINE_LAYER, 0, low, 2.0, high)

    # Label the signal pins where the cells put theirs
    for net, cell, pin in EDGE_PINS:
        found = pins[cell].get(pin)
        if not found:
            raise SystemExit(f"{cell} has no labelled pin {pin} in its GDS")
        key, box = found[0]
        drawing.pin(net, key, box.left, box.bottom, box.right, box.top)

    drawing.write(globals().get("out", "build/gds/QARRAY.gds"))


row.build(main)
