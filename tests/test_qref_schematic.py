"""QREF's committed schematic against its generator"""

import subprocess
import sys

import spice


def test_committed_schematic_is_the_generated_one(tmp_path):
    print("running cells/QREF/schematic.py into a scratch folder")
    done = subprocess.run([sys.executable, str(spice.ROOT / "cells" / "QREF" / "schematic.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("QREF.sch", "QREF.sym"):
        committed = (spice.ROOT / "cells" / "QREF" / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"{name} differs from its generator's output"
