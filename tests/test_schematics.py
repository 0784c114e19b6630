"""Committed schematics against their generators"""

import subprocess
import sys

import pytest

import spice


@pytest.mark.parametrize("cell", ["QREF", "QENC2", "QDEC2"])
def test_committed_schematic_is_the_generated_one(tmp_path, cell):
    print(f"running cells/{cell}/schematic.py into a scratch folder")
    done = subprocess.run([sys.executable, str(spice.ROOT / "cells" / cell / "schematic.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in (f"{cell}.sch", f"{cell}.sym"):
        committed = (spice.ROOT / "cells" / cell / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"{name} differs from its generator's output"
