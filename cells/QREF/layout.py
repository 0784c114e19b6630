# QREF layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad import layout as row  # noqa: E402
from quad.autolayout import AutoLayout, read_netlist  # noqa: E402

HEIGHT = 100.0


def main():
    netlist = globals().get("netlist", "build/netlist/QREF.spice")
    drawing = row.Drawing("QREF", row.PAD_WIDTH, HEIGHT)
    ports, devices = read_netlist(netlist, "QREF")
    auto = AutoLayout(drawing, ports, devices)
    by_model = {}
    for name, model, nets, parameters in devices:
        by_model.setdefault(model, []).append((name, nets, parameters))

    # Place the decoupling caps under the upper VCC rail, which is their top plate
    decoupling = [name for name, nets, _ in by_model["cap_cmim"] if nets[0] == "VCC"]
    for index, name in enumerate(sorted(decoupling)):
        auto.place_cap(name, 2.0 + 25.5 * index, row.UPPER_VCC[0] + 1.0)

    # Place the compensation caps in two rows between the VEE and VCC rails
    inner = sorted(name for name, nets, _ in by_model["cap_cmim"] if nets[0] != "VCC")
    lower, upper = inner[: (len(inner) + 1) // 2], inner[(len(inner) + 1) // 2:]
    for index, name in enumerate(lower):
        auto.place_cap(name, 13.0 + 21.0 * index, row.UPPER_VEE[1] + 1.7, "below")
    for index, name in enumerate(upper):
        length = float(next(p["l"] for n, _, p in by_model["cap_cmim"] if n == name)) * 1e6
        auto.place_cap(name, 13.0 + 21.0 * index, row.UPPER_VCC[0] - 2.4 - length, "above")

    # Pack transistors with shared substrate rings, then the tap and the resistors
    # QREF is the fullest cell, so every device takes the first row with room for it.
    auto.pack_rest(1.0, HEIGHT - 1.0, first_fit=True)

    # Draw the row's rails, lines and straps
    drawing.lower_rails()
    drawing.upper_rails()
    drawing.signal_lines()
    drawing.band_straps()

    # Route every net and stack it onto its rail or line
    auto.finish(globals().get("out", "build/gds/QREF.gds"))


row.build(main)
