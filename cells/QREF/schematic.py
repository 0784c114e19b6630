# QREF schematic

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from quad.schematic import Devices, fold, write  # noqa: E402

PORTS = ["VCC", "VEE", "VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]

# Currents and the step
IREF = 25e-6
EMITTER = 0.2 / IREF
UNIT = 2 * IREF
LOAD = 0.2 / UNIT

# Bandgap, VX generator and reference outputs
BANDGAP = dict(diode=18.7e3, collector=17.6e3, emitter=2.14e3, start=38e3, ratio=8)
GENERATOR = dict(supply=19.5e3, follower=500.0)
OUTPUT = 40.6e3

# Replica sources and bias diodes, as devices of the given Nx
# Split into several devices, their mismatch averages. VR25 moves most with the unit current, so its sources
# and the bias diode of every source are split; a single device would move VR25 by about 6 mV (1 sigma).
UNITS = {"05": (1,), "15": (3,), "25": (2, 2, 1)}
BIAS_UNITS = (2, 2)

# Replica cascodes
# The drops put every cascode collector 0.8 V below VCC and the cascode base at VCC - 1.35 V,
# low enough to hold QU05 under 1.5 V at 3.6 V and 125 C.
CASCODE_05 = 0.7 / (0.5 * UNIT)
CASCODE_15 = 0.5 / (1.5 * UNIT)
CASCODE_BASE = 0.85 / (2.5 * UNIT)

# Reference buffers
# VR05 has the least stage-2 headroom, so it gets the lightest stage-1 degeneration for gain.
# VR25 gets the heaviest to hold its phase margin, and the drop also keeps its tail source under
# 1.5 V at 125 C. The stage-2 tap balances stage 2 at each level.
# A stage-1 tail sits two VBE under its line and moves about 0.9 V between the cold and hot corners,
# nearly all that a source can take, so each line's tail resistor centres its source in that window.
BUFFER = dict(
    replica_collector=400.0, replica_pulldown=4.3e3,
    stage1_load=72e3,
    stage1_collector={"05": 8.2e3, "15": 19.6e3, "25": 19.6e3},  # more saturates VR05's pair at 125 C
    stage1_degeneration={"05": 750.0, "15": 1.5e3, "25": 4.3e3},
    stage1_tail={"05": 17.4e3, "15": 9.2e3, "25": 0.0},  # VR25's tail is low enough for none
    stage2_load=36e3, stage2_tap={"05": 13.5e3, "15": 29e3, "25": 45e3}, stage2_lower=24e3,
    stage2_tail=19e3,
    output_collector=300.0, output_pulldown=22e3,
)
MILLER = (13.34, 10.0)
DECOUPLING = (22.0, 26.0)


def devices():
    """Every device as (name, kind, nets, parameters), nets in C B E or P M order."""
    found = Devices()
    npn, resistor, capacitor = found.npn, found.resistor, found.capacitor

    # Build the bandgap core and its start-up feed
    resistor("RBG1", "VBG", "BGB", BANDGAP["diode"], 0.5)
    npn("QBG1", "BGB", "BGB", "VEE")
    resistor("RBG2", "VBG", "BGC", BANDGAP["collector"], 0.5)
    npn("QBG2", "BGC", "BGB", "BGE", BANDGAP["ratio"])
    resistor("RBG3", "BGE", "VEE", BANDGAP["emitter"])
    npn("QBG3", "VBG", "BGC", "VEE")
    resistor("RBGF", "VCC", "VBG", BANDGAP["start"], 0.5)

    # Build the VX generator
    # QSD holds QSA's collector one VBE under SXB at any current. QSA's current follows VCC through RSA,
    # from 7 uA at 3.0 V and -40 C to 54 uA at 3.6 V and 125 C, more than a collector resistor can take.
    resistor("RSA", "VCC", "SXB", GENERATOR["supply"], 0.5)
    npn("QSD", "SXB", "SXB", "SXC")
    npn("QSA", "SXC", "VX", "VBG")
    resistor("RQXC", "VCC", "QXC", GENERATOR["follower"])
    npn("QX", "QXC", "SXB", "VX", 2)

    # Add the reference current outputs
    for k in range(16):
        resistor(f"RS{k}", "VX", f"IREF{k}", OUTPUT, 0.5)

    # Bias the internal sources from a diode at IREF density
    # Four emitters at 4 x IREF keep the base current of the sources on VCS from pulling the replica
    # current more than 1 % low.
    resistor("RSB", "VX", "VCS", OUTPUT / 4, 0.5)
    for index, size in enumerate(BIAS_UNITS):
        npn(f"QB{'ABCD'[index]}", "VCS", "VCS", "BE", size)
    resistor("RB", "BE", "VEE", EMITTER / 4)

    # Build the replica loads, cascodes and sources
    for tag, count, cascode in (("05", 1, CASCODE_05), ("15", 3, CASCODE_15), ("25", 5, None)):
        resistor(f"RL{tag}", "VCC", f"N{tag}", LOAD)
        if cascode:
            resistor(f"RCC{tag}", f"N{tag}", f"KC{tag}", cascode, 0.5)
            npn(f"QK{tag}", f"KC{tag}", "VCB", f"KE{tag}")
        else:
            resistor("RY", "N25", "VCB", CASCODE_BASE)
            npn("QK25", "VCB", "VCB", "KE25")
        units = UNITS[tag]
        for index, size in enumerate(units):
            npn(f"QU{tag}{'ABCDE'[index]}" if len(units) > 1 else f"QU{tag}", f"KE{tag}", "VCS", f"UE{tag}", size)
        resistor(f"RU{tag}", f"UE{tag}", "VEE", EMITTER / count)

    # Build one buffer per reference
    b = BUFFER
    for tag in ("05", "15", "25"):
        out = f"VR{tag}"

        # Follow the replica load at JF
        resistor(f"RQRC{tag}", "VCC", f"RC{tag}", b["replica_collector"])
        npn(f"QR{tag}", f"RC{tag}", f"N{tag}", f"P{tag}")
        resistor(f"RPR{tag}", f"P{tag}", "VEE", b["replica_pulldown"])

        # Compare the line with the replica in stage 1
        resistor(f"RCA{tag}", "VCC", f"A{tag}", b["stage1_load"], 0.5)
        resistor(f"RCB{tag}", "VCC", f"B{tag}", b["stage1_load"], 0.5)
        resistor(f"RAS{tag}", f"A{tag}", f"AC{tag}", b["stage1_collector"][tag], 0.5)
        resistor(f"RBS{tag}", f"B{tag}", f"BC{tag}", b["stage1_collector"][tag], 0.5)
        npn(f"QA{tag}", f"AC{tag}", out, f"EA{tag}")
        npn(f"QB{tag}", f"BC{tag}", f"P{tag}", f"EB{tag}")
        resistor(f"REA{tag}", f"EA{tag}", f"T{tag}", b["stage1_degeneration"][tag], 0.5)
        resistor(f"REB{tag}", f"EB{tag}", f"T{tag}", b["stage1_degeneration"][tag], 0.5)
        if b["stage1_tail"][tag]:
            resistor(f"RTA{tag}", f"T{tag}", f"TC{tag}", b["stage1_tail"][tag], 0.5)
            npn(f"QTA{tag}", f"TC{tag}", "VCS", f"TE{tag}")
        else:
            npn(f"QTA{tag}", f"T{tag}", "VCS", f"TE{tag}")
        resistor(f"RTE{tag}", f"TE{tag}", "VEE", EMITTER, 0.5)

        # Drive the output base from stage 2
        resistor(f"RCC{tag}D", "VCC", f"D{tag}", b["stage2_load"], 0.5)
        resistor(f"RCG{tag}", "VCC", f"G{tag}", b["stage2_tap"][tag], 0.5)
        resistor(f"RCH{tag}", f"G{tag}", f"H{tag}", b["stage2_lower"], 0.5)
        npn(f"QC{tag}", f"D{tag}", f"A{tag}", f"S{tag}")
        npn(f"QD{tag}", f"H{tag}", f"B{tag}", f"S{tag}")
        resistor(f"RTS{tag}", f"S{tag}", f"SC{tag}", b["stage2_tail"], 0.5)
        npn(f"QTS{tag}", f"SC{tag}", "VCS", f"SE{tag}")
        resistor(f"RSE{tag}", f"SE{tag}", "VEE", EMITTER, 0.5)

        # Put Miller caps on both stage-2 transistors
        capacitor(f"CM{tag}", f"G{tag}", f"B{tag}", *MILLER)
        capacitor(f"CN{tag}", f"D{tag}", f"A{tag}", *MILLER)

        # Drive and decouple the reference line
        resistor(f"RQOC{tag}", "VCC", f"OC{tag}", b["output_collector"])
        npn(f"QO{tag}", f"OC{tag}", f"G{tag}", out)
        resistor(f"RPO{tag}", out, "VEE", b["output_pulldown"], 0.5)
        capacitor(f"CD{tag}", "VCC", out, *DECOUPLING)

    # Tie the substrate
    found.tap("RSUB")
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    write(folder, "QREF", fold(devices()), PORTS, PORTS[:2], PORTS[2:], "cells/QREF/schematic.py")
