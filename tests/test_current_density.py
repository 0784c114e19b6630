"""Current density check on small hand-made nets"""

import klayout.db as db
import pytest

from quad import current_density as cd

CASES = cd.ROOT / "tests" / "cases" / "current_density"


def wire_elements(layer, length, width, current_a, cell="TEST", net="N"):
    """A straight wire fed at its left end and drawn off at its right end."""
    wire = db.DBox(0, 0, length, width)
    pitch = cd.METAL[layer].pitch_um
    network = cd.build_network({layer: [wire]}, [(layer, db.DBox(length - pitch, 0, length, width))])
    sources = [(layer, db.DBox(0, 0, pitch, width), current_a)]
    return cd.check_net(cell, net, network, [sources])


def wire_element(layer, length, width, current_a):
    found = [element for element in wire_elements(layer, length, width, current_a) if element.layer == layer]
    assert len(found) == 1, found
    return found[0]


def test_metal1_wire_past_its_limit_fails():
    for current_ma, passes in ((1.01, False), (0.99, True)):
        element = wire_element("Metal1", 5.0, 1.0, current_ma * 1e-3)
        print(f"1 um Metal1 with {current_ma} mA: {element.current_ma:.4f} mA of {element.limit_ma} mA")
        assert element.limit_ma == pytest.approx(1.0)
        assert element.current_ma == pytest.approx(current_ma, rel=1e-3)
        lines = []
        assert cd.report({"TEST": [element]}, log=lines.append) is passes
        assert (element.ratio <= 1.0) is passes
        print(lines[-1])


def test_hand_calculation_of_a_metal2_wire():
    # 3 mA along a 0.5 um Metal2 wire: 3 / 0.5 = 6 mA/um against 2 mA/um, 1 mA of limit, ratio 3.0
    element = wire_element("Metal2", 20.0, 0.5, 3e-3)
    print(f"Metal2 wire: {element.current_ma:.4f} mA in {element.width} um, ratio {element.ratio:.4f}")
    assert element.width == pytest.approx(0.5)
    assert element.current_ma == pytest.approx(3.0, rel=0.01)
    assert element.current_ma / element.width == pytest.approx(6.0, rel=0.01)
    assert element.limit_ma == pytest.approx(0.5 * 2.0)
    assert element.ratio == pytest.approx(3.0, rel=0.01)


def test_worst_of_two_wires_whichever_comes_first():
    # 1.5 mA in 1 um of Metal2 is at 0.75 of its limit, 1.2 mA in 1 um of Metal1 at 1.2
    low = wire_element("Metal2", 5.0, 1.0, 1.5e-3)
    high = wire_element("Metal1", 5.0, 1.0, 1.2e-3)
    for order in ([low, high], [high, low]):
        lines = []
        passed = cd.report({"TEST": order}, log=lines.append)
        print(f"order {[element.layer for element in order]}: {lines[-1]}")
        assert not passed
        assert lines[-1] == "current_density_worst_ratio = 1.200"
        assert lines[0].startswith("density: TEST N Metal1 ")


def test_contacts_past_their_limit_fail():
    contacts = [db.DBox(x, 0, x + 0.16, 0.16) for x in (0.0, 0.34, 0.68, 0.98)]
    for current_ma, over in ((1.21, True), (1.19, False)):
        element = cd.cut_element("TEST", "N", cd.CUT["Cont"], contacts, current_ma * 1e-3)
        print(f"four contacts with {current_ma} mA: {current_ma / 4:.4f} mA each, ratio {element.ratio:.4f}")
        assert element.width == 4
        assert (element.ratio > 1.0) is over


def test_contact_bar_counts_as_the_contacts_it_replaces():
    # A 1.65 um bar holds (1.65 + 0.18) / (0.16 + 0.18) = 5.4, so 5 contacts at minimum pitch
    bar = db.DBox(0, 0, 1.65, 0.16)
    assert cd.equivalent_cuts(cd.CUT["Cont"], bar) == 5
    print("a 1.65 um contact bar counts as 5 contacts")


def test_via_group_past_its_limit_fails():
    # Three Via1 cuts between overlapping Metal1 and Metal2 carry 1.25 mA, 0.417 mA each
    lower = db.DBox(0, 0, 3, 1)
    upper = db.DBox(2, 0, 6, 1)
    cuts = [db.DBox(2.1, y, 2.29, y + 0.19) for y in (0.05, 0.4, 0.75)]
    network = cd.build_network({"Metal1": [lower], "Via1": cuts, "Metal2": [upper]},
                               [("Metal2", db.DBox(5.9, 0, 6, 1))])
    found = cd.check_net("TEST", "N", network, [[("Metal1", db.DBox(0, 0, 0.05, 1), 1.25e-3)]])
    vias = [element for element in found if element.layer == "Via1"]
    print(f"Via1 group: {vias[0].current_ma:.4f} mA in {vias[0].width} cuts, ratio {vias[0].ratio:.4f}")
    assert len(vias) == 1 and vias[0].width == 3
    assert vias[0].current_ma == pytest.approx(1.25, rel=1e-3)
    assert vias[0].ratio > 1.0


def test_missing_layer_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("QTERM")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 5, 1))
    path = tmp_path / "QTERM.gds"
    layout.write(str(path))
    with pytest.raises(cd.CheckError, match="no layer"):
        cd.LayoutView(path)
    print("a layout without Metal2 and above is refused")


def test_missing_files_fail(tmp_path):
    with pytest.raises(cd.CheckError, match="no layout"):
        cd.LayoutView(tmp_path / "QTERM.gds")
    with pytest.raises(cd.CheckError, match="no extracted netlist"):
        cd.read_extracted(tmp_path / "QTERM.spice", "QTERM")
    assert cd.main(["QTERM", "--gds", str(tmp_path), "--work", str(tmp_path / "run")]) == 2
    print("missing layout and netlist both fail the check")


def test_unparsed_inputs_fail():
    with pytest.raises(cd.CheckError, match="not understood"):
        cd.read_extracted(CASES / "unknown_device.spice", "QTERM")
    with pytest.raises(cd.CheckError, match="no probe currents"):
        cd.read_currents(CASES / "unknown_device.spice")
    currents = cd.read_currents(CASES / "op.txt")
    assert currents[("xterm0", "x0")] == {0: 2e-3, 1: -2e-3}
    print("an unknown device and an empty operating point are refused, a good one is read")


def test_probes_stand_in_front_of_every_terminal():
    text = ".subckt QTERM FOLLOWER PAD VCC VEE\nX0 FOLLOWER PAD VEE rppd l=2.25u w=16u b=0\n.ends QTERM\n"
    probed = cd.probed_netlist(text, "QTERM")
    print(probed)
    assert "RP_X0_0 FOLLOWER FOLLOWER__X0_0 1m" in probed
    assert "X0 FOLLOWER__X0_0 PAD__X0_1 VEE rppd" in probed
