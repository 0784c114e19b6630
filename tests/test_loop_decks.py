"""Decks of the loop and of the cells' own rate ladders"""

import os
import subprocess
import sys

import pytest

import spice
from quad import cellrate, channel, loop, prbs


def test_loop_on_itself_at_equal_supplies():
    text = loop.deck("header.spice", "QARRAY.spice", 2.5)
    print(text.splitlines()[0])
    assert text.count(" QARRAY\n") == 1
    assert "sg13g2_io.spi" in text and "channel.spice" in text
    assert "XCHANNEL PADOUT PADIN VCC VCC VDD channel" in text
    assert "gmin" not in text
    assert "tran 0.002n" in text and " 0.08n\n" in text


@pytest.mark.parametrize("offset", [25.0, -25.0])
def test_offset_takes_two_arrays(offset):
    text = loop.deck("header.spice", "QARRAY.spice", 2.5, offset)
    assert text.count(" QARRAY\n") == 2
    assert f"VCCTX VCCTX VCC PWL(0 0 1n {offset * 1e-3:g})" in text
    assert "XCHANNEL PADOUT PADIN VCCTX VCC VDD channel" in text
    assert "VIDLE TX_PADIN TX_VR05 0.1" in text
    assert "v(RX_B1OUT) v(RX_B0OUT) v(RX_VR05)" in text


def test_drivers_take_the_bits_through_buffers(tmp_path):
    drivers = tmp_path / "jq_eclbuf_1.spice"
    text = loop.deck("header.spice", "QARRAY.spice", 2.5, drivers=drivers)
    assert f".include {drivers.resolve()}" in text
    assert "BLOOP1 DRVLOOP1 0 V = V(LOOP_VR05) + V(PATLOOP1)" in text
    assert "RDRVLOOP1 DRVLOOP1 ALOOP1 50" in text
    assert "XDRVLOOP1 ALOOP1 LOOP_B1IN LOOP_VR05 VCC 0 VDD 0 jq_eclbuf_1" in text
    assert "XDRVLOOP0 ALOOP0 LOOP_B0IN LOOP_VR05 VCC 0 VDD 0 jq_eclbuf_1" in text
    assert "jq_eclbuf_1" not in loop.deck("header.spice", "QARRAY.spice", 2.5)


def test_offset_drivers_sit_on_the_transmitter_supply(tmp_path):
    text = loop.deck("header.spice", "QARRAY.spice", 2.5, 25.0, drivers=tmp_path / "jq_eclbuf_1.spice")
    assert "XDRVTX1 ATX1 TX_B1IN TX_VR05 VCCTX 0 VDD 0 jq_eclbuf_1" in text
    assert "VHOLD1 RX_B1IN RX_VR05 -0.1" in text


@pytest.mark.parametrize("content", [None, "* no cell here\n.subckt jq_eclor2_1 A B X Y VR05 VCC VEE VDD VSS\n.ends\n"])
def test_drivers_without_the_buffer_fail(tmp_path, content):
    drivers = tmp_path / "jq_eclbuf_1.spice"
    if content is not None:
        drivers.write_text(content)
    environment = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="QARRAY.spice",
                       SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", "quad.loop", "--target-only", "--drivers", str(drivers)],
                          capture_output=True, text=True, cwd=spice.ROOT, env=environment)
    print(done.stderr)
    assert done.returncode == 1
    assert "holds no jq_eclbuf_1" in done.stderr
    assert not (tmp_path / "run").exists()


def test_wrong_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(loop.LoopError, match="no kit pad netlist"):
        loop.deck("header.spice", "QARRAY.spice", 2.5)


def test_loop_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "quad.loop"], capture_output=True, text=True, cwd=spice.ROOT,
                          env=environment)
    print(done.stderr)
    assert done.returncode == 1
    assert "must be set by sign-off" in done.stderr


@pytest.mark.parametrize("apart_mv, passes", [(9.9, True), (10.1, False)])
def test_pads_apart_at_time_zero_fail_the_run(tmp_path, apart_mv, passes):
    rows = [f"{t:.3e} 1.86 {t:.3e} {1.86 + apart_mv * 1e-3:.6f}" for t in (0.0, 1e-12, 2e-12)]
    (tmp_path / "pads.txt").write_text("\n".join(rows) + "\n")
    if passes:
        with pytest.raises(Exception) as error:
            loop.judge(tmp_path, 2.5)
        assert "wave.txt" in str(error.value)
    else:
        with pytest.raises(channel.ChannelError, match="time zero"):
            loop.judge(tmp_path, 2.5)


def test_header_takes_the_run_up_to_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 25\n.include cells.spice\nVCC VCC 0 3.3\n.end\n")
    head = cellrate.header(tmp_path)
    assert head[:2] == ["* run at tt", ".temp 25"]
    assert head[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert len(head) == 3


def test_header_without_cells_or_run_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no run.sp"):
        cellrate.header(tmp_path)
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 25\n.end\n")
    with pytest.raises(loop.LoopError, match="does not include cells.spice"):
        cellrate.header(tmp_path)


def test_decoder_input_steps_between_the_levels():
    symbols = [(0, 0), (1, 1), (1, 1), (0, 1)]
    lines, columns = cellrate.decoder_body(symbols, 2.0)
    pattern = next(line for line in lines if line.startswith("VPAT"))
    points = pattern.split("PWL(")[1].rstrip(")").split()
    pairs = [(round(float(time) * 1e12, 3), round(float(level), 4)) for time, level in zip(points[::2], points[1::2])]
    print(pairs)
    assert pairs[0] == (0.0, 0.1)
    assert (2500.0, 0.1) in pairs and (2600.0, -0.5) in pairs
    assert (3500.0, -0.5) in pairs and (3600.0, -0.1) in pairs
    assert columns == ["v(b1)", "v(b0)", "v(vr05)"]


def test_encoder_is_read_at_its_pad():
    lines, columns = cellrate.encoder_body(prbs.symbols(12), 2.5)
    assert "XTERM LINE PAD VCC 0 QTERM" in lines
    assert any("sg13g2_IOPadAnalog" in line for line in lines)
    assert columns == ["v(b1i)", "v(b0i)", "v(vr05)"]


def test_cellrate_on_a_folder_without_a_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "quad.cellrate", "dec", str(tmp_path)], capture_output=True,
                          text=True, cwd=spice.ROOT)
    print(done.stderr)
    assert done.returncode == 1
    assert "cellrate: error" in done.stderr and "rate_max_gbaud" not in done.stdout



def stub_ngspice(folder, passes_with):
    """An ngspice stand-in that finds no operating point unless the deck holds the given setting."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/usr/bin/env python3\n"
                      "import sys\n"
                      "deck = open('deck.sp').read()\n"
                      f"if {passes_with!r} and {passes_with!r} in deck:\n"
                      "    print('Note: Simulation executed')\n"
                      "    sys.exit(0)\n"
                      f"print({FAILURE!r})\n"
                      "sys.exit(1)\n")
    script.chmod(0o755)
    return folder


FAILURE = "Error: The operating point could not be simulated successfully."
DECK = "* stub\nV1 A 0 1\n.control\noption klu\nop\n.endc\n.end\n"


@pytest.mark.parametrize("setting", loop.OPERATING_POINT_RETRIES)
def test_no_operating_point_runs_again_with_the_next_setting(tmp_path, monkeypatch, setting):
    bin_folder = stub_ngspice(tmp_path / "bin", setting)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    loop.simulate(tmp_path / "run", DECK)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert f".control\n{setting}\noption klu" in deck
    attempts = sorted(path.name for path in (tmp_path / "run").glob("ngspice.attempt*.log"))
    assert len(attempts) == loop.OPERATING_POINT_RETRIES.index(setting) + 1


def test_no_operating_point_after_every_setting_fails(tmp_path, monkeypatch):
    bin_folder = stub_ngspice(tmp_path / "bin", "")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(loop.LoopError, match="ngspice failed"):
        loop.simulate(tmp_path / "run", DECK)
    assert len(list((tmp_path / "run").glob("ngspice.attempt*.log"))) == len(loop.OPERATING_POINT_RETRIES)


def script_ngspice(folder, body):
    """An ngspice stand-in from a few lines of Python that read the deck."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/usr/bin/env python3\nimport sys\ndeck = open('deck.sp').read()\n" + body)
    script.chmod(0o755)
    return folder


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.9e-07\ntran simulation(s) aborted"


def test_time_step_too_small_runs_again_with_gear(tmp_path, monkeypatch):
    body = ("if 'method=gear' in deck:\n    sys.exit(0)\n"
            f"print({STOPPED!r})\nsys.exit(1)\n")
    monkeypatch.setenv("PATH", f"{script_ngspice(tmp_path / 'bin', body)}:{os.environ['PATH']}")
    loop.simulate(tmp_path / "run", DECK)
    assert f".control\n{loop.TIME_STEP_RETRY}\noption klu" in (tmp_path / "run" / "deck.sp").read_text()
    assert len(list((tmp_path / "run").glob("ngspice.attempt*.log"))) == 1


def test_time_step_too_small_with_gear_fails(tmp_path, monkeypatch):
    body = f"print({STOPPED!r})\nsys.exit(1)\n"
    monkeypatch.setenv("PATH", f"{script_ngspice(tmp_path / 'bin', body)}:{os.environ['PATH']}")
    with pytest.raises(loop.LoopError, match="aborted"):
        loop.simulate(tmp_path / "run", DECK)
    assert len(list((tmp_path / "run").glob("ngspice.attempt*.log"))) == 1


def test_operating_point_setting_is_kept_when_the_transient_then_stops(tmp_path, monkeypatch):
    body = (f"if 'gminfactor' not in deck:\n    print({FAILURE!r})\n    sys.exit(1)\n"
            f"if 'method=gear' not in deck:\n    print({STOPPED!r})\n    sys.exit(1)\n"
            "sys.exit(0)\n")
    monkeypatch.setenv("PATH", f"{script_ngspice(tmp_path / 'bin', body)}:{os.environ['PATH']}")
    loop.simulate(tmp_path / "run", DECK)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert f".control\n{loop.OPERATING_POINT_RETRIES[0]}\n{loop.TIME_STEP_RETRY}\noption klu" in deck


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    body = "print('Error: unknown subckt: xpad')\nsys.exit(1)\n"
    monkeypatch.setenv("PATH", f"{script_ngspice(tmp_path / 'bin', body)}:{os.environ['PATH']}")
    with pytest.raises(loop.LoopError, match="unknown subckt"):
        loop.simulate(tmp_path / "run", DECK)
    assert not list((tmp_path / "run").glob("ngspice.attempt*.log"))


def test_deck_without_control_section_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no .control section"):
        loop.simulate(tmp_path / "run", "* stub\nV1 A 0 1\n.end\n")
