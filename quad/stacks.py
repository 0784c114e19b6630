"""Headroom of each stack of the central cells"""

import argparse
import math
import sys
from pathlib import Path

from quad import headroom

VCE_LIMIT_V = 1.5
VCB_LIMIT_V = -0.3
CORNERS = ("tt", "ss", "ff", "hot", "cold")
PORT = "PORT"

# Instances of the headroom bench and the cell each holds
INSTANCES = (("xref", "QREF"), ("xenc_", "QENC2"), ("xdec_", "QDEC2"), ("xfollow", "bench"), ("xload", "bench"))

# Stacks of each cell, by the local net on a device's collector (c) or emitter (e); the first match wins
STACKS = {
    "QREF": [
        ("bandgap and VX generator", "c", {"bgb", "bgc", "vbg", "sxb", "sxc", "qxc"}),
        ("bias diode", "c", {"vcs"}),
        ("replica loads, cascodes and sources", "c", {"kc05", "kc15", "vcb", "ke05", "ke15", "ke25"}),
        ("reference buffers, input pairs", "c", {"ac05", "bc05", "ac15", "bc15", "ac25", "bc25",
                                                 "tc05", "tc15", "t25"}),
        ("reference buffers, second stages", "c", {"d05", "h05", "d15", "h15", "d25", "h25",
                                                   "sc05", "sc15", "sc25"}),
        ("replica followers", "c", {"rc05", "rc15", "rc25"}),
        ("reference output followers", "c", {"oc05", "oc15", "oc25"}),
    ],
    "QENC2": [
        ("bias servo", "e", {"ein", "vt", "vcs"}),
        ("output follower", "e", {"fc"}),
        ("output follower", "c", {"fc"}),
        ("bias chain", "c", {"vcx"}),
        ("input buffers", "c", {"d1", "d1n", "d0", "d0n", "ts1", "ts0"}),
        ("weighted switches", "c", {"sum", "dum", "ww1", "ww0", "k1", "k0"}),
    ],
    "QDEC2": [
        ("output followers", "e", {PORT}),
        ("bias servo", "e", {"ein", "vt", "vcs"}),
        ("bias chains and input bias", "e", {"db"}),
        ("partial-result switches", "e", {"wu05", "wu25"}),
        ("bias chains and input bias", "c", {"ky", "kb"}),
        ("comparators", "c", {"ca05", "cb05", "ca15", "cb15", "ca25", "cb25",
                              "pa05", "pb05", "pa15", "pb15", "pa25", "pb25"}),
        ("partial-result switches", "c", {"b01", "b02", "b1l", "wu05", "wu15", "wu25", "k05", "k15", "k25",
                                          "mc", "km"}),
        ("wired minimum and b1 stage", "c", {"o0", "o0n", "o1", "o1n", "b0l", "g1", "k0", "k1"}),
    ],
    "bench": [
        ("follower fixture into QTERM", "c", {"collector"}),
        ("reference-current loads", "e", {"e"}),
    ],
}


class StackError(Exception):
    pass


def cell_of(device):
    """The instance prefix and cell of a device path of the headroom bench."""
    first = device.split(".")[0]
    for start, cell in INSTANCES:
        if first.startswith(start):
            return first, cell
    raise StackError(f"device {device} is in no cell instance of the headroom bench")


def local(node, instance):
    """A node's net inside its instance, or PORT for a net of the bench."""
    return node[len(instance) + 1:] if node.startswith(instance + ".") else PORT


def stack_of(figures):
    instance, cell = cell_of(figures.device)
    collector, _, emitter = (local(node, instance) for node in figures.nodes)
    for name, terminal, nets in STACKS[cell]:
        if (collector if terminal == "c" else emitter) in nets:
            return cell, name
    raise StackError(f"{figures.device} (collector {collector}, emitter {emitter}) belongs to no stack of {cell}")


def collect(netlists, corners):
    """Worst Vce and Vcb of every stack over the corners, as {(cell, stack): [vce, corner, vcb, corner]}."""
    netlist = headroom.Netlist()
    for path in netlists:
        netlist.read(path)
    worst = {}
    for corner, folder in corners:
        paths = sorted(Path(folder).glob("op_*.txt"))
        if not paths:
            raise StackError(f"no operating points in {folder} for corner {corner}")
        for path in paths:
            for figures in headroom.read_op_file(path, netlist):
                if figures.ic < headroom.CONDUCTING_A:
                    continue
                key = stack_of(figures)
                entry = worst.setdefault(key, [-math.inf, "", math.inf, ""])
                if figures.vce > entry[0]:
                    entry[0:2] = figures.vce, corner
                if figures.vcb < entry[2]:
                    entry[2:4] = figures.vcb, corner
    return worst


def table(worst):
    """The stacks as an RST list-table, cell by cell in the order of STACKS."""
    lines = [".. Written by python3 -m quad.stacks (make stacks) from the headroom bench of a sign-off run.", "",
             ".. list-table:: Worst Vce and Vcb of conducting npn13G2 in each stack",
             "   :header-rows: 1", "",
             "   * - Cell", "     - Stack", "     - Worst Vce (corner)", "     - Margin to 1.5 V",
             "     - Worst Vcb (corner)", "     - Margin to -0.3 V", "     - Collector never below base"]
    for cell, stacks in STACKS.items():
        for name in dict.fromkeys(name for name, _, _ in stacks):
            if (cell, name) not in worst:
                continue
            vce, vce_corner, vcb, vcb_corner = worst[(cell, name)]
            lines += [f"   * - {cell}", f"     - {name}", f"     - {vce:.3f} V ({vce_corner})",
                      f"     - {(VCE_LIMIT_V - vce) * 1e3:.0f} mV", f"     - {vcb:.3f} V ({vcb_corner})",
                      f"     - {(vcb - VCB_LIMIT_V) * 1e3:.0f} mV", f"     - {'yes' if vcb >= 0 else 'no'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.stacks",
                                     description="Worst Vce and Vcb of each stack over the headroom bench's corners.")
    parser.add_argument("--netlist", action="append", required=True, help="netlist of the bench's cells (may be repeated)")
    parser.add_argument("run", help="the headroom bench's folder of a sign-off run, with one folder per corner")
    args = parser.parse_args(argv)
    try:
        corners = []
        for corner in CORNERS:
            folder = Path(args.run) / corner
            if not folder.is_dir():
                raise StackError(f"{args.run} has no folder for corner {corner}")
            corners.append((corner, folder))
        worst = collect(args.netlist, corners)
    except (StackError, headroom.HeadroomError) as error:
        print(f"stacks: error: {error}", file=sys.stderr)
        return 1
    for (cell, name), (vce, vce_corner, vcb, vcb_corner) in worst.items():
        print(f"stacks: {cell} {name}: Vce {vce:.3f} V at {vce_corner}, Vcb {vcb:.3f} V at {vcb_corner}", file=sys.stderr)
    print(table(worst), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
