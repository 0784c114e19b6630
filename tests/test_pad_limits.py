"""Absolute range of QDEC2's quaternary input"""

import re

import pytest

import spice

LINES = " ".join(f"IREF{k}" for k in range(16))
BVEBO_V = 1.0


def input_junctions():
    """(base, emitter) nets of the extracted QDEC2's input transistors.

    Their bases sit on Q or one resistor behind it, the series resistor that holds the pin current down.
    """
    text = spice.extracted("QDEC2").read_text()
    behind = {"Q"}
    for first, second in re.findall(r"(?im)^X\S+ (\S+) (\S+) \S+ rppd", text):
        if "Q" in (first, second):
            behind.add(second if first == "Q" else first)
    found = [(base, emitter) for base, emitter in re.findall(r"(?im)^X\S+ \S+ (\S+) (\S+) VEE npn13g2", text) if base in behind]
    assert found, "no npn13G2 with its base on Q, or one resistor behind it, in the extracted QDEC2"
    return sorted(set(found))


def lowest_safe_level(path):
    """The lowest Q in the sweep at which no input junction sees BVEBO in reverse."""
    safe = []
    for line in path.read_text().splitlines():
        values = [float(word) for word in line.split()][1::2]
        pin, nets = values[0], values[1:]
        pairs = list(zip(nets[0::2], nets[1::2]))
        if max(emitter - base for base, emitter in pairs) < BVEBO_V:
            safe.append(pin)
    assert safe, f"every point of {path} has an input junction past BVEBO"
    return min(safe)


def pin_state(tmp_path, corner, level):
    """Current into Q and the largest reverse base-emitter voltage, with Q forced to a rail."""
    junctions = input_junctions()
    probes = " ".join(f"v(xdec.{base}) v(xdec.{emitter})" if base != "Q" else f"v(q) v(xdec.{emitter})"
                      for base, emitter in junctions)
    body = "\n".join([
        f".include {spice.ROOT}/benches/iref_load.spice",
        "VCC VCC 0 {vdd}",
        f"XREF VCC 0 VR05 VR15 VR25 {LINES} QREF",
        *[f"XLOAD{k} IREF{k} 0 iref_load" for k in range(1, 16)],
        f"XDEC VCC 0 Q B1 B0 IREF0 VR05 VR15 VR25 {LINES} QDEC2",
        "VQ Q 0 {vdd}" if level == "VCC" else "VQ Q 0 0",
        ".control", "op",
        "print i(vq) v(q) " + probes,
        "dc VQ 0 1.5 5m",
        "wrdata reverse.txt v(q) " + probes,
        ".endc"])
    output = spice.run(tmp_path / f"{corner}_{level}", body, corner, [spice.extracted(c) for c in ("QREF", "QDEC2")])
    current = -spice.values(output, "i(vq)")[0]
    pin = spice.values(output, "v(q)")[0]
    voltage = {"Q": pin}
    for base, emitter in junctions:
        for net in (base, emitter):
            if net != "Q":
                voltage[net] = spice.values(output, f"v(xdec.{net})")[0]
    reverse = max(voltage[emitter] - voltage[base] for base, emitter in junctions)
    lowest = lowest_safe_level(tmp_path / f"{corner}_{level}" / "reverse.txt")
    print(f"{corner}, Q at {level}: {current * 1e6:.1f} uA into Q, {reverse:.3f} V reverse on the input junctions, "
          f"1.0 V reverse once Q falls below {lowest:.3f} V")
    return current, reverse


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_line_at_vcc_keeps_the_input_safe(tmp_path, corner):
    current, reverse = pin_state(tmp_path, corner, "VCC")
    assert reverse < BVEBO_V
    assert abs(current) < 1e-3


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_line_at_vee_is_measured(tmp_path, corner):
    current, reverse = pin_state(tmp_path, corner, "VEE")
    assert abs(current) < 1e-3
    assert reverse > 0
