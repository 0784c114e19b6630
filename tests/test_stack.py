# Via stacks of quad/layout.py: each metal covers the cuts it carries

import klayout.db as db
import pytest

from test_rowcell import ROOT, klayout

SCRIPT = '''import sys
sys.path.insert(0, {root!r})
from quad.layout import Drawing, build


def main():
    drawing = Drawing("jq_stack", 20.0, 20.0)
    drawing.stack("M1", "TM1", *{box!r})
    drawing.write({out!r})


build(main)
'''


def stacked(tmp_path, box):
    """Draw one stack from Metal1 to TopMetal1 over a box and read back its layers."""
    gds = tmp_path / "stack.gds"
    script = tmp_path / "stack.py"
    script.write_text(SCRIPT.format(root=str(ROOT), box=tuple(box), out=str(gds)))
    result = klayout(script, tmp_path)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.cell("jq_stack")
    return {key: db.Region(top.begin_shapes_rec(drawn.layer(number, 0))).merged()
            for key, number in (("M5", 67), ("TV1", 125), ("TM1", 126), ("M4", 50), ("Via4", 66))}


def enclosure(cuts, metal):
    """The least distance, in nm, from a cut's edge to the edge of the metal over it, on any side."""
    least = None
    for cut in cuts.each():
        box = cut.bbox()
        covering = (metal & db.Region(box.enlarged(2000, 2000))).bbox()
        assert covering.contains(box.p1) and covering.contains(box.p2), f"cut {box} is not inside its metal"
        sides = (box.left - covering.left, box.bottom - covering.bottom, covering.right - box.right, covering.top - box.top)
        least = min(sides) if least is None else min(least, *sides)
    return least


def test_topvia1_over_a_narrow_box_is_inside_its_metal5(tmp_path):
    """A box 0.3 um tall, as over QENC2's pull-down head, under TopVia1 of 0.42 um: Metal5 0.10 um round each cut (TV1.c)."""
    layers = stacked(tmp_path, (10.02, 13.46, 12.70, 13.76))
    assert len(layers["TV1"]) == 2
    assert enclosure(layers["TV1"], layers["M5"]) == 100
    assert enclosure(layers["TV1"], layers["TM1"]) >= 420
    assert enclosure(layers["Via4"], layers["M4"]) >= 5 and enclosure(layers["Via4"], layers["M5"]) >= 5
    assert layers["M5"].bbox().to_dtype(0.001).bottom == pytest.approx(13.30)
    assert layers["M5"].bbox().to_dtype(0.001).top == pytest.approx(13.92)


def test_metal5_over_a_box_that_holds_its_cuts_is_the_box(tmp_path):
    layers = stacked(tmp_path, (10.0, 13.0, 12.68, 14.0))
    assert layers["M5"].bbox().to_dtype(0.001) == db.DBox(10.0, 13.0, 12.68, 14.0)
    assert enclosure(layers["TV1"], layers["M5"]) >= 100
