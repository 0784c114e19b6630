"""Datasheet cell tables from a sign-off run"""

import subprocess
import sys

import pytest

import spice
from quad import celltable

PRINTED = {
    "enc_dc": "level0_v = 2.446\nlevel1_v = 2.251\nlevel2_v = 2.055\nlevel3_v = 1.860\nicc_ma = 10.9\n",
    "enc_tran": "delay_max_ps = 73.8\nrate_max_gbaud = 6.4\n",
    "dec_dc": "icc_ma = 5.64\nswitch_offset_max_mv = 24.7\n",
    "dec_tran": "delay_max_ps = 69.1\nrate_max_gbaud = 8\n",
    "qref": "vr05_v = 2.347\nvr15_v = 2.154\nvr25_v = 1.960\niref_ua = 25.05\nicc_ma = 2.77\nicc_ma = 3.79\n",
    "qterm_enc": "zout_ohm = 44.5\nzout_ohm = 46.6\n",
}


def write_run(root, changes=None, drop=None):
    """A run folder with each bench's figures at tt and ss in run.log, or post.log for the delays."""
    for bench, text in PRINTED.items():
        for corner in celltable.CORNERS:
            folder = root / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            body = (changes or {}).get((bench, corner), text)
            if drop and drop[0] == bench and drop[1] == corner:
                body = "\n".join(line for line in body.splitlines() if not line.startswith(drop[2]))
            name = "post.log" if bench.endswith("_tran") else "run.log"
            (folder / name).write_text("ngspice: noise before the figures\n" + body + "\n")
    return root


def test_tables_hold_every_cell(tmp_path):
    text = celltable.rst(write_run(tmp_path))
    print(text[:400])
    for cell in celltable.TABLES:
        assert cell in text
    assert "2.446 V" in text and "73.8 ps" in text and "8 Gbaud" in text


@pytest.mark.parametrize("order", ["icc_ma = 2.77\nicc_ma = 3.79\n", "icc_ma = 3.79\nicc_ma = 2.77\n"])
def test_largest_current_in_either_order(tmp_path, order):
    text = PRINTED["qref"].replace("icc_ma = 2.77\nicc_ma = 3.79\n", order)
    run = write_run(tmp_path, {("qref", "tt"): text})
    assert celltable.value(run, "qref", "tt", "icc_ma", "max") == 3.79


@pytest.mark.parametrize("order, first", [("icc_ma = 2.77\nicc_ma = 3.79\n", 2.77), ("icc_ma = 3.79\nicc_ma = 2.77\n", 3.79)])
def test_qref_current_is_the_first_printed(tmp_path, order, first):
    text = PRINTED["qref"].replace("icc_ma = 2.77\nicc_ma = 3.79\n", order)
    run = write_run(tmp_path, {("qref", "tt"): text})
    assert celltable.value(run, "qref", "tt", "icc_ma", "first") == first
    assert f"{first:.2f} mA" in celltable.rst(run)


@pytest.mark.parametrize("order", ["zout_ohm = 52.0\nzout_ohm = 55.5\n", "zout_ohm = 55.5\nzout_ohm = 52.0\n"])
def test_least_and_greatest_impedance_in_either_order(tmp_path, order):
    run = write_run(tmp_path, {("qterm_enc", "ss"): order})
    assert celltable.value(run, "qterm_enc", "ss", "zout_ohm", "min") == 52.0
    assert celltable.value(run, "qterm_enc", "ss", "zout_ohm", "max") == 55.5
    text = celltable.rst(run)
    assert "52.0 Ohm" in text and "55.5 Ohm" in text and "with QENC2" in text


def test_differing_single_figure_fails(tmp_path):
    run = write_run(tmp_path, {("qterm_enc", "ss"): "zout_ohm = 47.1\nzout_ohm = 47.6\n"})
    assert celltable.value(run, "qterm_enc", "ss", "zout_ohm", "max") == 47.6
    with pytest.raises(celltable.TableError, match="different values"):
        celltable.value(run, "qterm_enc", "ss", "zout_ohm", "single")


def test_missing_figure_fails(tmp_path):
    run = write_run(tmp_path, drop=("dec_tran", "ss", "rate_max_gbaud"))
    with pytest.raises(celltable.TableError, match="dec_tran at ss printed no rate_max_gbaud"):
        celltable.rst(run)


def test_garbled_figure_fails(tmp_path):
    run = write_run(tmp_path, {("enc_dc", "tt"): PRINTED["enc_dc"].replace("2.446", "2.4x6")})
    with pytest.raises(celltable.TableError, match="not a number"):
        celltable.rst(run)


def test_missing_run_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "cells.rst"
    done = subprocess.run([sys.executable, "-m", "quad.celltable", str(tmp_path / "nothing"), "--output", str(output)],
                          capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stderr)
    assert done.returncode == 1 and "celltable: error" in done.stderr
    assert not output.exists()
