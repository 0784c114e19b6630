# QREF schematic

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SHEET = 260.0
LONGEST = 10.5

PORTS = ["VCC", "VEE", "VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]

# Currents and the step
IREF = 25e-6
EMITTER = 0.2 / IREF
UNIT = 2 * IREF
LOAD = 0.2 / UNIT

# Bandgap, VX generator and reference outputs
BANDGAP = dict(diode=18.7e3, collector=17.6e3, emitter=2.14e3, start=38e3, ratio=8)
GENERATOR = dict(supply=19.5e3, collector=26e3, follower=500.0)
OUTPUT = 40.6e3

# Replica cascodes
# The drops put every cascode collector 0.65 V below VCC and the cascode base at VCC - 1.2 V.
CASCODE_05 = 0.55 / (0.5 * UNIT)
CASCODE_15 = 0.35 / (1.5 * UNIT)
CASCODE_BASE = 0.7 / (2.5 * UNIT)

# Reference buffers
# VR05 has the least stage-2 headroom, so it gets the lightest stage-1 degeneration for gain.
# VR25 gets the heaviest to hold its phase margin. The stage-2 tap balances stage 2 at each level.
BUFFER = dict(
    replica_collector=400.0, replica_pulldown=4.3e3,
    stage1_load=72e3, stage1_collector=19.6e3, tail_collector=12e3,
    stage1_degeneration={"05": 750.0, "15": 1.5e3, "25": 3e3},
    stage2_load=36e3, stage2_tap={"05": 13.5e3, "15": 29e3, "25": 45e3}, stage2_lower=24e3,
    output_collector=300.0, output_pulldown=22e3,
)
MILLER = (13.34, 10.0)
DECOUPLING = (22.0, 26.0)


def rppd_length(resistance, width):
    """Drawn length in um of an rppd of the given resistance, heads included."""
    length = (resistance - 70.0 / width) * (width + 0.006) / SHEET
    return round(length * 100) / 100.0


def devices():
    """Every device as (name, kind, nets, parameters), nets in C B E or P M order."""
    found = []

    def npn(name, collector, base, emitter, count=1):
        found.append((name, "npn", (collector, base, emitter), {"Nx": count}))

    def resistor(name, plus, minus, value, width=1.0):
        found.append((name, "rppd", (plus, minus), {"w": width, "l": rppd_length(value, width), "value": value}))

    def capacitor(name, top, bottom, width, length):
        found.append((name, "cmim", (top, bottom), {"w": width, "l": length}))

    # Build the bandgap core and its start-up feed
    resistor("RBG1", "VBG", "BGB", BANDGAP["diode"], 0.5)
    npn("QBG1", "BGB", "BGB", "VEE")
    resistor("RBG2", "VBG", "BGC", BANDGAP["collector"], 0.5)
    npn("QBG2", "BGC", "BGB", "BGE", BANDGAP["ratio"])
    resistor("RBG3", "BGE", "VEE", BANDGAP["emitter"])
    npn("QBG3", "VBG", "BGC", "VEE")
    resistor("RBGF", "VCC", "VBG", BANDGAP["start"], 0.5)

    # Build the VX generator
    resistor("RSA", "VCC", "SXB", GENERATOR["supply"], 0.5)
    resistor("RSAC", "SXB", "SXC", GENERATOR["collector"], 0.5)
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
    npn("QB", "VCS", "VCS", "BE", 4)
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
        npn(f"QU{tag}", f"KE{tag}", "VCS", f"UE{tag}", count)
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
        resistor(f"RAS{tag}", f"A{tag}", f"AC{tag}", b["stage1_collector"], 0.5)
        resistor(f"RBS{tag}", f"B{tag}", f"BC{tag}", b["stage1_collector"], 0.5)
        npn(f"QA{tag}", f"AC{tag}", out, f"EA{tag}")
        npn(f"QB{tag}", f"BC{tag}", f"P{tag}", f"EB{tag}")
        resistor(f"REA{tag}", f"EA{tag}", f"T{tag}", b["stage1_degeneration"][tag], 0.5)
        resistor(f"REB{tag}", f"EB{tag}", f"T{tag}", b["stage1_degeneration"][tag], 0.5)
        resistor(f"RTA{tag}", f"T{tag}", f"TC{tag}", b["tail_collector"], 0.5)
        npn(f"QTA{tag}", f"TC{tag}", "VCS", f"TE{tag}")
        resistor(f"RTE{tag}", f"TE{tag}", "VEE", EMITTER, 0.5)

        # Drive the output base from stage 2
        resistor(f"RCC{tag}D", "VCC", f"D{tag}", b["stage2_load"], 0.5)
        resistor(f"RCG{tag}", "VCC", f"G{tag}", b["stage2_tap"][tag], 0.5)
        resistor(f"RCH{tag}", f"G{tag}", f"H{tag}", b["stage2_lower"], 0.5)
        npn(f"QC{tag}", f"D{tag}", f"A{tag}", f"S{tag}")
        npn(f"QD{tag}", f"H{tag}", f"B{tag}", f"S{tag}")
        resistor(f"RTS{tag}", f"S{tag}", f"SC{tag}", b["tail_collector"], 0.5)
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
    found.append(("RSUB", "ptap", ("VEE", "VEE"), {}))
    return found


def bent_length(resistance, width, bends):
    """Length in um of each straight part of an rppd folded `bends` times."""
    squares = (resistance - 70.0 / width) * (width + 0.006) / SHEET
    corners = (1.081 * (width + 0.006) + 0.18) * bends
    return math.floor((squares - corners) / (bends + 1) * 100 + 0.5) / 100.0


def fold(found):
    """Fold every resistor longer than LONGEST an odd number of times, so both heads sit at one end."""
    folded = []
    for name, kind, nets, parameters in found:
        if kind != "rppd" or parameters["l"] <= LONGEST:
            folded.append((name, kind, nets, dict(parameters, b=0) if kind == "rppd" else parameters))
            continue
        bends = 1
        while bent_length(parameters["value"], parameters["w"], bends) > LONGEST:
            bends += 2
        length = bent_length(parameters["value"], parameters["w"], bends)
        folded.append((name, kind, nets, dict(parameters, l=length, b=bends)))
    return folded


def metres(microns):
    return ("%.2f" % microns).rstrip("0").rstrip(".") + "e-6"


def schematic(found):
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {Generated by cells/QREF/schematic.py. Do not edit by hand, "
                 "change the script and run python3 cells/QREF/schematic.py from the repository root.} "
                 "-400 -700 0 0 0.4 0.4 {}")
    labels = 0

    def label(x, y, net, left=False):
        nonlocal labels
        labels += 1
        lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                     % (x, y, 0 if left else 1, labels, net))

    # Place the ports
    for i, port in enumerate(PORTS):
        lines.append("C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}" % (-400, -600 + 40 * i, i + 1, port))

    # Place the devices by kind, ten to a row
    placed = {}
    origin = {"npn": 0, "rppd": 3000, "cmim": 9000, "ptap": 10000}
    for name, kind, nets, parameters in found:
        index = placed.get(kind, 0)
        placed[kind] = index + 1
        x = origin[kind] + (index % 10) * 240
        y = (index // 10) * 200
        if kind == "npn":
            lines.append("C {sg13g2_pr/npn13G2.sym} %d %d 0 0 {name=%s model=npn13G2 spiceprefix=X Nx=%d}"
                         % (x, y, name, parameters["Nx"]))
            label(x + 20, y - 30, nets[0])
            label(x - 20, y, nets[1], left=True)
            label(x + 20, y + 30, nets[2])
            label(x + 20, y, "VEE")
        elif kind == "rppd":
            lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=VEE spiceprefix=X b=%d m=1}"
                         % (x, y, name, metres(parameters["w"]), metres(parameters["l"]), parameters["b"]))
            label(x, y - 30, nets[0])
            label(x, y + 30, nets[1])
        elif kind == "cmim":
            lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                         % (x, y, name, metres(parameters["w"]), metres(parameters["l"])))
            label(x, y - 30, nets[0])
            label(x, y + 30, nets[1])
        elif kind == "ptap":
            lines.append("C {sg13g2_pr/ptap1.sym} %d %d 0 0 {name=%s model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}"
                         % (x, y, name))
            label(x, y - 30, "VEE")
            label(x, y + 30, "VEE")
    return "\n".join(lines) + "\n"


def symbol():
    left = ["VCC", "VEE"]
    right = ["VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]
    height = 20 * (len(right) + 1)
    top = -height // 2
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}"]
    lines.append("B 4 -80 %d 80 %d {}" % (top, top + height))
    for i, pin in enumerate(left):
        y = top + 20 * (i + 1)
        lines.append("L 4 -100 %d -80 %d {}" % (y, y))
        lines.append("B 5 -102.5 %g -97.5 %g {name=%s dir=inout}" % (y - 2.5, y + 2.5, pin))
        lines.append("T {%s} -75 %d 0 0 0.2 0.2 {}" % (pin, y - 6))
    for i, pin in enumerate(right):
        y = top + 20 * (i + 1)
        lines.append("L 4 80 %d 100 %d {}" % (y, y))
        lines.append("B 5 97.5 %g 102.5 %g {name=%s dir=inout}" % (y - 2.5, y + 2.5, pin))
        lines.append("T {%s} 75 %d 0 1 0.2 0.2 {}" % (pin, y - 6))
    lines.append("T {@symname} -75 %d 0 0 0.2 0.2 {}" % (top - 20))
    lines.append("T {@name} -75 %d 0 0 0.2 0.2 {}" % (top + height + 5))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    found = fold(devices())
    for name, text in (("QREF.sch", schematic(found)), ("QREF.sym", symbol())):
        (folder / name).write_text(text)
        print(f"schematic.py: wrote {folder / name}")
    print(f"schematic.py: {len(found)} devices")
