# QDEC2 schematic

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from quad.schematic import Devices, fold, write  # noqa: E402

PORTS = ["VCC", "VEE", "Q", "B1", "B0", "IREF", "VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]

# Currents
# Every source emitter runs at IREF, as the bias diode does, so a source of n x IREF has Nx = n.
IREF = 25e-6
EMITTER = 0.2 / IREF
UNIT_NX = 4
UNIT = UNIT_NX * IREF

# Input bias
# An open input settles halfway between VR05 and VR15.
INPUT_BIAS = 50e3

# Bias servo
SERVO = dict(tail=4e3, load=60e3, collector=20e3, helper_collector=16e3, pulldown=20e3)
DECOUPLING = (30.0, 22.0)

# Comparators
# The load nodes sit VCM + SWING under VCC when loaded. MID is the half-current level between them.
VCM = 0.5
SWING = 0.4
COMMON = VCM / (3.5 * UNIT)
LOAD = SWING / UNIT
PAIR_NX = 2
CASCODE_NX = 8
TAIL_DROP = 0.36
MID_DROP = 1.35

# Cascode base of the VR25 tail
# A VBE multiplier under a fixed drop makes VCB follow VBE 1.8 times, which keeps both the source
# and the cascode under 0.3 V Vbc at q = 3 from ss to ff.
CHAIN = dict(offset=4.6e3, upper=16e3, lower=20e3, collector=4.7e3)

# Followers onto the inverting pairs
# The wired pair shares one collector resistor, so its drop does not depend on how the current splits.
FOLLOWER = dict(collector=5e3, wired_collector=4.5e3, pulldown=19e3)

# Inverting pairs and output followers
# The series resistors take the extra Vce of the pairs without moving the output level.
OUTPUT_NX = 8
OUTPUT = dict(load=1.06e3, series=4.5e3, dummy=5.5e3, pulldown=4.3e3)


def devices():
    """Every device as (name, kind, nets, parameters), nets in C B E or P M order."""
    found = Devices()
    npn, resistor = found.npn, found.resistor

    def source(name, collector, count):
        found.source(f"S{name}", collector, count, EMITTER)

    # Take IREF into its diode and copy it onto VCS
    found.bias(SERVO, EMITTER, DECOUPLING)

    # Hold an open input between VR05 and VR15
    resistor("RQA", "Q", "VR05", INPUT_BIAS, 0.5)
    resistor("RQB", "Q", "VR15", INPUT_BIAS, 0.5)

    # Hang the comparator loads from one common-mode resistor
    resistor("RCM", "VCC", "CM", COMMON)
    for net in ("B1L", "B01", "B02", "D05", "D25"):
        resistor(f"RL{net}", "CM", net, LOAD)
    resistor("RLMID", "CM", "MID", LOAD)
    resistor("RTMID", "MID", "TMID", MID_DROP / (UNIT / 2))
    source("MID", "TMID", UNIT_NX // 2)

    # Compare q with VR05 and VR15 over tail resistors
    for tag, q_side, reference_side in (("05", "D05", "B01"), ("15", "B02", "B1L")):
        npn(f"QP{tag}A", q_side, "Q", f"T{tag}", PAIR_NX)
        npn(f"QP{tag}B", reference_side, f"VR{tag}", f"T{tag}", PAIR_NX)
        resistor(f"RT{tag}", f"T{tag}", f"K{tag}", TAIL_DROP / UNIT)
        source(tag, f"K{tag}", UNIT_NX)

    # Compare q with VR25 over a split tail
    npn("QP25A", "D25", "Q", "T25", PAIR_NX)
    npn("QP25B", "B02", "VR25", "T25", PAIR_NX)
    npn("QH25", "T25", "VCB", "K25", CASCODE_NX)
    source("25", "K25", UNIT_NX)

    # Hang the cascode base from VCC
    c = CHAIN
    resistor("RKA", "VCC", "KM", c["offset"])
    resistor("RKU", "KM", "KB", c["upper"], 0.5)
    resistor("RKL", "KB", "VCB", c["lower"], 0.5)
    resistor("RKC", "KM", "KC", c["collector"])
    npn("QKM", "KC", "KB", "VCB")
    source("K", "VCB", UNIT_NX)

    # Take the minimum of b01 and b02 on B0L, and follow B1L and MID at the same level
    f = FOLLOWER
    resistor("RCW", "VCC", "CW", f["wired_collector"])
    npn("QF01", "CW", "B01", "B0L")
    npn("QF02", "CW", "B02", "B0L")
    for net, follower, emitter in (("B1L", "QF1L", "B1F"), ("MID", "QFM", "MIDF")):
        resistor(f"RC{follower[1:]}", "VCC", f"C{follower[1:]}", f["collector"])
        npn(follower, f"C{follower[1:]}", net, emitter)
    for emitter in ("B0L", "B1F", "MIDF"):
        resistor(f"RP{emitter}", emitter, "VEE", f["pulldown"], 0.5)

    # Invert each bit against MIDF and follow it at JF
    o = OUTPUT
    for bit, follower in (("1", "B1F"), ("0", "B0L")):
        resistor(f"RO{bit}", "VCC", f"O{bit}", o["load"])
        resistor(f"RN{bit}A", f"O{bit}", f"N{bit}A", o["series"])
        resistor(f"RN{bit}B", "VCC", f"N{bit}B", o["dummy"])
        npn(f"QN{bit}A", f"N{bit}A", follower, f"TN{bit}")
        npn(f"QN{bit}B", f"N{bit}B", "MIDF", f"TN{bit}")
        source(f"N{bit}", f"TN{bit}", OUTPUT_NX)
        npn(f"QO{bit}", "VCC", f"O{bit}", f"B{bit}")
        resistor(f"RPO{bit}", f"B{bit}", "VEE", o["pulldown"])

    # Tie the substrate
    found.tap("RTAP")
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    write(folder, "QDEC2", fold(devices()), PORTS, PORTS[:3], PORTS[3:], "cells/QDEC2/schematic.py")
