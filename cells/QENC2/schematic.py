# QENC2 schematic

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from quad.schematic import Devices, fold, write  # noqa: E402

PORTS = ["VCC", "VEE", "B1", "B0", "OUT", "IREF", "VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]

# Currents
# Every source emitter runs at IREF, as the bias diode does, so a source of n x IREF has Nx = n.
# A unit current is four sources of Nx = 5, so their mismatch averages over more devices.
IREF = 25e-6
EMITTER = 0.2 / IREF
SOURCE_NX = 5
UNIT_SOURCES = 4
BUFFER_SOURCES = 2

# Summing and dummy loads
# I RL sets the step at the pad to QREF's reference spacing, so each level sits midway between two references.
LOAD = 400.0
LOAD_WIDTH = 4.0

# Bias servo
# Two devices a side at twice the current halve the servo's offset, the largest share of the step's mismatch.
SERVO = dict(sides=2, tail=2e3, load=30e3, collector=10e3, helper_collector=4.5e3, helper_bleed=10.6e3, pulldown=20e3)
DECOUPLING = (30.0, 22.5)

# Limit base and cascode base, 0.1 V and 1.42 V under VCC at 4 x IREF
# The cascode base is set for the sources' Vcb at 3.0 V and -40 C; the cascodes keep 0.1 V to spare there.
CHAIN_NX = 4
CHAIN = dict(limit=1e3, cascode=13.2e3, collector=5e3)

# Input buffers
# The common-mode resistor keeps the input transistors under 0.3 V Vbc at 3.6 V and 125 C, and the tail
# resistor keeps their sources under 1.5 V Vce there.
BUFFER = dict(common=1.22e3, load=1.2e3, collector=1.45e3)

# Output follower
FOLLOWER = dict(collector=28.0, collector_width=10.0, pulldown=290.0, pulldown_width=9.5)


def devices():
    """Every device as (name, kind, nets, parameters), nets in C B E or P M order."""
    found = Devices()
    npn, resistor = found.npn, found.resistor

    def source(name, collector, count):
        found.source(name, collector, count, EMITTER)

    # Take IREF into its diode and copy it onto VCS
    found.bias(SERVO, EMITTER, DECOUPLING)

    # Hang the limit base and the cascode base from VCC
    c = CHAIN
    resistor("RCB1", "VCC", "VLB", c["limit"], 0.5)
    resistor("RCB2", "VLB", "VCB", c["cascode"], 0.5)
    resistor("RCB3", "VCB", "VCX", c["collector"], 0.5)
    source("CB", "VCX", CHAIN_NX)

    # Buffer each input against VR05 under one common-mode resistor
    b = BUFFER
    resistor("RCM", "VCC", "CM", b["common"])
    for bit in ("1", "0"):
        resistor(f"RB{bit}P", "CM", f"D{bit}", b["load"])
        resistor(f"RB{bit}N", "CM", f"D{bit}N", b["load"])
        npn(f"QI{bit}A", f"D{bit}N", f"B{bit}", f"T{bit}")
        npn(f"QI{bit}B", f"D{bit}", "VR05", f"T{bit}")
        resistor(f"RT{bit}", f"T{bit}", f"TS{bit}", b["collector"])
        source(f"T{bit}S", f"TS{bit}", SOURCE_NX * BUFFER_SOURCES)

    # Steer 2 I and I into SUM or DUM through split tails
    for bit, weight in (("1", 2), ("0", 1)):
        npn(f"QW{bit}A", "SUM", f"D{bit}", f"W{bit}")
        npn(f"QW{bit}B", "DUM", f"D{bit}N", f"W{bit}")
        npn(f"QK{bit}", f"W{bit}", "VCB", f"K{bit}")
        for k in range(weight * UNIT_SOURCES):
            source(f"S{bit}{'ABCDEFGH'[k]}", f"K{bit}", SOURCE_NX)
    resistor("RL", "VCC", "SUM", LOAD, LOAD_WIDTH)
    resistor("RLD", "VCC", "DUM", LOAD, LOAD_WIDTH)

    # Follow SUM onto OUT
    f = FOLLOWER
    resistor("RFC", "VCC", "FC", f["collector"], f["collector_width"])
    npn("QF1", "FC", "SUM", "OUT", 8)
    npn("QF2", "FC", "SUM", "OUT", 8)
    resistor("RPD", "OUT", "VEE", f["pulldown"], f["pulldown_width"])

    # Pull SUM down once the follower current drops FC a VBE under VLB
    # It saturates well before the line current is held, so a short to VEE still gives about 3.1 mA an emitter at ff.
    npn("QLIM", "SUM", "VLB", "FC")

    # Tie the substrate
    found.tap("RTAP")
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    write(folder, "QENC2", fold(devices()), PORTS, PORTS[:4], PORTS[4:], "cells/QENC2/schematic.py")
