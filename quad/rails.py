"""Rail resistance of the row from the cells' layouts"""

import os
import re
from pathlib import Path

import klayout.db as db

TOP_LAYERS = {"TopMetal1": (126, 0, 25), "TopMetal2": (134, 0, 25)}
BOUNDARY = (189, 0)
RAILS = ("VCC", "VEE")


class RailError(Exception):
    pass


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not root or not path.is_file():
        raise RailError(f"no kit tech LEF at {path}; set PDK_ROOT to the folder that holds ihp-sg13g2")
    return path


def sheet_resistance(lef_text, layer):
    """RPERSQ of a routing layer, in Ohm a square."""
    match = re.search(rf"(?ms)^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}\s*$", lef_text)
    if not match:
        raise RailError(f"layer {layer} is not in the tech LEF")
    value = re.search(r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", match[1])
    if not value:
        raise RailError(f"layer {layer} has no RESISTANCE RPERSQ in the tech LEF")
    return float(value[1])


def bands(gds):
    """Full-width rail bands of a cell as {net: [(layer, bottom, top)]}, in um, found from their labels."""
    gds = Path(gds)
    if not gds.is_file():
        raise RailError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    outline = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    if outline.empty():
        raise RailError(f"{gds} has no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")

    found = {net: [] for net in RAILS}
    for name, (layer, datatype, text_type) in TOP_LAYERS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
        for shape in top.shapes(layout.layer(layer, text_type)).each():
            if not shape.is_text() or shape.text_string not in RAILS:
                continue

            # Cut a thin column through the label and keep the piece of metal that holds it
            x, y = shape.text_pos.x, shape.text_pos.y
            column = metal & db.Region(db.Box(x - 5, outline.bottom, x + 5, outline.top))
            pieces = [box for box in (polygon.bbox() for polygon in column.each()) if box.contains(db.Point(x, y))]
            if not pieces:
                raise RailError(f"{gds}: label {shape.text_string} on {name} is on no metal")
            bottom, upper = pieces[0].bottom, pieces[0].top

            # A rail crosses the whole cell
            band = db.Region(db.Box(outline.left, bottom, outline.right, upper))
            if not (band - metal).is_empty():
                raise RailError(f"{gds}: the {shape.text_string} band on {name} at "
                                f"{bottom * layout.dbu:.2f} um does not cross the cell")
            found[shape.text_string].append((name, bottom * layout.dbu, upper * layout.dbu))

    # Add the TopMetal1 under each TopMetal2 band of the same height
    for net in RAILS:
        for name, bottom, upper in list(found[net]):
            if name == "TopMetal2" and ("TopMetal1", bottom, upper) not in found[net]:
                layer, datatype, _ = TOP_LAYERS["TopMetal1"]
                under = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
                band = db.Region(db.Box(outline.left, round(bottom / layout.dbu), outline.right, round(upper / layout.dbu)))
                if (band - under).is_empty():
                    found[net].append(("TopMetal1", bottom, upper))
        if not found[net]:
            raise RailError(f"{gds} has no labelled {net} rail on TopMetal1 or TopMetal2")
    return found, outline.width() * layout.dbu


def ohm_per_um(net_bands, lef_text):
    """Resistance of a rail along the row, in Ohm for each um, with every band in parallel."""
    conductance = 0.0
    for layer, bottom, upper in net_bands:
        width = upper - bottom
        if width <= 0:
            raise RailError(f"a {layer} band has no width")
        conductance += width / sheet_resistance(lef_text, layer)
    return 1.0 / conductance


def strap_ohm(gds, lef_text, net="IOVDD", layer="TopMetal2"):
    """Resistance of a cell's labelled strap from the top of the full-width rails below it to the top edge.

    Returns (ohm, width, length) in Ohm and um.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise RailError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    outline = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    if outline.empty():
        raise RailError(f"{gds} has no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    number, datatype, text_type = TOP_LAYERS[layer]
    metal = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
    labels = [shape.text_pos for shape in top.shapes(layout.layer(number, text_type)).each()
              if shape.is_text() and shape.text_string == net]
    if not labels:
        raise RailError(f"{gds} has no {net} label on {layer}")

    # Keep the label that sits on metal narrower than the cell, measured on a thin row through it
    straps = []
    for label in labels:
        row = metal & db.Region(db.Box(outline.left, label.y - 5, outline.right, label.y + 5))
        pieces = [box for box in (polygon.bbox() for polygon in row.each()) if box.contains(label)]
        if not pieces:
            raise RailError(f"{gds}: label {net} on {layer} at {label.y * layout.dbu:.2f} um is on no metal")
        if pieces[0].width() < outline.width():
            straps.append((label, pieces[0].width()))
    if len(straps) != 1:
        raise RailError(f"{gds}: {len(straps)} {net} labels on {layer} sit on a strap narrower than the cell, not one")
    (label, width), = straps
    y = label.y

    # Find the highest full-width rail under the label: rows that no gap in the metal reaches
    gaps = (db.Region(outline) - metal).decompose_trapezoids_to_region()
    spans = sorted((piece.bbox().bottom, piece.bbox().top) for piece in gaps.each())
    tops, reached = [], outline.bottom
    for bottom, upper in spans + [(outline.top, outline.top)]:
        if bottom > reached:
            tops.append(bottom)
        reached = max(reached, upper)
    tops = [value for value in tops if value <= y]
    if not tops:
        raise RailError(f"{gds}: no full-width {layer} rail under the {net} strap")
    length = outline.top - max(tops)
    ohm = sheet_resistance(lef_text, layer) * length / width
    return ohm, width * layout.dbu, length * layout.dbu
