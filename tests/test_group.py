"""Rail resistance from the layouts and the group bench built on it"""

import re

import klayout.db as db
import pytest

import spice
from quad import group, rails

LEF = """LAYER TopMetal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.021 ;
END TopMetal1

LAYER TopMetal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.0145 ;
END TopMetal2
"""


def write_cell(path, vcc_right=80.0, vee_label_y=35.0):
    """An 80 um by 100 um cell with a VCC band on both top metals and a VEE band on TopMetal1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("RAILS")

    def box(layer, datatype, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, name, y):
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(name, 40.0, y))

    box(189, 0, 0, 0, 80, 100)
    box(134, 0, 0, 10, vcc_right, 20)
    box(126, 0, 0, 10, 80, 20)
    box(126, 0, 0, 30, 80, 40)
    label(134, "VCC", 15.0)
    label(126, "VEE", vee_label_y)
    layout.write(str(path))
    return path


def write_tap(path, strap_label_y=150.0, strap_right=17.5):
    """A 22 um by 180 um cell with a full-width TopMetal2 ring rail and a 13 um strap from it to the top edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TAP")
    cell.shapes(layout.layer(189, 0)).insert(db.DBox(0, 0, 22, 180))
    metal = layout.layer(134, 0)
    cell.shapes(metal).insert(db.DBox(0, 100, 22, 110))
    cell.shapes(metal).insert(db.DBox(4.5, 100, strap_right, 180))
    for y in (105.0, strap_label_y):
        cell.shapes(layout.layer(134, 25)).insert(db.DText("IOVDD", 11.0, y))
    layout.write(str(path))
    return path


def test_strap_matches_a_hand_calculation(tmp_path):
    ohm, width, length = rails.strap_ohm(write_tap(tmp_path / "tap.gds"), LEF)

    # 70 um of TopMetal2, 13 um wide, at 14.5 mOhm a square
    hand = 0.0145 * 70 / 13
    print(f"strap {ohm * 1e3:.2f} mOhm (hand {hand * 1e3:.2f}), {width:g} um by {length:g} um")
    assert (width, length) == (pytest.approx(13.0), pytest.approx(70.0))
    assert ohm == pytest.approx(hand, rel=1e-6)


def test_strap_label_on_the_ring_alone_fails(tmp_path):
    with pytest.raises(rails.RailError, match="0 IOVDD labels"):
        rails.strap_ohm(write_tap(tmp_path / "tap.gds", strap_label_y=107.0), LEF)
    with pytest.raises(rails.RailError, match="does not exist"):
        rails.strap_ohm(tmp_path / "missing.gds", LEF)


def test_bands_match_a_hand_calculation(tmp_path):
    found, width = rails.bands(write_cell(tmp_path / "cell.gds"))
    vcc = rails.ohm_per_um(found["VCC"], LEF) * width
    vee = rails.ohm_per_um(found["VEE"], LEF) * width

    # 10 um of TopMetal2 at 14.5 mOhm beside 10 um of TopMetal1 at 21 mOhm, then 10 um of TopMetal1 alone
    hand_vcc = 80 / (10 / 0.0145 + 10 / 0.021)
    hand_vee = 80 * 0.021 / 10
    print(f"VCC {vcc * 1e3:.2f} mOhm (hand {hand_vcc * 1e3:.2f}), VEE {vee * 1e3:.2f} mOhm (hand {hand_vee * 1e3:.2f})")
    assert width == pytest.approx(80.0)
    assert vcc == pytest.approx(hand_vcc, rel=1e-6)
    assert vee == pytest.approx(hand_vee, rel=1e-6)


def test_band_just_short_of_the_edge_fails(tmp_path):
    with pytest.raises(rails.RailError, match="does not cross the cell"):
        rails.bands(write_cell(tmp_path / "cell.gds", vcc_right=79.99))


def test_label_on_no_metal_fails(tmp_path):
    with pytest.raises(rails.RailError, match="on no metal"):
        rails.bands(write_cell(tmp_path / "cell.gds", vee_label_y=50.0))


def test_missing_layout_and_resistance_fail(tmp_path):
    with pytest.raises(rails.RailError, match="does not exist"):
        rails.bands(tmp_path / "missing.gds")
    with pytest.raises(rails.RailError, match="no RESISTANCE RPERSQ"):
        rails.sheet_resistance(LEF.replace("RESISTANCE RPERSQ 0.021 ;", ""), "TopMetal1")
    with pytest.raises(rails.RailError, match="not in the tech LEF"):
        rails.sheet_resistance(LEF, "TopMetal3")


def test_committed_group_bench_is_the_generated_one():
    lef_text = rails.tech_lef().read_text()
    ohms, width = group.column_ohms(spice.ROOT / "build" / "gds", lef_text)
    tap_ohm, _, _ = rails.strap_ohm(spice.ROOT / "build" / "gds" / "QTAP.gds", lef_text)
    committed = (spice.ROOT / "benches" / "group.sp").read_text()
    assert committed == group.text(ohms, width, tap_ohm), "benches/group.sp is stale: run make group"


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_least_margin_in_either_order(tmp_path, first, second):
    ohms = [(0.01, 0.05)] * len(group.columns())
    deck = group.text(ohms, 80.0, 0.066)

    # Move one link's levels up 30 mV and another's down 40 mV
    deck = re.sub(rf"^(XENC{first} .* QENC2)$", r"\1 offset=0.03", deck, flags=re.M)
    deck = re.sub(rf"^(XENC{second} .* QENC2)$", r"\1 offset=-0.04", deck, flags=re.M)
    body = deck.split("\n", 1)[1].rsplit(".end", 1)[0]
    print(f"link {first} up 30 mV, link {second} down 40 mV")
    output = spice.run(tmp_path / "group", body, "tt", [spice.ROOT / "tests" / "cases" / "group" / "stubs.spice"])
    margins = [float(value) for value in re.findall(r"(?m)^group: q \d link \d margin ([-\d.e+]+) mV", output)]
    assert len(margins) == 32
    assert spice.values(output, "margin_min_mv") == [pytest.approx(60.0, abs=0.01)]
