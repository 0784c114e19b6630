# QDEC2 layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad import layout as row  # noqa: E402
from quad.autolayout import AutoLayout, read_netlist  # noqa: E402

HEIGHT = 100.0
IREF_TAP_X = 78.4
OUTPUT_X = {"B1": 24.4, "B0": 56.2}
SERVO_CAP_X = {"CVCS": 30.0, "CCOMP": 12.5}


def main():
    netlist = globals().get("netlist", "build/netlist/QDEC2.spice")
    drawing = row.Drawing("QDEC2", row.PAD_WIDTH, HEIGHT)
    ports, devices = read_netlist(netlist, "QDEC2")
    auto = AutoLayout(drawing, ports, devices)

    # Take Q from the receiving pad's pin, which meets the cell's bottom edge on Metal2
    left, right = row.PAD_PIN_X
    drawing.pin("Q", "M2", left, 0.0, right, 1.2)
    auto.claim_metal("M2", (left, 0.0, right, 1.2), "Q")

    # Put the outputs on the top edge and the bias input on a strap across the IREF lines
    for net, x in OUTPUT_X.items():
        auto.edge_pin(net, x, HEIGHT - 0.6, top_edge=True)
    auto.iref_tap(IREF_TAP_X)

    # Stand the servo's caps between the upper VEE and VCC rails, and the VCC caps under the VCC rail
    vcc_caps = []
    for name, model, nets, parameters in devices:
        if model != "cap_cmim":
            continue
        if nets[0] == "VCC":
            vcc_caps.append((float(parameters["w"]) * 1e6, name))
        else:
            auto.place_cap(name, SERVO_CAP_X[name.upper().lstrip("X")], row.UPPER_VEE[1] + 1.7, "below")
        auto.manual.add(name)
    # Put the reference caps in a row under the upper VCC rail and the bias caps under the lower one
    largest = max(width for width, _ in vcc_caps)
    placed = {True: [2.0, row.UPPER_VCC[0] + 1.0], False: [2.0, row.LOWER_VCC[0] + 1.0]}
    for width, name in sorted(vcc_caps, reverse=True):
        spot = placed[width == largest]
        auto.place_cap(name, spot[0], spot[1])
        spot[0] += width + 4.0

    # Pack transistors with shared substrate rings, then the taps and resistors
    auto.pack_rest(2.4, HEIGHT - 1.5, resistor_right=76.5)

    # Draw the row's rails, lines and straps
    drawing.lower_rails()
    drawing.upper_rails()
    drawing.signal_lines()
    drawing.band_straps()

    # Route every net and stack it onto its rail or line
    auto.finish(globals().get("out", "build/gds/QDEC2.gds"))


row.build(main)
