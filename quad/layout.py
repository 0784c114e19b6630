"""Layout helpers for the central cells"""

import os
import sys
import traceback
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quad.kitlef import pad_geometry  # noqa: E402

METAL = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134}
LEF_NAME = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
            "TM1": "TopMetal1", "TM2": "TopMetal2"}
ORDER = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# Cut layer, size, space, enclosure below and above
VIAS = {
    "M1": (19, 0.19, 0.29, 0.05, 0.05),
    "M2": (29, 0.19, 0.29, 0.05, 0.05),
    "M3": (49, 0.19, 0.29, 0.05, 0.05),
    "M4": (66, 0.19, 0.29, 0.05, 0.05),
    "M5": (125, 0.42, 0.42, 0.10, 0.42),
    "TM1": (133, 0.90, 1.06, 0.50, 0.50),
}
# Least enclosure of each cut on every side, below and above: Metal1 0.01 um (V1.c), other metals 0.005 um
# (Vn.c below, Mn.c above), Metal5 and TopMetal1 round TopVia1 (TV1.c, TV1.d), TopMetal1 and TopMetal2 round
# TopVia2 (TV2.c, TV2.d). The 0.05 um of VIAS is the end-of-line enclosure, needed on two opposite sides only
ROUND = {"M1": (0.01, 0.005), "M2": (0.005, 0.005), "M3": (0.005, 0.005), "M4": (0.005, 0.005),
         "M5": (0.10, 0.42), "TM1": (0.50, 0.50)}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}
BOUNDARY = (189, 0)

# Row plan: heights in um from the pad edge of the row
PAD_WIDTH, PAD_HEIGHT, PAD_PIN_X = pad_geometry()
QTERM_HEIGHT = 30.0
TERMINATION_WIDTH = 16.0
LOWER_VEE = (1.0, 13.0)
LOWER_VCC = (17.0, 29.0)
UPPER_VEE = (31.0, 45.0)
UPPER_VCC = (71.0, 99.0)
IREF_FIRST, IREF_PITCH, IREF_WIDTH = 48.4, 0.6, 0.3
VR_LINES = {"VR05": (58.2, 60.2), "VR15": (60.8, 62.8), "VR25": (63.4, 65.4)}
LINE_LAYER = "M4"
GROUP = 16
STRAP_VCC = (1.0, 7.0)
STRAP_VEE = (73.0, 79.0)


def build(body):
    """Run a layout script's body and exit non-zero on any error.

    KLayout's -r returns 0 even when a script raises, so the error is printed and the
    process leaves at once with status 1.
    """
    try:
        body()
    except BaseException:
        traceback.print_exc()
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(1)


def follower_edge():
    """The x range of the follower pin between QTERM and QENC2, centred on the pad's pin."""
    centre = (PAD_PIN_X[0] + PAD_PIN_X[1]) / 2
    return centre - TERMINATION_WIDTH / 2, centre + TERMINATION_WIDTH / 2


def iref_line(index):
    centre = IREF_FIRST + index * IREF_PITCH
    return centre - IREF_WIDTH / 2, centre + IREF_WIDTH / 2


def snap(value):
    return round(value * 200) / 200


def cut_boxes(lower, x1, y1, x2, y2):
    """The cuts above metal `lower` that fill a box: as many as fit inside its enclosures, one at least."""
    _, size, space, below, above = VIAS[lower]
    margin = max(below, above)
    pitch = size + space
    count_x = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    count_y = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    start_x = (x1 + x2) / 2 - (count_x * pitch - space) / 2
    start_y = (y1 + y2) / 2 - (count_y * pitch - space) / 2
    return [(start_x + i * pitch, start_y + j * pitch, start_x + i * pitch + size, start_y + j * pitch + size)
            for i in range(count_x) for j in range(count_y)]


def cover(metal, cuts, enclosure):
    """Grow a metal box [x1, y1, x2, y2] to cover cut boxes with an enclosure."""
    # The cuts are drawn on the grid (Drawing.box), and the enclosures are on it too
    cuts = [[snap(value) for value in cut] for cut in cuts]
    return [min(metal[0], snap(min(cut[0] for cut in cuts) - enclosure)),
            min(metal[1], snap(min(cut[1] for cut in cuts) - enclosure)),
            max(metal[2], snap(max(cut[2] for cut in cuts) + enclosure)),
            max(metal[3], snap(max(cut[3] for cut in cuts) + enclosure))]


class Drawing:
    def __init__(self, name, width, height, offset=0.0):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.width, self.height = width, height
        self.offset = offset
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("KLayout has no SG13_dev library: set KLAYOUT_PATH to the kit's klayout folder")
        self.box(BOUNDARY, 0, 0, width, height)

    def layer(self, key):
        if isinstance(key, tuple):
            return self.layout.layer(*key)
        return self.layout.layer(METAL[key], 0)

    def box(self, key, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(key)).insert(box)
        return box

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"SG13_dev has no PCell {pcell}")
        trans = pya.DTrans(rotation, mirror, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def vias(self, lower, x1, y1, x2, y2):
        """Fill a box with one cut layer above metal `lower`, keeping its enclosures.

        A box too small for the enclosures still gets one cut at its centre, which the
        caller's metal must then cover (stack does).
        """
        cut = VIAS[lower][0]
        for box in cut_boxes(lower, x1, y1, x2, y2):
            self.box((cut, 0), *box)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal and vias from layer `lower` up to `upper` over one box.

        Each metal is at least its minimum width and covers the cuts below and above it
        with their enclosures, so a TopVia1 (0.42 um) over a narrow box sits inside its
        Metal5 with 0.10 um all round (TV1.c).
        """
        first, last = ORDER.index(lower), ORDER.index(upper)
        cuts = {ORDER[index]: cut_boxes(ORDER[index], x1, y1, x2, y2) for index in range(first, last)}
        for index in range(first, last + 1):
            name = ORDER[index]
            grow = max(0.0, (MIN_WIDTH[name] - (x2 - x1)) / 2), max(0.0, (MIN_WIDTH[name] - (y2 - y1)) / 2)
            metal = [x1 - grow[0], y1 - grow[1], x2 + grow[0], y2 + grow[1]]
            if index > first:
                below = ORDER[index - 1]
                metal = cover(metal, cuts[below], ROUND[below][1])
            if index < last:
                metal = cover(metal, cuts[name], ROUND[name][0])
            self.box(name, *metal)
            for cut in cuts.get(name, []):
                self.box((VIAS[name][0], 0), *cut)

    def pin(self, name, key, x1, y1, x2, y2):
        number = METAL[key]
        self.box(key, x1, y1, x2, y2)
        self.box((number, 2), x1, y1, x2, y2)
        text = pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    def lower_rails(self):
        """VEE on TopMetal1 and VCC on TopMetal2 over TopMetal1, in the band of QTERM."""
        self.pin("VEE", "TM1", 0, LOWER_VEE[0] - self.offset, self.width, LOWER_VEE[1] - self.offset)
        self.vcc_rail(LOWER_VCC)

    def upper_rails(self):
        self.pin("VEE", "TM1", 0, UPPER_VEE[0] - self.offset, self.width, UPPER_VEE[1] - self.offset)
        self.vcc_rail(UPPER_VCC)

    def vcc_rail(self, band):
        y1, y2 = band[0] - self.offset, band[1] - self.offset
        self.box("TM1", 0, y1, self.width, y2)
        self.pin("VCC", "TM2", 0, y1, self.width, y2)
        self.vias("TM1", 1.0, y1, self.width - 1.0, y2)

    def band_straps(self):
        """Join the two VCC bands on TopMetal2 and the two VEE bands on Metal5 inside the cell."""
        left, right = STRAP_VCC
        self.box("TM2", left, LOWER_VCC[0] - self.offset, right, UPPER_VCC[1] - self.offset)
        left, right = STRAP_VEE
        self.box("M5", left, LOWER_VEE[0] + 1.0 - self.offset, right, UPPER_VEE[1] - 1.0 - self.offset)
        for band in (LOWER_VEE, UPPER_VEE):
            self.vias("M5", left, band[0] + 1.0 - self.offset, right, band[1] - 1.0 - self.offset)

    def signal_lines(self):
        """Sixteen reference-current lines and the three references, all on Metal4."""
        for index in range(GROUP):
            low, high = iref_line(index)
            self.pin(f"IREF{index}", LINE_LAYER, 0, low - self.offset, self.width, high - self.offset)
        for name, (low, high) in VR_LINES.items():
            self.pin(name, LINE_LAYER, 0, low - self.offset, self.width, high - self.offset)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        print(f"wrote {path}")


class Device:
    """A placed PCell and the boxes of its Metal1 and Metal2 pins in the cell's frame."""

    def __init__(self, drawing, cell, trans):
        self.drawing, self.cell, self.trans = drawing, cell, trans
        layout = drawing.layout
        self.pins = {}
        for key in ("M1", "M2"):
            index = layout.find_layer(METAL[key], 2)
            if index is None:
                continue
            boxes = [shape.dbox.transformed(trans) for shape in cell.each_shape(index) if shape.is_box()]
            self.pins[key] = sorted(boxes, key=lambda box: (box.bottom, box.left))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)
