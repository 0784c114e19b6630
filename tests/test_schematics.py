"""Every schematic opens with its symbols"""

import os
import subprocess
from pathlib import Path

import pytest

import spice

KIT_RC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
SCHEMATICS = sorted(str(path.relative_to(spice.ROOT)) for path in (spice.ROOT / "cells").glob("*/*.sch"))


def netlist(schematic, folder):
    """xschem's netlist of one schematic with the project's symbol path, and its exit status."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT_RC), "--tcl",
               "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :" + str(spice.ROOT / "cells"),
               "-o", str(folder), "-N", "out.spice", str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT,
                          env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"))
    text = (Path(folder) / "out.spice").read_text() if (Path(folder) / "out.spice").is_file() else ""
    return done.returncode, text


@pytest.mark.parametrize("schematic", SCHEMATICS)
def test_schematic_netlists_with_every_symbol(tmp_path, schematic):
    print(f"netlisting {schematic}")
    status, text = netlist(spice.ROOT / schematic, tmp_path)
    assert status == 0, f"xschem exited with {status} on {schematic}"
    assert ".subckt" in text.lower()
    assert "IS MISSING" not in text, f"{schematic} uses a symbol that xschem cannot find"


def test_missing_symbol_is_found(tmp_path):
    status, text = netlist(spice.ROOT / "tests" / "cases" / "schematics" / "missing_symbol.sch", tmp_path)
    print(f"xschem exit status {status}")
    assert "IS MISSING" in text


def test_no_cell_schematic_has_a_generator():
    scripts = sorted(str(path.relative_to(spice.ROOT)) for path in (spice.ROOT / "cells").glob("*/schematic.py"))
    assert not scripts, f"schematics must be drawn, not generated: {scripts}"
