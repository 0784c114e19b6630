# QTAP in the pad ring

import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from quad.kitlef import PAD_CELL, io_lef, macro_size, pin_rects  # noqa: E402

QTAP_GDS = ROOT / "build" / "gds" / "QTAP.gds"
LEFT_PAD, RIGHT_PAD = "sg13g2_IOPadAnalog", "sg13g2_IOPadIOVdd"
TOP = "TOP"
TOPMETAL2 = (134, 0)
BOUNDARY = (189, 0)
GROUP_CURRENT_MA = 150.0
GAP = 0.5


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2"


def drc_folder():
    return kit() / "libs.tech" / "klayout" / "tech" / "drc"


def topmetal2_limit():
    """DC current limit of TopMetal2 in mA/um, from the kit's technology LEF."""
    text = (kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    match = re.search(r"(?ms)^LAYER TopMetal2\s*$(.*?)^END TopMetal2", text)
    assert match, "the kit's tech LEF has no TopMetal2"
    limit = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", match[1])
    assert limit, "the kit's tech LEF gives no DC current density for TopMetal2"
    return float(limit[1])


def boundary(layout, cell):
    box = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    assert not box.empty(), f"{cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}"
    return box.to_dtype(layout.dbu)


def segment(path, gap=0.0):
    """The analog pad, QTAP and the IOVDD pad abutted at y = 0, QTAP and what follows moved right by gap."""
    assert QTAP_GDS.is_file(), f"no {QTAP_GDS}: run make build/gds/QTAP.gds"
    layout = db.Layout()
    layout.read(str(kit() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"))
    layout.read(str(QTAP_GDS))
    qtap = layout.cell("QTAP")
    left = layout.cell(LEFT_PAD)
    assert qtap and left and layout.cell(RIGHT_PAD)

    # Place the three cells left to right
    top = layout.create_cell(TOP)
    pad_width = macro_size(io_lef().read_text(), LEFT_PAD)[0]
    qtap_width = boundary(layout, qtap).width()
    places = ((LEFT_PAD, 0.0), ("QTAP", pad_width + gap), (RIGHT_PAD, pad_width + gap + qtap_width))
    for name, x in places:
        top.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(db.DVector(x, 0.0))))

    # Drop the rest of the kit
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.name != TOP]:
        layout.prune_cell(index, -1)
    layout.write(str(path))
    print(f"wrote {path.name}: {', '.join(f'{name} at x = {x:g}' for name, x in places)}")
    return layout, dict(places)


def violations(report):
    """{rule: count} of a KLayout report database. A missing or unreadable report fails."""
    assert report.is_file(), f"the DRC wrote no report {report}"
    root = ElementTree.parse(report).getroot()
    assert root.tag == "report-database", f"{report} is no KLayout report database"
    assert root.findtext("top-cell") == TOP, f"{report} is not of cell {TOP}"
    categories = root.find("categories")
    assert categories is not None and len(categories), f"{report} lists no rule, so no deck ran"
    items = root.find("items")
    assert items is not None, f"{report} has no items section"
    return Counter(item.findtext("category", "?").strip("'") for item in items.iter("item"))


def run(command, folder, timeout):
    print("running", " ".join(map(str, command[:3])), "...")
    start = time.monotonic()
    result = subprocess.run(list(map(str, command)), cwd=folder, capture_output=True, text=True, timeout=timeout)
    print(f"  took {time.monotonic() - start:.0f} s, exit status {result.returncode}")
    return result


def main_deck(gds, folder):
    report = folder / "main.lyrdb"
    folder.mkdir(exist_ok=True)
    drc, json = drc_folder(), kit() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"

    # Give the report an absolute path, because the deck takes a relative one from the layout's folder
    command = ["klayout", "-b", "-r", drc / "ihp-sg13g2.drc", "-rd", f"input={gds}", "-rd", f"topcell={TOP}",
               "-rd", f"report={report}", "-rd", f"log={folder / 'main.log'}", "-rd", f"drc_json={json}",
               "-rd", f"drc_json_default={drc / 'rule_decks' / 'sg13g2_tech_default.json'}",
               "-rd", "run_mode=deep", "-rd", "threads=1", "-rd", "tables=main"]
    run(command, folder, 1800)
    return violations(report)


def full_deck(gds, folder):
    # Density rules are whole-chip rules, so they are left out for a segment of the ring
    command = [sys.executable, drc_folder() / "run_drc.py", f"--path={gds}", f"--topcell={TOP}",
               f"--run_dir={folder}", "--mp=1", "--no_density"]
    result = run(command, folder.parent, 3600)
    print("\n".join((result.stdout + result.stderr).splitlines()[-3:]))
    counts = violations(folder / f"{gds.stem}_{TOP}_full.lyrdb")
    assert result.returncode == 0 or counts, f"run_drc.py failed with status {result.returncode} and no violation"
    return counts


def shown(counts):
    return ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "none"


def test_qtap_is_as_high_as_the_pads():
    text = io_lef().read_text()
    layout = db.Layout()
    layout.read(str(QTAP_GDS))
    height = boundary(layout, layout.cell("QTAP")).height()
    print(f"QTAP is {height:g} um high, {PAD_CELL} {macro_size(text, PAD_CELL)[1]:g} um")
    assert height == pytest.approx(macro_size(text, PAD_CELL)[1], abs=1e-3)
    assert height == pytest.approx(macro_size(text, RIGHT_PAD)[1], abs=1e-3)


def test_strap_joins_ring_to_core_edge(tmp_path):
    layout, places = segment(tmp_path / "segment.gds")
    top, text = layout.cell(TOP), io_lef().read_text()
    height = macro_size(text, PAD_CELL)[1]
    left = places["QTAP"]
    width = boundary(layout, layout.cell("QTAP")).width()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()

    def piece(x, y):
        point = db.DPoint(x, y).to_itype(layout.dbu)
        found = [polygon for polygon in metal.each() if polygon.inside(point)]
        assert found, f"no TopMetal2 at ({x:g}, {y:g})"
        return db.Region(found[0])

    # Follow IOVDD from the analog pad's rails
    rails = pin_rects(text, LEFT_PAD, "iovdd", "TopMetal2")
    iovdd = piece(1.0, (rails[0][1] + rails[0][3]) / 2)
    for rail in rails:
        assert not (iovdd & piece(1.0, (rail[1] + rail[3]) / 2)).is_empty(), f"the IOVDD rail at y = {rail[1]:g} is not joined"

    # Measure the strap along the core edge
    edge = db.DBox(left, height - 1.0, left + width, height).to_itype(layout.dbu)
    reach = (iovdd & db.Region(edge)).merged()
    strap = reach.area() * layout.dbu ** 2 / 1.0
    print(f"IOVDD on TopMetal2 reaches the core edge over {strap:g} um of QTAP's {width:g} um")
    assert iovdd.bbox().top * layout.dbu == pytest.approx(height, abs=1e-3)
    assert strap * topmetal2_limit() >= GROUP_CURRENT_MA

    # Keep IOVSS apart
    for rail in pin_rects(text, LEFT_PAD, "iovss", "TopMetal2"):
        assert (iovdd & piece(1.0, (rail[1] + rail[3]) / 2)).is_empty(), f"IOVDD touches the IOVSS rail at y = {rail[1]:g}"


def test_segment_passes_full_deck(tmp_path):
    gds = tmp_path / "segment.gds"
    segment(gds)
    counts = full_deck(gds, tmp_path / "full")
    print(f"main and maximal decks: {sum(counts.values())} violations ({shown(counts)})")
    assert not counts


def test_gap_in_segment_is_flagged(tmp_path):
    gds = tmp_path / "gap.gds"
    segment(gds, GAP)
    counts = main_deck(gds, tmp_path / "main")
    print(f"main deck with a {GAP} um gap: {sum(counts.values())} violations ({shown(counts)})")
    assert counts
    assert any(rule.startswith("TM2.") for rule in counts)


def test_unread_report_fails(tmp_path):
    print("checking that a missing and a broken report fail")
    with pytest.raises(AssertionError):
        violations(tmp_path / "missing.lyrdb")
    broken = tmp_path / "broken.lyrdb"
    broken.write_text("<report-database><items>")
    with pytest.raises(ElementTree.ParseError):
        violations(broken)
