# QENC2 layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad import layout as row  # noqa: E402
from quad.autolayout import AutoLayout, device_box, read_netlist  # noqa: E402

HEIGHT = 100.0
OFFSET = row.QTERM_HEIGHT
FOLLOWER_Y = 5.2
FOLLOWER_X = (22.0, 41.8)
COLLECTOR_X = 25.0
PULLDOWN_X = 60.0
IREF_TAP_X = 78.4
CAP_X = {"CVCS": 42.0, "CCOMP": 6.5}
INPUT_X = {"B1": 24.4, "B0": 56.2}


def follower(auto, by_name):
    """Place the output follower, its collector resistor and pull-down with wide straps.

    The follower carries 8 mA and more, so OUT, FC and the pull-down are drawn here on
    Metal2 and Metal3 together rather than left to the router's narrow wires.
    """
    drawing = auto.drawing
    box = drawing.box
    left, right = row.follower_edge()
    pads = []

    # Place both Nx=8 halves side by side, their substrate rings closed up
    for name, x in zip(("QF1", "QF2"), FOLLOWER_X):
        device = by_name[name]
        drawing.place("npn13G2", {"Nx": 8}, x, FOLLOWER_Y)
        auto.manual.add(device.name)
        auto.implants.append(device_box(device, x, FOLLOWER_Y))
        pads.append((x - 0.925, x + 13.875))
    auto.close_implant_gaps()
    y = FOLLOWER_Y

    # Join the emitters on Metal3 over the pads and strap them down to OUT on both layers
    for x1, x2 in pads:
        box("M3", x1, y - 0.785, x2, y + 0.77)
        drawing.vias("M2", x1, y - 0.785, x2, y + 0.77)
    box("M2", left, 0.0, right, y - 0.6)
    box("M3", left, 0.0, right, y - 0.6)
    drawing.vias("M2", left, 0.3, right, y - 1.1)
    drawing.pin("OUT", "M2", left, 0.0, right, 1.0)
    auto.claim_metal("M3", (left, 0.0, right, y + 0.77), "OUT")
    auto.claim_metal("M2", (left, 0.0, right, y + 0.77), None)
    for x1, x2 in pads:
        auto.claim_metal("M2", (x1, y - 0.785, x2, y + 0.77), None)
        auto.claim_metal("M3", (x1, y - 0.785, x2, y + 0.77), None)

    # Tie the two bases together under OUT and bring SUM out at the left end
    box("M1", pads[0][1], y - 1.26, pads[1][0], y - 1.02)
    node_x = FOLLOWER_X[0] - 0.6
    node_y = y - 2.4
    box("M1", node_x - 0.15, node_y - 0.195, node_x + 0.15, y - 1.02)
    drawing.vias("M1", node_x - 0.145, node_y - 0.145, node_x + 0.145, node_y + 0.145)
    box("M2", node_x - 0.19, node_y - 0.19, node_x + 0.19, node_y + 0.19)
    node = ("M2",) + auto.grid.index(node_x, node_y)
    auto.grid.claim(node, "SUM")
    auto.extra.setdefault("SUM", []).append({node})

    # Strap the collectors on Metal2 and Metal3 up to the collector resistor
    collector = by_name["RFC"]
    width, length, _ = collector.shape()
    bottom = y + 4.8
    for x1, x2 in pads:
        box("M2", x1, y + 1.02, x2, y + 1.46)
        drawing.vias("M1", x1, y + 1.02, x2, y + 1.46)
        drawing.vias("M2", x1, y + 1.02, x2, y + 1.46)
    strap = (pads[0][0], y + 1.02, pads[1][1], bottom - 0.13)
    box("M3", *strap)
    auto.claim_metal("M3", strap, "FC")
    auto.claim_metal("M2", strap, None)

    # Place the collector resistor and take its top head to VCC on a Metal5 strap
    drawing.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, COLLECTOR_X, bottom)
    auto.manual.add(collector.name)
    head = (COLLECTOR_X + 0.02, bottom - 0.43, COLLECTOR_X + width - 0.02, bottom - 0.13)
    drawing.stack("M1", "M3", *head)
    top = (COLLECTOR_X + 0.02, bottom + length + 0.13, COLLECTOR_X + width - 0.02, bottom + length + 0.43)
    drawing.stack("M1", "M5", *top)
    rail = row.UPPER_VCC[0] - OFFSET
    box("M5", top[0], top[1], top[2], rail + 3.0)
    drawing.vias("M5", top[0], rail + 0.5, top[2], rail + 3.0)
    for layer in ("M2", "M3", "M4"):
        auto.claim_metal(layer, (top[0], top[1] - 0.1, top[2], top[3] + 0.1), None)
    auto.claim_metal("M2", (head[0], head[1] - 0.1, head[2], head[3] + 0.1), None)
    auto.plates.append((top[0] - 1.0, top[1], top[2] + 1.0, rail + 3.0))

    # Place the pull-down beside QF2, fed from OUT on Metal2 and Metal3, its top head on VEE
    pulldown = by_name["RPD"]
    width, length, _ = pulldown.shape()
    base = 3.0
    drawing.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, PULLDOWN_X, base)
    auto.manual.add(pulldown.name)
    arm = (right, 0.4, PULLDOWN_X + width - 0.02, base - 0.13)
    box("M2", *arm)
    box("M3", *arm)
    drawing.vias("M1", PULLDOWN_X + 0.02, base - 0.43, PULLDOWN_X + width - 0.02, base - 0.13)
    drawing.vias("M2", right + 0.2, 0.6, PULLDOWN_X + width - 0.2, base - 0.33)
    box("M1", PULLDOWN_X + 0.02, base - 0.43, PULLDOWN_X + width - 0.02, base - 0.13)
    auto.claim_metal("M2", arm, None)
    auto.claim_metal("M3", arm, None)
    head = (PULLDOWN_X + 0.02, base + length + 0.13, PULLDOWN_X + width - 0.02, base + length + 0.43)
    drawing.stack("M1", "TM1", *head)
    for layer in ("M2", "M3", "M4"):
        auto.claim_metal(layer, (head[0], head[1] - 0.1, head[2], head[3] + 0.1), None)
    auto.plates.append((head[0] - 1.0, head[1] - 1.0, head[2] + 1.0, head[3] + 1.0))
    return max(bottom + length + 1.2, base + length + 1.2)


def main():
    netlist = globals().get("netlist", "build/netlist/QENC2.spice")
    drawing = row.Drawing("QENC2", row.PAD_WIDTH, HEIGHT, offset=OFFSET)
    ports, devices = read_netlist(netlist, "QENC2")
    auto = AutoLayout(drawing, ports, devices)
    by_name = {device.name.upper().lstrip("X"): device for device in auto.devices}

    # Draw the follower corner with wide straps
    top = follower(auto, by_name)

    # Stand the bias decoupling cap and the servo's compensation cap between the VEE and VCC rails
    for name, model, nets, parameters in devices:
        if model == "cap_cmim":
            auto.place_cap(name, CAP_X[name.upper().lstrip("X")], row.UPPER_VEE[1] - OFFSET + 1.7, "below")
            auto.manual.add(name)

    # Put the inputs on the top edge and the bias input on a strap across the IREF lines
    for net, x in INPUT_X.items():
        auto.edge_pin(net, x, HEIGHT - 0.6, top_edge=True)
    auto.iref_tap(IREF_TAP_X)

    # Pack the other transistors, then taps and resistors, above the follower corner
    auto.pack_rest(top + 1.0, HEIGHT - 1.5, resistor_right=76.5)

    # Draw the row's rails and lines at the heights of a cell standing on QTERM
    drawing.upper_rails()
    drawing.signal_lines()

    # Route every net and stack it onto its rail or line
    auto.finish(globals().get("out", "build/gds/QENC2.gds"))


row.build(main)
