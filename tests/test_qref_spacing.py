"""QREF reference spacing against the replica's unit current times its load"""

import math

import spice

IDEALITY = 1.018
THERMAL_25C = 8.617333e-5 * 298.15

LOADS = "\n".join(f"XLOAD{k} IREF{k} 0 iref_load" for k in range(16))
PORTS = " ".join(f"IREF{k}" for k in range(16))


def load_resistance():
    """The replica load RL05 from the schematic netlist, by the kit's rppd formula."""
    return spice.netlist_resistor("QREF", "RL05")


def simulate(tmp_path):
    body = f""".include {spice.ROOT}/benches/iref_load.spice
.options savecurrents
VCC VCC 0 {{vdd}}
XREF VCC 0 VR05 VR15 VR25 {PORTS} QREF
{LOADS}
.control
op
print v(vr05) v(vr15) v(vr25)
print @q.xref.xqk05.qnpn13g2[ic] @q.xref.xqk15.qnpn13g2[ic] @q.xref.xqk25.qnpn13g2[ic]
print @q.xref.xqr05.qnpn13g2[ic] @q.xref.xqr15.qnpn13g2[ic] @q.xref.xqr25.qnpn13g2[ic]
.endc"""
    output = spice.run(tmp_path, body, "tt", [spice.extracted("QREF")])
    levels = [spice.values(output, f"v(vr{tag})")[0] for tag in ("05", "15", "25")]
    currents = [spice.values(output, f"@q.xref.xqk{tag}.qnpn13g2[ic]")[0] for tag in ("05", "15", "25")]
    followers = [spice.values(output, f"@q.xref.xqr{tag}.qnpn13g2[ic]")[0] for tag in ("05", "15", "25")]
    return levels, currents, followers


def test_spacing_matches_unit_current_times_load(tmp_path):
    print("simulating the extracted QREF at tt")
    levels, currents, followers = simulate(tmp_path)
    load = load_resistance()
    for upper, lower in ((0, 1), (1, 2)):
        simulated = levels[upper] - levels[lower]

        # Add the followers' VBE difference, since they carry slightly unequal currents
        follower_step = IDEALITY * THERMAL_25C * math.log(followers[lower] / followers[upper])
        by_hand = (currents[lower] - currents[upper]) * load + follower_step
        print(f"spacing {simulated * 1e3:.1f} mV simulated, {by_hand * 1e3:.1f} mV from "
              f"{(currents[lower] - currents[upper]) * 1e6:.2f} uA x {load:.0f} Ohm "
              f"and {follower_step * 1e3:.1f} mV of follower VBE")
        assert abs(simulated - by_hand) / by_hand < 0.03
        assert 0.18 < simulated < 0.22


def test_load_formula_catches_a_lost_bend():
    whole = load_resistance()
    assert abs(whole - 4000) / 4000 < 0.01
