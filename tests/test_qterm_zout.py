"""QTERM source impedance against a hand calculation"""

import re

import spice

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def qterm_resistor():
    text = (spice.ROOT / "cells" / "QTERM" / "QTERM.sch").read_text()
    match = re.search(r"rppd\.sym\}.*?\bw=([\d.e-]+) l=([\d.e-]+)", text)
    assert match, "QTERM.sch has no rppd with w and l"
    return spice.rppd_ohm(float(match[1]), float(match[2]))


def hand_zout(emitter_current, temp=25.0):
    """QTERM plus the follower's re and emitter resistance (two Nx=8 devices in parallel)."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    ideality = 1.018
    dynamic = ideality * thermal / emitter_current
    emitter_series = 7.13 * (4 / 8) / 2
    return qterm_resistor() + dynamic + emitter_series


def test_zout_matches_hand_calculation(tmp_path):
    print("simulating the qterm bench at tt on the extracted QTERM")
    body = spice.bench_body("qterm.sp").replace(".control", ".control\nop\nprint v(out)\n", 1)
    output = spice.run(tmp_path, body, "tt", [spice.extracted("QTERM")])
    emitter_current = spice.values(output, "v(out)")[0] / 300.0
    simulated = spice.values(output, "zout_high")[0]
    expected = hand_zout(emitter_current)
    print(f"zout simulated {simulated:.2f} Ohm, from the formula {expected:.2f} Ohm at {emitter_current * 1e3:.2f} mA")
    assert abs(simulated - expected) / expected < 0.05


def test_hand_calculation_catches_a_halved_resistor():
    full = hand_zout(7e-3)
    halved = full - qterm_resistor() / 2
    assert abs(halved - full) / full > 0.05
