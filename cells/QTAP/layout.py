# QTAP layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad.kitlef import io_lef, pin_rects  # noqa: E402
from quad.layout import LEF_NAME, PAD_HEIGHT, VIAS, Drawing, build  # noqa: E402

# The ring's rails are read from this filler's LEF pins, so they follow the kit
RING_CELL = "sg13g2_Filler1000"
RING_NETS = ("iovdd", "iovss", "vdd", "vss")
RING_METALS = ("M3", "M4", "M5", "TM1", "TM2")

# Width on the ring's 1 um site, no filler's width
WIDTH = 22.0

# TopMetal2 carries 16 mA/um (DCCURRENTDENSITY of TopMetal2 in the kit's sg13g2_tech.lef).
# A group of eight links draws 150 mA at tt, so 13 um runs at 11.5 mA/um.
STRAP_WIDTH = 13.0
STRAP_LEFT = (WIDTH - STRAP_WIDTH) / 2
STRAP_RIGHT = STRAP_LEFT + STRAP_WIDTH

# Substrate and well ties of the ring, in um from the pad edge. The kit's LEF leaves these
# layers out, so they are typed here to meet the pads' own shapes at the cell edges.
NWELL_OVERHANG = 0.62
PSD_OVERHANG = 0.18
PTAP_INSET = 0.3
NWELL_BANDS = ((5.38, 61.62), (147.73, 149.27), (166.23, 167.77))
NTAP_IOVDD = (6.0, 61.0)
NTAP_STRIPS = ((148.35, 148.65), (166.85, 167.15))
PTAP_IOVSS = (65.0, 140.17)
PTAP_STRIP = (156.85, 157.15)
PSD_BANDS = ((64.82, 140.35), (156.67, 157.33))
STRIP_METAL = 0.16

# Contacts on the ties, sparser than the kit's, kept inside Activ (0.07) and a Metal1 end (0.05)
CONTACT = 0.16
CONTACT_PITCH = 0.6
TIE_MARGIN = 0.12

ACTIV, CONT, NWELL, PSD, SUBSTRATE = (1, 0), (6, 0), (31, 0), (14, 0), (40, 0)


def ring_rails():
    """{(net, metal): [(y1, y2), ...]} from the ring filler's LEF pins."""
    text = io_lef().read_text()
    rails = {}
    for net in RING_NETS:
        for metal in RING_METALS:
            # Skip TopMetal2 of vdd and vss, which the ring does not carry
            try:
                rects = pin_rects(text, RING_CELL, net, LEF_NAME[metal])
            except SystemExit:
                continue
            rails[net, metal] = sorted({(rect[1], rect[3]) for rect in rects})
    return rails


def contacts(drawing, x1, y1, x2, y2):
    """A grid of Cont on one tie, centred in the box."""
    columns = int((x2 - x1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    rows = int((y2 - y1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    left = (x1 + x2) / 2 - ((columns - 1) * CONTACT_PITCH + CONTACT) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * CONTACT_PITCH + CONTACT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * CONTACT_PITCH, bottom + row * CONTACT_PITCH
            drawing.box(CONT, x, y, x + CONTACT, y + CONTACT)


def ties(drawing):
    width = drawing.width
    margin = TIE_MARGIN

    # Draw the wells and pSD past the edges, as the ring's pads do
    for low, high in NWELL_BANDS:
        drawing.box(NWELL, -NWELL_OVERHANG, low, width + NWELL_OVERHANG, high)
    for low, high in PSD_BANDS:
        drawing.box(PSD, -PSD_OVERHANG, low, width + PSD_OVERHANG, high)

    # Tie the IOVDD well across the whole width
    low, high = NTAP_IOVDD
    drawing.box(ACTIV, 0, low, width, high)
    drawing.pin("IOVDD", "M1", 0, low, width, high)
    contacts(drawing, margin, low + margin, width - margin, high - margin)

    # Tie the substrate to IOVSS, clear of the neighbours' taps
    low, high = PTAP_IOVSS
    drawing.box(ACTIV, PTAP_INSET, low, width - PTAP_INSET, high)
    drawing.box(SUBSTRATE, PTAP_INSET, low, width - PTAP_INSET, high)
    drawing.pin("IOVSS", "M1", 0, low, width, high)
    contacts(drawing, PTAP_INSET + margin, low + margin, width - PTAP_INSET - margin, high - margin)

    # Continue the core-side guard strips. Their Metal1 stays unlabelled because the VSS strip
    # taps the substrate, which the IOVSS ties already name, and LVS would report VSS shorted to IOVSS.
    for low, high in NTAP_STRIPS:
        middle = (low + high) / 2
        drawing.box(ACTIV, 0, low, width, high)
        drawing.box("M1", 0, middle - STRIP_METAL / 2, width, middle + STRIP_METAL / 2)
        contacts(drawing, margin, middle - CONTACT / 2, width - margin, middle + CONTACT / 2)
    low, high = PTAP_STRIP
    middle = (low + high) / 2
    drawing.box(ACTIV, PTAP_INSET, low, width - PTAP_INSET, high)
    drawing.box(SUBSTRATE, PTAP_INSET, low, width - PTAP_INSET, high)
    drawing.box("M1", 0, middle - STRIP_METAL / 2, width, middle + STRIP_METAL / 2)
    contacts(drawing, PTAP_INSET + margin, middle - CONTACT / 2, width - PTAP_INSET - margin, middle + CONTACT / 2)


def rails(drawing, found):
    width = drawing.width
    bottom = found["iovdd", "TM2"][0][0]

    # Continue every rail of the ring across the cell, but for IOVSS TopMetal2 over the strap's span
    crossed = [band for band in found["iovss", "TM2"] if band[0] > bottom]
    for (net, metal), bands in found.items():
        for low, high in bands:
            if (net, metal) == ("iovss", "TM2") and (low, high) in crossed:
                continue
            drawing.pin(net.upper(), metal, 0, low, width, high)

    # Cut those rails where the strap crosses, leaving a stub tied to TopMetal1 at each edge.
    # The stubs stand TopMetal2's 2 um space clear of the strap.
    stub = STRAP_LEFT - 2.0
    _, size, _, _, enclosure = VIAS["TM1"]
    for low, high in crossed:
        for left in (0.0, width - stub):
            drawing.pin("IOVSS", "TM2", left, low, left + stub, high)
            centre = left + stub / 2
            drawing.vias("TM1", centre - size / 2 - enclosure, low, centre + size / 2 + enclosure, high)


def strap(drawing, found):
    iovdd = found["iovdd", "TM2"]
    bottom, ring_top = iovdd[0][0], iovdd[-1][1]

    # Tie the IOVDD TopMetal1 rails to TopMetal2 under the whole width
    for low, high in iovdd:
        drawing.vias("TM1", 1.0, low, drawing.width - 1.0, high)

    # Run the strap from the ring's IOVDD rails to the core edge
    drawing.box("TM2", STRAP_LEFT, bottom, STRAP_RIGHT, ring_top)
    drawing.pin("IOVDD", "TM2", STRAP_LEFT, ring_top, STRAP_RIGHT, drawing.height)


def main():
    found = ring_rails()
    drawing = Drawing("QTAP", WIDTH, PAD_HEIGHT)
    ties(drawing)
    rails(drawing, found)
    strap(drawing, found)
    drawing.write(globals().get("out", "build/gds/QTAP.gds"))


build(main)
