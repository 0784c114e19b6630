# QTERM layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad.layout import Drawing, PAD_WIDTH, QTERM_HEIGHT, TERMINATION_WIDTH, build, follower_edge  # noqa: E402

# Termination resistor, about 38.5 Ohm with 16 um of width for the line's edge current
LENGTH = 2.1


def main():
    drawing = Drawing("QTERM", PAD_WIDTH, QTERM_HEIGHT)
    left, right = follower_edge()

    # Place the resistor between the rails' bands
    bottom = 14.0
    resistor = drawing.place("rppd", {"w": f"{TERMINATION_WIDTH}u", "l": f"{LENGTH}u", "b": 0}, left, bottom)
    low, high = resistor.pins["M1"]

    # Strap the pad side down to the pad edge
    drawing.vias("M1", low.left, low.bottom, low.right, low.top)
    drawing.box("M2", low.left, 3.0, low.right, low.top)
    drawing.pin("PAD", "M2", low.left, 0.0, low.right, 3.0)

    # Strap the follower side up to QENC2
    drawing.vias("M1", high.left, high.bottom, high.right, high.top)
    drawing.box("M2", high.left, high.bottom, high.right, QTERM_HEIGHT - 3.0)
    drawing.pin("FOLLOWER", "M2", high.left, QTERM_HEIGHT - 3.0, high.right, QTERM_HEIGHT)

    # Tie the substrate to VEE
    tap = drawing.place("ptap1", {"w": "2u", "l": "2u"}, 10.0, 5.0)
    contact = tap.pins["M1"][0]
    drawing.stack("M1", "TM1", contact.left, contact.bottom, contact.right, contact.top)

    # Pass VCC and VEE through
    drawing.lower_rails()

    drawing.write(globals().get("out", "build/gds/QTERM.gds"))


build(main)
