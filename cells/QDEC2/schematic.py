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

# Bias servo
SERVO = dict(tail=4e3, load=60e3, collector=20e3, helper_collector=8.2e3, helper_bleed=20e3, pulldown=20e3)
DECOUPLING = (30.0, 22.0)

# Comparators
# The tails are resistors, because at 3.0 V and -40 C the VR25 tail stands about 0.7 V above VEE,
# too little for a source, while at 3.6 V and 125 C it stands 2.1 V up. A pair switches where its
# bases are equal whatever its current, and the partial-result switches behind it restore the levels.
TAIL = {"05": 3.3e3, "15": 3.0e3, "25": 2.7e3}
PREAMP_LOAD = 450.0
PREAMP_COMMON = 40.0

# Cascode keep-alive
# A cascode whose pair side is off would float up by half a volt and take 30 ps to come back,
# so each cascode emitter always carries about 45 uA to VEE.
KEEP_ALIVE = 50e3

# Cascode bases under VCC
# The Q-side cascodes sit 0.2 V under VCC, so the Q-side transistors stay under 0.3 V Vbc at q = 0;
# the reference sides take 0.3 V. VX holds the bases of the split tails.
CHAIN_NX = 4
CASCODE_Q = 0.2
CASCODE_REFERENCE = 0.3
SPLIT = 1.25
CHAIN_REST = 0.85
BIAS_CAP = (7.0, 7.0)

# Input bias
# An open input settles a VBE and 0.2 V under VCC, between VR05 and VR15.
BIAS_NX = 4
BIAS_DROP = 0.255
BIAS_REST = 1.05
INPUT_BIAS = 50e3

# Input resistor
# With the line held at VCC the Q-side transistors saturate against their cascodes and would take
# every tail current through their bases; 150 Ohm holds the pin current under 1 mA.
INPUT_SERIES = 150.0

# Local decoupling of the references
REFERENCE_CAP = (22.0, 22.0)

# Partial results and the half-current level
# MID takes 3/8 of a switch current, so a binary 1 sees more overdrive than a 0 and the
# high output level leaks less through the two wired inputs.
SWITCH_NX = 16
SWITCH_LOAD = 625.0
MID_NX = 6
MID_COLLECTOR_DROP = 0.7

# Wired minimum, inverting stages and output followers at JF
GATE_NX = 16
GATE_LOAD = 590.0
PULLDOWN = 4.3e3


def devices():
    """Every device as (name, kind, nets, parameters), nets in C B E or P M order."""
    found = Devices()
    npn, resistor, capacitor = found.npn, found.resistor, found.capacitor

    def source(name, collector, count):
        found.source(f"S{name}", collector, count, EMITTER)

    # Take IREF into its diode and copy it onto VCS
    found.bias(SERVO, EMITTER, DECOUPLING)

    # Hang the cascode bases and VX from VCC
    chain = CHAIN_NX * IREF
    resistor("RYQ", "VCC", "VYQ", CASCODE_Q / chain)
    resistor("RYR", "VYQ", "VYR", (CASCODE_REFERENCE - CASCODE_Q) / chain)
    resistor("RYX", "VYR", "VX", (SPLIT - CASCODE_REFERENCE) / chain)
    resistor("RYK", "VX", "KY", CHAIN_REST / chain)
    source("Y", "KY", CHAIN_NX)
    for net in ("VYQ", "VYR", "VX"):
        capacitor(f"C{net}", "VCC", net, *BIAS_CAP)

    # Hold an open input between VR05 and VR15
    bias = BIAS_NX * IREF
    npn("QDB", "VCC", "VCC", "DB")
    resistor("RDB", "DB", "VB", BIAS_DROP / bias)
    resistor("RDK", "VB", "KB", BIAS_REST / bias)
    source("B", "KB", BIAS_NX)
    resistor("RQB", "Q", "VB", INPUT_BIAS, 0.5)
    resistor("RQI", "Q", "QI", INPUT_SERIES, 2.0)

    # Decouple each reference to VCC
    for reference in ("VR05", "VR15", "VR25"):
        capacitor(f"CD{reference[2:]}", "VCC", reference, *REFERENCE_CAP)

    # Compare q with each reference over a resistor tail, cascoded, into loads under CM
    resistor("RCM", "VCC", "CM", PREAMP_COMMON, 8.0)
    for tag in ("05", "15", "25"):
        npn(f"QP{tag}A", f"CA{tag}", "QI", f"T{tag}")
        npn(f"QP{tag}B", f"CB{tag}", f"VR{tag}", f"T{tag}")
        resistor(f"RT{tag}", f"T{tag}", "VEE", TAIL[tag])
        npn(f"QK{tag}A", f"PA{tag}", "VYQ", f"CA{tag}")
        npn(f"QK{tag}B", f"PB{tag}", "VYR", f"CB{tag}")
        resistor(f"RKA{tag}", f"CA{tag}", "VEE", KEEP_ALIVE, 0.5)
        resistor(f"RKB{tag}", f"CB{tag}", "VEE", KEEP_ALIVE, 0.5)
        resistor(f"RL{tag}A", "CM", f"PA{tag}", PREAMP_LOAD)
        resistor(f"RL{tag}B", "CM", f"PB{tag}", PREAMP_LOAD)

    # Steer the partial results: b01 on the VR05 switch, b1 and b02 on the VR15 switch, b02 on the VR25 switch
    # PA is high when q is above the threshold, PB when it is below.
    for net in ("B01", "B02", "B1L"):
        resistor(f"RL{net}", "VCC", net, SWITCH_LOAD)
    for tag, above, below in (("05", "B01", "VCC"), ("15", "B1L", "B02"), ("25", "B02", "VCC")):
        npn(f"QS{tag}A", above, f"PA{tag}", f"U{tag}")
        npn(f"QS{tag}B", below, f"PB{tag}", f"U{tag}")
        npn(f"QH{tag}", f"U{tag}", "VX", f"K{tag}")
        source(tag, f"K{tag}", SWITCH_NX)

    # Set MID between the high and low partial-result levels
    resistor("RLMID", "VCC", "MID", SWITCH_LOAD)
    resistor("RCMID", "MID", "MC", MID_COLLECTOR_DROP / (MID_NX * IREF))
    npn("QHM", "MC", "VX", "KM")
    source("M", "KM", MID_NX)

    # Take the minimum of b01 and b02 on the wired emitters B0L, against MID
    resistor("RO0", "VCC", "O0", GATE_LOAD)
    resistor("RO0N", "VCC", "O0N", GATE_LOAD)
    npn("QF01", "O0", "B01", "B0L")
    npn("QF02", "O0", "B02", "B0L")
    npn("QR0", "O0N", "MID", "B0L")
    npn("QH0", "B0L", "VX", "K0")
    source("G0", "K0", GATE_NX)

    # Compare b1 with MID in the same way
    resistor("RO1", "VCC", "O1", GATE_LOAD)
    resistor("RO1N", "VCC", "O1N", GATE_LOAD)
    npn("QF1L", "O1", "B1L", "G1")
    npn("QR1", "O1N", "MID", "G1")
    npn("QH1", "G1", "VX", "K1")
    source("G1", "K1", GATE_NX)

    # Follow each output at JF
    for bit in ("1", "0"):
        npn(f"QO{bit}", "VCC", f"O{bit}", f"B{bit}")
        resistor(f"RPO{bit}", f"B{bit}", "VEE", PULLDOWN)

    # Tie the substrate
    found.tap("RTAP")
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    write(folder, "QDEC2", fold(devices()), PORTS, PORTS[:3], PORTS[3:], "cells/QDEC2/schematic.py")
