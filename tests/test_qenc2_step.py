"""QENC2 step at the pad against I RL times the follower's gain"""

import re

import spice

LINES = " ".join(f"IREF{k}" for k in range(16))
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def schematic():
    return (spice.ROOT / "build" / "netlist" / "QENC2.spice").read_text()


def tail_emitters(text, tail):
    """Emitters of the sources that feed one switch tail, as drawn."""
    found = re.findall(rf"(?im)^X\S+ {tail} VCS \S+ \S+ npn13G2 Nx=(\d+)", text)
    assert found, f"no source on {tail} in the QENC2 netlist"
    return sum(int(count) for count in found)


def simulate(tmp_path):
    """One encoder per state on one QREF, each IREF pin through a meter."""
    lines = [f".include {spice.ROOT}/benches/iref_load.spice", "VCC VCC 0 {vdd}",
             f"XREF VCC 0 VR05 VR15 VR25 {LINES} QREF"]
    lines += [f"XLOAD{k} IREF{k} 0 iref_load" for k in range(4, 16)]
    for index, (b1, b0) in enumerate(STATES):
        lines += [f"VB1_{index} B1_{index} VR05 DC {0.1 if b1 else -0.1}",
                  f"VB0_{index} B0_{index} VR05 DC {0.1 if b0 else -0.1}",
                  f"VMETER{index} IREF{index} BIAS{index} 0",
                  f"XENC{index} VCC 0 B1_{index} B0_{index} LINE{index} BIAS{index} VR05 VR15 VR25 {LINES} QENC2",
                  f"XTERM{index} LINE{index} PAD{index} VCC 0 QTERM"]
    probes = " ".join(f"v(pad{index}) v(xenc{index}.sum) i(vmeter{index})" for index in range(4))
    lines += [".control", "op", f"print {probes}", ".endc"]
    cells = [spice.extracted(cell) for cell in ("QREF", "QENC2", "QTERM")]
    output = spice.run(tmp_path, "\n".join(lines), "tt", cells)
    pads = [spice.values(output, f"v(pad{index})")[0] for index in range(4)]
    sums = [spice.values(output, f"v(xenc{index}.sum)")[0] for index in range(4)]
    iref = [spice.values(output, f"i(vmeter{index})")[0] for index in range(4)]
    return pads, sums, iref


def test_step_matches_unit_current_times_load_and_gain(tmp_path):
    print("simulating four extracted QENC2 states at tt")
    pads, sums, iref = simulate(tmp_path)
    text = schematic()
    load = spice.netlist_resistor("QENC2", "RL")
    gain = (pads[0] - pads[3]) / (sums[0] - sums[3])
    reference = sum(iref) / len(iref)

    # Each bit steers the current of its own tail, at one IREF an emitter
    weight = {"b0": tail_emitters(text, "K0") * reference, "b1": tail_emitters(text, "K1") * reference}
    for bit, low, high in (("b0", 0, 1), ("b0", 2, 3), ("b1", 0, 2)):
        simulated = pads[low] - pads[high]
        by_hand = weight[bit] * load * gain
        print(f"{bit} step {simulated * 1e3:.1f} mV simulated, {by_hand * 1e3:.1f} mV from "
              f"{weight[bit] * 1e3:.3f} mA x {load:.1f} Ohm x gain {gain:.3f}")
        assert abs(simulated - by_hand) / by_hand < 0.05


def test_weights_are_one_and_two():
    text = schematic()
    assert tail_emitters(text, "K1") == 2 * tail_emitters(text, "K0")
