"""Worst headroom of each stack over the corners"""

import subprocess
import sys

import pytest

import spice

CELLS = spice.ROOT / "tests" / "cases" / "stacks" / "cells.spice"

# Each device as (collector net, base net, emitter net) inside the encoder instance
NETS = {"xqi1a": ("d1n", "b1", "t1"), "xqw1a": ("sum", "d1", "w1"), "xqx1": ("spare", "b1", "e9")}


def op_text(devices):
    """An operating point of the given devices as {name: (collector, base, emitter, current)} in volts and amps."""
    lines = ["* headroom listing"]
    for name in devices:
        collector, base, emitter = NETS[name]
        lines.append(f"    74 : q.xenc_a.{name}.qnpn13g2 xenc_a.{collector} xenc_a.{base} xenc_a.{emitter} "
                     f"xenc_a.{name}.s1 xenc_a.{name}.t xenc_a.{name}:npn13g2_nx_vbic m=1")
    lines.append("* headroom values")
    for name, (collector, base, emitter, current) in devices.items():
        nets = NETS[name]
        lines += [f"@q.xenc_a.{name}.qnpn13g2[ic] = {current:.6e}", f"xenc_a.{nets[0]} = {collector:.6e}",
                  f"xenc_a.{nets[1]} = {base:.6e}", f"xenc_a.{nets[2]} = {emitter:.6e}"]
    lines.append("* headroom end")
    return "\n".join(lines) + "\n"


def write_run(folder, per_corner, skip=None):
    """A headroom run folder with one operating point per corner."""
    for corner in ("tt", "ss", "ff", "hot", "cold"):
        if corner == skip:
            continue
        (folder / corner).mkdir(parents=True)
        (folder / corner / "op_loaded.txt").write_text(op_text(per_corner.get(corner, per_corner["tt"])))
    return folder


def run(folder):
    done = subprocess.run([sys.executable, "-m", "quad.stacks", "--netlist", str(CELLS), str(folder)],
                          capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout + done.stderr)
    return done


NORMAL = {"xqi1a": (2.4, 2.5, 1.5, 3e-4), "xqw1a": (2.6, 2.3, 1.6, 1e-3)}


@pytest.mark.parametrize("high, low", [("tt", "hot"), ("hot", "tt")])
def test_worst_corner_in_either_order(tmp_path, high, low):
    per_corner = {"tt": NORMAL, high: dict(NORMAL, xqi1a=(2.9, 2.5, 1.4, 3e-4)), low: dict(NORMAL, xqi1a=(2.2, 2.6, 1.5, 3e-4))}
    done = run(write_run(tmp_path, per_corner))
    assert done.returncode == 0
    assert f"input buffers: Vce 1.500 V at {high}, Vcb -0.400 V at {low}" in done.stderr
    assert "weighted switches: Vce 1.000 V at tt, Vcb 0.300 V at tt" in done.stderr
    assert "     - 0 mV" in done.stdout and "     - -100 mV" in done.stdout


def test_device_under_ten_microamps_is_left_out(tmp_path):
    quiet = dict(NORMAL, xqx1=(3.3, 2.0, 0.0, 5e-6))
    assert run(write_run(tmp_path, {"tt": quiet})).returncode == 0


def test_device_of_no_stack_fails(tmp_path):
    stray = dict(NORMAL, xqx1=(3.3, 2.0, 1.2, 1e-4))
    done = run(write_run(tmp_path, {"tt": stray}))
    assert done.returncode == 1
    assert "belongs to no stack" in done.stderr


def test_missing_corner_fails(tmp_path):
    done = run(write_run(tmp_path, {"tt": NORMAL}, skip="cold"))
    assert done.returncode == 1
    assert "no folder for corner cold" in done.stderr


def test_garbled_operating_point_fails(tmp_path):
    folder = write_run(tmp_path, {"tt": NORMAL})
    path = folder / "ss" / "op_loaded.txt"
    path.write_text(path.read_text().replace("* headroom end", ""))
    done = run(folder)
    assert done.returncode == 1
    assert "stacks: error" in done.stderr
