"""Row template of the ECL row cells"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quad.layout import Drawing  # noqa: E402
from quad.rowplan import (EMITTER_PITCH, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, TRANS_FROM_SIDE,  # noqa: E402
                          TRANS_GAP, TRANS_LEFT, TRANS_RIGHT, cell_tracks, snap_down)

ACTIV, CONT, PSD, NWELL, TRANS = (1, 0), (6, 0), (14, 0), (31, 0), (26, 0)

# Ties as the kit's cells draw them: a diffusion strip under each rail, one contact a site
TIE_HALF = 0.15
CONTACT, CONTACT_OFFSET, CONTACT_ENCLOSURE = 0.16, 0.16, 0.07
PSD_ENCLOSURE, PSD_SIDE = 0.03, 0.065
NWELL_ENCLOSURE = 0.24
WELL_WIDTH = 0.62
MIN_TIE = CONTACT + 2 * CONTACT_ENCLOSURE

# Spaces that a tie keeps from a device: any Activ (Act.b), an npn13G2's TRANS for n+ and the well
# (npnG2.d, 1.21 um), and the outline of any other device, so that the two pSD stay 0.31 um apart
ACTIV_SPACE = 0.21
TRANS_SPACE = 1.21
DEVICE_GAP = 0.35

# Inner metal keeps half the widest metal space from the sides, so mirrored neighbours never meet
SIDE_MARGIN = 0.12

# Metal1 beside a line wider than 0.3 um, such as a 0.44 um rail, over a run of more than 1 um (M1.e)
WIDE_M1_SPACE = 0.22

# A poly resistor's EXTBlock reaches 0.61 um past its body along its length and 0.2 um across it
RESISTOR_END, RESISTOR_SIDE = 0.61, 0.2

# The npn13G2's emitter Metal2 reaches 0.18 um past its pin shape at both ends, and Metal2 on a base
# strip keeps 0.24 um from it (M2.e, a run of more than 1 um beside a wide line)
EMITTER_END = 0.18
BASE_SPACE = 0.24


class RowCell(Drawing):
    """A cell of one to three rows on the kit's site, with rails, ties and ECL tracks.

    Row 0 stands upright with VSS at the bottom, and the rows alternate, so rails at
    even multiples of the row height are VSS and those at odd multiples are VDD.
    """

    def __init__(self, name, sites, rows=3):
        if not 1 <= rows <= 3:
            raise SystemExit(f"{name}: a row cell has one to three rows, not {rows}")
        super().__init__(name, round(sites * SITE_WIDTH, 6), round(rows * ROW_HEIGHT, 6))
        self.sites, self.rows = sites, rows
        self.devices = []
        self.blocked = pya.Region()
        self.joined = set()

    def rails(self):
        return [(round(index * ROW_HEIGHT, 6), "VSS" if index % 2 == 0 else "VDD") for index in range(self.rows + 1)]

    def row_centre(self, row):
        return (row + 0.5) * ROW_HEIGHT

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        device = super().place(pcell, params, x, y, rotation, mirror)
        self.devices.append(device)
        return device

    def emitter_height(self, counts, row=1):
        """Where the emitters of npn13G2 devices of these counts stand in a row: at the row's centre,
        or as little lower as keeps every collector strip 0.22 um from the rail above (M1.e).

        From Nx = 2 the collector strip is 0.44 um tall and reaches 1.46 um over the emitter,
        0.21 um from the rail at the row's centre, so such a row stands 0.01 um lower.
        """
        low, high = (row * ROW_HEIGHT + RAIL_WIDTH / 2, (row + 1) * ROW_HEIGHT - RAIL_WIDTH / 2)
        below = max(-npn_metal1(count)[0] for count in counts)
        above = max(npn_metal1(count)[1] for count in counts)
        y = min(self.row_centre(row), snap_down(high - WIDE_M1_SPACE - above))
        if y - below - low < WIDE_M1_SPACE - 1e-6:
            raise SystemExit(f"{self.name}: npn13G2 of Nx {counts} has no room for its Metal1 between the rails of row {row}")
        return y

    def npn(self, x, row=1, count=1, y=None):
        """An npn13G2 in a row, its Metal1 clear of both rails (emitter_height gives y when none is given)."""
        y = self.emitter_height([count], row) if y is None else y
        return self.place("npn13G2", {"Nx": count}, x, y)

    def npn_row(self, counts, row=1):
        """npn13G2 devices side by side from the left side at one height, each pair sharing one substrate ring."""
        devices, left = [], TRANS_FROM_SIDE
        y = self.emitter_height(counts, row)
        for count in counts:
            x = left + TRANS_LEFT
            devices.append(self.npn(x, row, count, y))
            left = x + (count - 1) * EMITTER_PITCH + TRANS_RIGHT + TRANS_GAP
        return devices

    def base_pad(self, device, left=None, right=None):
        """Metal2 over an npn13G2's base strip, or part of it, with its Via1 row; returns the pad."""
        base, _, emitter = npn_pins(device)
        left = base.left if left is None else left
        right = base.right if right is None else right
        pad = self.box("M2", left, base.bottom - 0.005, right, emitter.bottom - BASE_SPACE)
        self.vias("M1", max(left, base.left), base.bottom, min(right, base.right), base.top)
        return pad

    def resistor(self, model, width, length, left, bottom):
        """A resistor lying along x with its EXTBlock from (left, bottom); returns its left and right heads."""
        x = left + length + RESISTOR_END
        y = bottom + RESISTOR_SIDE
        device = self.place(model, {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x, y, rotation=1)
        heads = device.pins["M1"]
        if len(heads) != 2:
            raise SystemExit(f"{self.name}: {model} at {left:g} um has {len(heads)} heads, not 2")
        return heads

    def keep_out(self, x1, y1, x2, y2):
        """Stop the ties beside a drawn shape that is no PCell."""
        self.blocked.insert(pya.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def device_region(self, device, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return pya.Region()
        trans = pya.ICplxTrans(device.trans.to_itype(self.layout.dbu))
        return pya.Region(device.cell.begin_shapes_rec(index)).transformed(trans)

    def forbidden(self, well):
        """Where a tie's diffusion may not lie: every device's outline and Activ, grown by their spaces.

        An npn13G2's pSD merges with a substrate tie's, so a p+ tie keeps only the Activ space
        from its ring, while an n+ tie and its well keep clear of the npn's TRANS.
        """
        dbu = self.layout.dbu
        region = self.blocked.dup()
        for device in self.devices:
            trans = self.device_region(device, TRANS)
            outline = pya.Region(device.bbox().to_itype(dbu))
            region += outline if not trans.is_empty() else outline.sized(round(DEVICE_GAP / dbu))
            region += self.device_region(device, ACTIV).sized(round(ACTIV_SPACE / dbu))
            if well:
                region += trans.sized(round((TRANS_SPACE + NWELL_ENCLOSURE) / dbu))
                region += self.device_region(device, ACTIV).sized(round(2 * NWELL_ENCLOSURE / dbu))
        return region.merged()

    def tie_spans(self, y, well):
        """The x ranges along a rail where a whole tie strip fits."""
        dbu = self.layout.dbu
        band = pya.DBox(0, y - TIE_HALF, self.width, y + TIE_HALF).to_itype(dbu)
        spans = [(band.left, band.right)]
        for piece in (self.forbidden(well) & pya.Region(band)).each_merged():
            box = piece.bbox()
            spans = [part for low, high in spans for part in ((low, min(high, box.left)), (max(low, box.right), high))
                     if part[1] > part[0]]
        return [(low * dbu, high * dbu) for low, high in spans if (high - low) * dbu >= MIN_TIE - 1e-6]

    def well_spans(self, y):
        """The x ranges along a VDD rail where an NWell as wide as NW.a keeps 1.21 um from every TRANS."""
        dbu = self.layout.dbu
        reach = TIE_HALF + NWELL_ENCLOSURE
        band = pya.Region(pya.DBox(-NWELL_ENCLOSURE, y - reach, self.width + NWELL_ENCLOSURE, y + reach).to_itype(dbu))
        for device in self.devices:
            band -= self.device_region(device, TRANS).sized(round(TRANS_SPACE / dbu))
        spans = []
        for piece in band.each_merged():
            box = piece.bbox().to_dtype(dbu)
            if box.width() >= WELL_WIDTH - 1e-6 and box.height() >= 2 * reach - 1e-6:
                spans.append((max(box.left, 0.0), min(box.right, self.width)))
        return spans

    def tie(self, y, well):
        """One strip of ties under a rail: p+ in pSD under VSS, n+ in an NWell under VDD.

        A kit cell's pSD strip is too small alone (pSD.k), so a VSS rail needs a tie at both sides.
        """
        inner = NWELL_ENCLOSURE if well else PSD_ENCLOSURE
        side = NWELL_ENCLOSURE if well else PSD_SIDE
        implant = NWELL if well else PSD
        spans = self.tie_spans(y, well)
        if not well and not (spans and spans[0][0] <= 0 and spans[-1][1] >= self.width):
            raise SystemExit(f"{self.name}: a device leaves no room for the VSS tie at a side of the rail at {y:g} um")
        for left, right in spans:
            self.box(ACTIV, left, y - TIE_HALF, right, y + TIE_HALF)
            grow_left = side if left <= 0 else inner
            grow_right = side if right >= self.width else inner
            self.box(implant, left - grow_left, y - TIE_HALF - inner, right + grow_right, y + TIE_HALF + inner)

            # Place one contact a site, each inside the strip with its enclosure
            for index in range(self.sites):
                x = index * SITE_WIDTH + CONTACT_OFFSET
                if x >= left + CONTACT_ENCLOSURE - 1e-6 and x + CONTACT <= right - CONTACT_ENCLOSURE + 1e-6:
                    self.box(CONT, x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)

        # Carry the NWell on past the strips wherever the npn13G2 allows, as a kit cell does,
        # so that the wells of the neighbours above and beside meet it with no notch (NW.b)
        if well:
            for left, right in self.well_spans(y):
                self.box(NWELL, left - (side if left <= 0 else 0), y - TIE_HALF - inner,
                         right + (side if right >= self.width else 0), y + TIE_HALF + inner)

    def join(self, net, x, width=None):
        """Join a net's tracks with a Metal4 bar from x, so that they share the cell's current."""
        tracks = self.tracks(net)
        if not tracks:
            raise SystemExit(f"{self.name}: no track carries {net}")
        width = tracks[0].width if width is None else width
        if x < 0 or x + width > self.width + 1e-6:
            raise SystemExit(f"{self.name}: the {net} bar at {x:g} to {x + width:g} um leaves the cell")
        self.box("M4", x, tracks[0].low, x + width, tracks[-1].high)
        for track in tracks:
            self.vias("M4", x, track.low, x + width, track.high)
        self.joined.add(net)

    def finish(self):
        """Draw the rails with their ties, then the ECL tracks, after every device is placed."""
        for y, net in self.rails():
            self.tie(y, well=net == "VDD")
            self.pin(net, "M1", 0, y - RAIL_WIDTH / 2, self.width, y + RAIL_WIDTH / 2)
        for track in cell_tracks(self.rows):
            self.pin(track.net, track.layer, 0, track.low, self.width, track.high)

        # Leave no net in separate tracks, since the block would then feed only the ones it reaches
        for net in sorted({track.net for track in cell_tracks(self.rows)}):
            if len(self.tracks(net)) > 1 and net not in self.joined:
                raise SystemExit(f"{self.name}: the {net} tracks are not joined; call join() with a free column")
        self.check_sides()

    def check_sides(self):
        """Stop on inner metal that comes nearer to a side than the margin."""
        dbu = self.layout.dbu
        margin = round(SIDE_MARGIN / dbu)
        width, height = round(self.width / dbu), round(self.height / dbu)
        sides = pya.Region(pya.Box(-margin, -height, margin, 2 * height))
        sides.insert(pya.Box(width - margin, -height, width + margin, 2 * height))
        shared = pya.Region()
        for y, _ in self.rails():
            shared.insert(pya.DBox(0, y - RAIL_WIDTH / 2, self.width, y + RAIL_WIDTH / 2).to_itype(dbu))
        tracks = pya.Region()
        for track in cell_tracks(self.rows):
            tracks.insert(pya.DBox(0, track.low, self.width, track.high).to_itype(dbu))
        for key in ("M1", "M2", "M3", "M4", "M5"):
            metal = pya.Region(self.top.begin_shapes_rec(self.layer(key))) - (shared if key == "M1" else pya.Region())
            if key == "M5":
                metal -= tracks
            near = metal & sides
            if not near.is_empty():
                box = near.bbox().to_dtype(dbu)
                raise SystemExit(f"{self.name}: {key} at {box} is within {SIDE_MARGIN} um of a side")

    def tracks(self, net):
        return [track for track in cell_tracks(self.rows) if track.net == net]

    def write(self, path):
        self.finish()
        super().write(path)


_NPN_METAL1 = {}


def npn_metal1(count):
    """The lowest and highest Metal1 of an npn13G2 of Nx = count, from its emitter's centre, in um."""
    if count not in _NPN_METAL1:
        scratch = pya.Layout()
        scratch.technology_name = "sg13g2"
        scratch.dbu = 0.001
        cell = scratch.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        if cell is None:
            raise SystemExit("SG13_dev has no PCell npn13G2")
        box = cell.dbbox_per_layer(scratch.layer(8, 0))
        if box.empty():
            raise SystemExit(f"npn13G2 of Nx {count} draws no Metal1")
        _NPN_METAL1[count] = (round(box.bottom, 6), round(box.top, 6))
    return _NPN_METAL1[count]


def npn_pins(device):
    """The base and collector strips (Metal1) of a placed npn13G2 and its whole emitter Metal2."""
    base, collector = device.pins["M1"]
    pin = device.pins["M2"][0]
    return base, collector, pya.DBox(pin.left - EMITTER_END, pin.bottom, pin.right + EMITTER_END, pin.top)
