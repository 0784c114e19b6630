# QREF schematic

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
SHEET = 260.0
LONGEST = 38.0

PORTS = ["VCC", "VEE", "VR05", "VR15", "VR25"] + [f"IREF{k}" for k in range(16)]

# Currents
IREF = 25e-6
EMITTER = 0.2 / IREF
UNIT = 2 * IREF
LOAD = 0.2 / UNIT

# Bandgap, VX generator and internal bias
BANDGAP = dict(top_left=18.7e3, top_right=17.6e3, bottom=2.14e3, feed=38e3, ratio=8)
GENERATOR = dict(supply=19.5e3, collector=26e3, follower=500.0)
OUTPUT = 40.6e3

# Replica
CASCODE_05 = 0.55 / (0.5 * UNIT)
CASCODE_15 = 0.35 / (1.5 * UNIT)
CASCODE_BASE = 0.7 / (2.5 * UNIT)

# Reference buffers
BUFFER = dict(
    replica_collector=400.0, replica_pulldown=4.3e3,
    stage1_load=72e3, stage1_collector=19.6e3, stage1_degeneration={"05": 750.0, "15": 1.5e3, "25": 3e3}, tail_collector=12e3,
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

    # Bandgap core
    resistor("RBG1", "VBG", "BGB", BANDGAP["top_left"], 0.5)
    npn("QBG1", "BGB", "BGB", "VEE")
    resistor("RBG2", "VBG", "BGC", BANDGAP["top_right"], 0.5)
    npn("QBG2", "BGC", "BGB", "BGE", BANDGAP["ratio"])
    resistor("RBG3", "BGE", "VEE", BANDGAP["bottom"])
    npn("QBG3", "VBG", "BGC", "VEE")
    resistor("RBGF", "VCC", "VBG", BANDGAP["feed"], 0.5)

    # VX generator
    resistor("RSA", "VCC", "SXB", GENERATOR["supply"], 0.5)
    resistor("RSAC", "SXB", "SXC", GENERATOR["collector"], 0.5)
    npn("QSA", "SXC", "VX", "VBG")
    resistor("RQXC", "VCC", "QXC", GENERATOR["follower"])
    npn("QX", "QXC", "SXB", "VX", 2)

    # Reference current outputs
    for k in range(16):
        resistor(f"RS{k}", "VX", f"IREF{k}", OUTPUT, 0.5)

    # Internal bias diode
    resistor("RSB", "VX", "VCS", OUTPUT / 4, 0.5)
    npn("QB", "VCS", "VCS", "BE", 4)
    resistor("RB", "BE", "VEE", EMITTER / 4)

    # Replica loads, cascodes and sources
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

    # Reference buffers
    b = BUFFER
    for tag in ("05", "15", "25"):
        out = f"VR{tag}"
        resistor(f"RQRC{tag}", "VCC", f"RC{tag}", b["replica_collector"])
        npn(f"QR{tag}", f"RC{tag}", f"N{tag}", f"P{tag}")
        resistor(f"RPR{tag}", f"P{tag}", "VEE", b["replica_pulldown"])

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

        resistor(f"RCC{tag}D", "VCC", f"D{tag}", b["stage2_load"], 0.5)
        resistor(f"RCG{tag}", "VCC", f"G{tag}", b["stage2_tap"][tag], 0.5)
        resistor(f"RCH{tag}", f"G{tag}", f"H{tag}", b["stage2_lower"], 0.5)
        npn(f"QC{tag}", f"D{tag}", f"A{tag}", f"S{tag}")
        npn(f"QD{tag}", f"H{tag}", f"B{tag}", f"S{tag}")
        resistor(f"RTS{tag}", f"S{tag}", f"SC{tag}", b["tail_collector"], 0.5)
        npn(f"QTS{tag}", f"SC{tag}", "VCS", f"SE{tag}")
        resistor(f"RSE{tag}", f"SE{tag}", "VEE", EMITTER, 0.5)

        # Miller caps on both stage-2 transistors
        capacitor(f"CM{tag}", f"G{tag}", f"B{tag}", *MILLER)
        capacitor(f"CN{tag}", f"D{tag}", f"A{tag}", *MILLER)

        resistor(f"RQOC{tag}", "VCC", f"OC{tag}", b["output_collector"])
        npn(f"QO{tag}", f"OC{tag}", f"G{tag}", out)
        resistor(f"RPO{tag}", out, "VEE", b["output_pulldown"], 0.5)
        capacitor(f"CD{tag}", "VCC", out, *DECOUPLING)

    found.append(("RSUB", "ptap", ("VEE", "VEE"), {}))
    return found


def segments(found):
    """Split every resistor longer than LONGEST into equal segments in series."""
    split = []
    for name, kind, nets, parameters in found:
        if kind != "rppd" or parameters["l"] <= 40.0:
            split.append((name, kind, nets, parameters))
            continue
        count = math.ceil(parameters["l"] / LONGEST)
        length = rppd_length(parameters["value"] / count, parameters["w"])
        chain = [nets[0]] + [f"{name}_{i}" for i in range(1, count)] + [nets[1]]
        for i in range(count):
            split.append((name + "ABCDEF"[i], kind, (chain[i], chain[i + 1]), dict(parameters, l=length)))
    return split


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

    # Ports
    for i, port in enumerate(PORTS):
        lines.append("C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}" % (-400, -600 + 40 * i, i + 1, port))

    # Devices in columns by kind, ten to a row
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
            lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=VEE spiceprefix=X b=0 m=1}"
                         % (x, y, name, metres(parameters["w"]), metres(parameters["l"])))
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
    found = segments(devices())
    for name, text in (("QREF.sch", schematic(found)), ("QREF.sym", symbol())):
        (HERE / name).write_text(text)
        print(f"schematic.py: wrote cells/QREF/{name}")
    print(f"schematic.py: {len(found)} devices")
