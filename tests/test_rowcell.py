# Row template and track plan

import os
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from quad import rowplan  # noqa: E402
from quad.kitlef import row_geometry, site_size  # noqa: E402
from quad.rowplan import PERIOD, ROW_HEIGHT, Track, cell_tracks, check, stripe_span  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rowtest" / "layout.py"
ACTIV, CONT, PSD, NWELL, TRANS = (1, 0), (6, 0), (14, 0), (31, 0), (26, 0)


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2"


def test_row_geometry_from_the_kit():
    width, height, rail = row_geometry()
    print(f"CoreSite {width:g} by {height:g} um, rails {rail:g} um")
    assert (width, height, rail) == (0.48, 3.78, 0.44)
    assert PERIOD == pytest.approx(7.56)


def test_site_size_needs_the_site():
    text = "SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
    assert site_size(text) == (0.48, 3.78)
    with pytest.raises(SystemExit, match="not in the LEF"):
        site_size(text.replace("CoreSite", "OtherSite"))
    with pytest.raises(SystemExit, match="no SIZE"):
        site_size(text.replace("SIZE 0.48 BY 3.78", "SIZE 0.48 3.78"))


def test_plan_has_no_problem():
    for line in rowplan.table().splitlines():
        print(line)
    assert check(rowplan.TRACKS) == []
    assert [track.net for track in rowplan.TRACKS] == ["VEE", "VR05", "VCC"]


def test_flipped_cells_put_every_net_on_its_own_places():
    places = defaultdict(set)
    height = 3 * ROW_HEIGHT
    for start in range(8):
        bottom = start * ROW_HEIGHT
        for track in cell_tracks(3):
            if start % 2:
                low, high = height - track.high, height - track.low
            else:
                low, high = track.low, track.high
            shift = (bottom + low) // PERIOD * PERIOD
            places[track.net, start % 2].add((round(bottom + low - shift, 6), round(bottom + high - shift, 6)))

    # Upright and flipped cells give one set of places for each net
    for net in ("VCC", "VEE", "VR05"):
        print(net, sorted(places[net, 0]))
        assert places[net, 0] == places[net, 1]
        assert len(places[net, 0]) == 2

    # and no two nets come nearer than a Metal5 space
    every = [(net, low, high) for (net, flip), spans in places.items() if flip == 0 for low, high in spans]
    for index, (net, low, high) in enumerate(every):
        for other, low2, high2 in every[index + 1:]:
            if other != net:
                assert max(low - high2, low2 - high) >= rowplan.TRACK_SPACE - 1e-9, (net, other)


def test_shared_place_is_found():
    vee = Track("VEE", "M5", 0.46, 1.50)
    vcc = vee.mirrored()
    vcc = Track("VCC", "M5", vcc.low, vcc.high)
    problems = check([vee, vcc])
    print(problems)
    assert any("VEE" in problem and "VCC" in problem for problem in problems)


def test_space_just_short_is_found():
    first = Track("VEE", "M5", 0.46, 1.50)
    assert check([first, Track("VCC", "M5", 1.74, 2.50)]) == []
    problems = check([first, Track("VCC", "M5", 1.735, 2.50)])
    print(problems)
    assert len(problems) == 2 and all("0.235 um apart" in problem for problem in problems)

    # The order of the two tracks does not matter
    swapped = check([Track("VCC", "M5", 1.735, 2.50), first])
    assert len(swapped) == 2 and all("0.235 um apart" in problem for problem in swapped)


def test_tracks_on_two_layers_may_overlap():
    assert check([Track("VEE", "M5", 0.46, 1.50), Track("VCC", "M3", 0.46, 1.50)]) == []


def test_rail_clearance_is_found():
    assert check([Track("VEE", "M5", 0.46, 1.0)]) == []
    problems = check([Track("VEE", "M5", 0.455, 1.0)])
    assert len(problems) == 1 and "rail at 0 um" in problems[0]
    problems = check([Track("VCC", "M5", 2.5, 3.325)])
    assert len(problems) == 1 and "rail at 3.78 um" in problems[0]


def test_bad_tracks_are_found():
    assert any("grid" in problem for problem in check([Track("VEE", "M5", 0.462, 1.0)]))
    assert any("no width" in problem for problem in check([Track("VEE", "M5", 1.0, 1.0)]))


def test_stripe_span_by_hand():
    # 1.04 um of Metal5 carries 2.08 mA, and a cell of 2 mA puts 2/3 mA on each of its three tracks:
    # three cells on each side of a stripe, so six between two stripes
    assert stripe_span() == {"VEE": 6, "VCC": 6}
    assert stripe_span([Track("VCC", "M5", 0.46, 1.12)]) == {"VCC": 2}
    assert stripe_span([Track("VCC", "M5", 0.46, 1.13)]) == {"VCC": 4}
    assert stripe_span([Track("VCC", "M5", 0.46, 1.50)], cell_current_ma=1.0) == {"VCC": 12}


def test_cell_tracks_stay_inside_each_height():
    for rows, count in ((1, 3), (2, 6), (3, 9)):
        tracks = cell_tracks(rows)
        assert len(tracks) == count
        assert all(0 < track.low < track.high < rows * ROW_HEIGHT for track in tracks)
        assert sorted({track.net for track in tracks}) == ["VCC", "VEE", "VR05"]


def klayout(script, folder, **values):
    """Run a KLayout script with the kit's PCells, in a temporary folder of its own."""
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(kit() / "libs.tech" / "klayout"))
    with tempfile.TemporaryDirectory() as scratch:
        environment["TMPDIR"] = scratch
        print("running", " ".join(command[3:]))
        return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def rowtest(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rowtest")
    gds = folder / "jq_rowtest.gds"
    result = klayout(CASE, folder, out=gds)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("jq_rowtest")


def region(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()


def kit_cell(name="sg13g2_buf_1"):
    layout = db.Layout()
    layout.read(str(kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    return layout, layout.cell(name)


def on_rail(shapes, y):
    """The shapes that cross the rail's centre line, whole."""
    return shapes.interacting(db.Region(db.Box(-1000, y - 1, 100_000, y + 1)))


def test_rails_alternate_on_metal1(rowtest):
    layout, cell = rowtest
    pins = region(layout, cell, (8, 2))
    labels = {(round(shape.text.y * layout.dbu, 3), shape.text.string) for shape in cell.shapes(layout.layer(8, 25)).each()}
    width = cell.bbox_per_layer(layout.layer(189, 0)).width()
    for index, net in enumerate(["VSS", "VDD", "VSS", "VDD"]):
        y = round(index * ROW_HEIGHT, 3)
        rail = db.Box(0, round((y - 0.22) * 1000), width, round((y + 0.22) * 1000))
        assert (db.Region(rail) - pins).is_empty(), f"no rail at {y}"
        assert (y, net) in labels


def test_ties_as_the_kit_draws_them(rowtest):
    layout, cell = rowtest
    kit_layout, buffer = kit_cell()
    row, top = round(ROW_HEIGHT * 1000), round(3 * ROW_HEIGHT * 1000)

    # The strips under VSS at the bottom and under VDD at the top, with their implants
    for key in (ACTIV, PSD, CONT):
        mine, theirs = on_rail(region(layout, cell, key), 0), on_rail(region(kit_layout, buffer, key), 0)
        print(key, mine.bbox(), theirs.bbox())
        assert (mine.bbox().bottom, mine.bbox().top) == (theirs.bbox().bottom, theirs.bbox().top)
    for key in (ACTIV, CONT):
        mine, theirs = on_rail(region(layout, cell, key), top), on_rail(region(kit_layout, buffer, key), row)
        assert (mine.bbox().bottom - top, mine.bbox().top - top) == (theirs.bbox().bottom - row, theirs.bbox().top - row)

    # One contact a site, at the kit's place in the site
    for y, kit_y in ((0, 0), (top, row)):
        offsets = {polygon.bbox().left % 480 for polygon in on_rail(region(layout, cell, CONT), y).each()}
        kit_offsets = {polygon.bbox().left % 480 for polygon in on_rail(region(kit_layout, buffer, CONT), kit_y).each()}
        assert offsets == kit_offsets == {160}
        assert len(on_rail(region(layout, cell, CONT), y)) == 20

    # The NWell over the top tie reaches as far above the rail as the kit's
    nwell, kit_nwell = on_rail(region(layout, cell, NWELL), top), on_rail(region(kit_layout, buffer, NWELL), row)
    assert nwell.bbox().top - top == kit_nwell.bbox().top - row == 390


def test_ties_keep_clear_of_the_npn(rowtest):
    layout, cell = rowtest
    trans = region(layout, cell, TRANS)
    nwell = region(layout, cell, NWELL)
    activ = region(layout, cell, ACTIV)
    ring = db.Region()
    for polygon in activ.each():
        if polygon.bbox().contains(trans.bbox().p1) and polygon.bbox().contains(trans.bbox().p2):
            ring.insert(polygon)
    ties = activ.not_interacting(ring).not_interacting(trans)
    assert not trans.is_empty() and not nwell.is_empty() and len(ring) == 1
    print("ties", [polygon.bbox().to_dtype(0.001) for polygon in ties.each()])
    assert nwell.separation_check(trans, 1210).is_empty(), "an NWell comes within 1.21 um of TRANS"
    assert ties.separation_check(ring, 210).is_empty(), "a tie comes within 0.21 um of the npn's ring"
    assert not ties.separation_check(ring, 220).is_empty(), "no tie stands as near the ring as the rule allows"


def test_tracks_are_pins_on_metal5(rowtest):
    layout, cell = rowtest
    pins = region(layout, cell, (67, 2))
    labels = defaultdict(list)
    for shape in cell.shapes(layout.layer(67, 25)).each():
        labels[shape.text.string].append(round(shape.text.y * layout.dbu, 3))
    for track in cell_tracks(3):
        strip = db.Box(0, round(track.low * 1000), 9600, round(track.high * 1000))
        assert (db.Region(strip) - pins).is_empty(), track
        assert round(track.centre, 3) in labels[track.net]


def write_script(folder, body):
    script = folder / "cell.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "from quad.layout import build\n"
        "from quad.rowcell import RowCell\n\n\n"
        "def main():\n" + "".join(f"    {line}\n" for line in body) + "\n\nbuild(main)\n")
    return script


def test_unjoined_tracks_stop_the_layout(tmp_path):
    body = ['cell = RowCell("jq_scratch", 17)', 'cell.join("VCC", 0.2)', 'cell.join("VEE", 2.0)',
            f'cell.write({str(tmp_path / "scratch.gds")!r})']
    result = klayout(write_script(tmp_path, body), tmp_path)
    assert result.returncode == 1
    assert "VR05 tracks are not joined" in result.stdout + result.stderr
    assert not (tmp_path / "scratch.gds").exists()


def test_metal_at_a_side_stops_the_layout(tmp_path):
    joins = ['cell.join("VCC", 0.2)', 'cell.join("VEE", 2.0)', 'cell.join("VR05", 4.0)']
    for left, fails in ((0.11, True), (0.12, False)):
        body = ['cell = RowCell("jq_scratch", 17)', *joins, f'cell.box("M2", {left}, 4.5, 1.0, 6.5)',
                f'cell.write({str(tmp_path / "scratch.gds")!r})']
        result = klayout(write_script(tmp_path, body), tmp_path)
        assert (result.returncode == 1) == fails, result.stdout + result.stderr
        if fails:
            assert "within 0.12 um of a side" in result.stdout + result.stderr


def test_four_rows_are_refused(tmp_path):
    result = klayout(write_script(tmp_path, ['RowCell("jq_scratch", 17, rows=4)']), tmp_path)
    assert result.returncode == 1
    assert "one to three rows" in result.stdout + result.stderr


def test_device_at_a_side_of_a_vss_rail_stops_the_layout(tmp_path):
    joins = ['cell.join("VCC", 3.0)', 'cell.join("VEE", 5.0)', 'cell.join("VR05", 7.0)']
    body = ['cell = RowCell("jq_scratch", 17)', 'cell.place("rppd", {"w": "0.5u", "l": "2u", "b": 0}, 0.3, 4.67)',
            *joins, f'cell.write({str(tmp_path / "scratch.gds")!r})']
    result = klayout(write_script(tmp_path, body), tmp_path)
    assert result.returncode == 1
    assert "no room for the VSS tie" in result.stdout + result.stderr


def doc_tracks():
    """The rows of the track plan's table in the row template document."""
    text = (ROOT / "doc" / "row_template.rst").read_text()
    assert ".. list-table:: Track plan" in text, "the document has no track plan"
    lines = []
    for line in text.split(".. list-table:: Track plan")[1].splitlines()[1:]:
        if line.strip() and not line.startswith("   "):
            break
        lines.append(line)
    rows = []
    for block in "\n".join(lines).split("   * - ")[1:]:
        cells = [line.strip().lstrip("- ").strip() for line in block.strip().splitlines()]
        rows.append(cells)
    return rows


def test_document_gives_the_plan():
    rows = doc_tracks()
    assert [row[0] for row in rows[1:]] == [track.net for track in rowplan.TRACKS]
    for row, track in zip(rows[1:], rowplan.TRACKS):
        print(row)
        assert row[1] == "Metal5" and track.layer == "M5"
        assert row[2] == f"{track.width:.2f} um"
        inside = ", ".join(f"{one.low:.2f} to {one.high:.2f}" for one in cell_tracks(3) if one.net == track.net)
        assert row[3] == f"{inside} um"
        mirror = track.mirrored()
        assert row[4] == f"{track.low:.2f} to {track.high:.2f} and {mirror.low:.2f} to {mirror.high:.2f} um"
        if track.net != "VR05":
            assert row[5] == f"{track.capacity_ma():.2f} mA"


def test_npn_row_width_by_hand():
    # TRANS 4.9 um for one emitter and 1.85 um more for each further one, 1.45 um to each side,
    # and 0.9 um between two devices that share their ring
    assert rowplan.npn_row_width([1]) == pytest.approx(7.80)
    assert rowplan.npn_row_width([1, 2]) == pytest.approx(1.45 + 4.9 + 0.9 + 6.75 + 1.45)
    assert rowplan.npn_row_width([2, 1]) == rowplan.npn_row_width([1, 2])
    for counts in ([], [1, 0]):
        with pytest.raises(ValueError):
            rowplan.npn_row_width(counts)


def test_sites_just_past_a_whole_site():
    assert rowplan.sites_for(16 * 0.48) == 16
    assert rowplan.sites_for(16 * 0.48 + 0.001) == 17
    assert rowplan.sites_for(7.80) == 17


def npn_counts(cell):
    """Emitter counts of the npn13G2 devices in a cell's netlist."""
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is not built; run make row-netlists"
    counts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if "npn13G2" in words:
            counts.append(int(next(word for word in words if word.startswith("Nx=")).split("=")[1]))
    return counts


def built(cell):
    """A row cell's layout from build/gds and its top cell."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built; run make row-layouts"
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


@pytest.mark.parametrize("cell", ["jq_eclbuf_1", "jq_eclor2_1"])
def test_row_cell_is_as_narrow_as_its_npn_row(cell):
    layout, top = built(cell)
    width = top.dbbox_per_layer(layout.layer(189, 0)).width()
    needed = rowplan.npn_row_width(npn_counts(cell))
    print(f"{cell}: {width:g} um wide, its npn row needs {needed:g} um")
    assert round(width / 0.48) == rowplan.sites_for(needed)
    assert width - 0.48 < needed

    # Every TRANS 1.45 um from the sides, and neighbours 0.9 um apart over one ring
    trans = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, top, TRANS).each()),
                   key=lambda box: box.left)
    assert len(trans) == len(npn_counts(cell))
    assert trans[0].left == pytest.approx(1.45) and width - trans[-1].right >= 1.45 - 1e-6
    assert all(second.left - first.right == pytest.approx(0.9) for first, second in zip(trans, trans[1:]))


def placed_npns(layout, top):
    """Each npn13G2 instance's Metal1 box in the cell, with its emitter's height and Nx."""
    found = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if not cell.is_proxy() or "npn13G2" not in cell.name:
            continue
        box = cell.dbbox_per_layer(layout.layer(8, 0)).transformed(instance.dcplx_trans)
        found.append((box, round(instance.dcplx_trans.disp.y, 3), cell.pcell_parameters_by_name()["Nx"]))
    return found


@pytest.mark.parametrize("cell", ["jq_eclbuf_1", "jq_eclor2_1"])
def test_collector_strips_keep_clear_of_the_rail_above(cell):
    """M1.e: from Nx = 2 the collector strip is 0.44 um tall, so the row stands 0.01 um under the row's centre."""
    devices = placed_npns(*built(cell))
    assert len(devices) == len(npn_counts(cell))
    rail_below, rail_above = ROW_HEIGHT + 0.22, 2 * ROW_HEIGHT - 0.22
    for box, y, count in devices:
        print(f"Nx={count} emitter at {y:g} um, Metal1 {box.bottom:g} to {box.top:g} um")
        assert y == pytest.approx(5.66)
        assert round(rail_above - box.top, 3) >= 0.22 and round(box.bottom - rail_below, 3) >= 0.22
    assert min(round(rail_above - box.top, 3) for box, _, _ in devices) == pytest.approx(0.22)


def test_npn_of_one_emitter_stays_at_the_centre(rowtest):
    layout, cell = rowtest
    [(box, y, count)] = placed_npns(layout, cell)
    assert count == 1 and y == pytest.approx(5.67)
    assert round(2 * ROW_HEIGHT - 0.22 - box.top, 3) == pytest.approx(0.42)


@pytest.mark.parametrize("reach, fits", [((-1.44, 1.46), True), ((-1.445, 1.46), False), ((-1.8, 1.8), False)])
def test_npn_without_room_between_the_rails_stops_the_layout(tmp_path, reach, fits):
    """A made-up device whose base strip would come 0.215 um from the rail below is refused, one at 0.22 um is not."""
    body = ['import quad.rowcell', f'quad.rowcell._NPN_METAL1[9] = {reach!r}',
            'cell = RowCell("jq_scratch", 17)', 'print("emitter at", cell.emitter_height([9]))']
    result = klayout(write_script(tmp_path, body), tmp_path)
    print(result.stdout + result.stderr)
    assert (result.returncode == 0) == fits
    if fits:
        assert "emitter at 5.66" in result.stdout
    else:
        assert "no room for its Metal1 between the rails of row 1" in result.stdout + result.stderr
