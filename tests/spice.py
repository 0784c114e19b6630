"""Running the kit's ngspice from tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
CORNERS = {
    "tt": (25, 3.3, "hbt_typ", "res_typ", "cap_typ"),
    "ss": (125, 3.0, "hbt_wcs", "res_wcs", "cap_wcs"),
    "ff": (-40, 3.6, "hbt_bcs", "res_bcs", "cap_bcs"),
}


def rppd_ohm(width, length, bends=0):
    """The kit's rppd value, as its symbol writes it, for a resistor folded `bends` times."""
    effective = (bends + 1) * length + (1.081 * (width + 6e-9) + 0.18e-6) * bends
    return 70e-6 / width + 260.0 * effective / (width + 6e-9)


def netlist_resistor(cell, name):
    """The value of one rppd of a cell's xschem netlist."""
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^X{name} .* rppd w=([\d.e-]+) l=([\d.e-]+) m=1 b=(\d+)", text)
    assert match, f"no rppd X{name} in the {cell} netlist"
    return rppd_ohm(float(match[1]), float(match[2]), int(match[3]))


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extracted first"
    return path


def bench_body(name):
    """A bench deck without its title and .end, with $ROOT filled in."""
    text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run(folder, body, corner="tt", includes=(), temp=None):
    """Run one deck at a corner in its own folder and return ngspice's output."""
    corner_temp, vdd, hbt, res, cap = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    models = KIT / "libs.tech" / "ngspice"
    assert models.is_dir(), f"no ngspice models under {models}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    lines = [f"* test deck at {corner}", f".temp {temp}", f".param vdd={vdd}",
             f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}"]
    lines += [f".include {path}" for path in includes]
    # Use the sparse KLU solver, as the large benches do, for the same results in a tenth of the time
    body = body.replace(".control\n", ".control\noption klu\n", 1)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed:\n{output[-2000:]}"
    assert not re.search(r"(?im)^error", output), f"ngspice reported an error:\n{output[-2000:]}"
    return output


def values(output, name):
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output)
    assert found, f"ngspice printed no {name}"
    return [float(value) for value in found]
