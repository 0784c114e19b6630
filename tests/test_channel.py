"""Board channel model of the loop"""

import math
import subprocess
import sys

import pytest

import spice
from quad import channel


def test_section_values_give_the_line():
    inductance, capacitance = channel.section_values()
    print(f"section: {inductance * 1e12:.1f} pH, {capacitance * 1e15:.1f} fF")
    assert inductance == pytest.approx(250e-12)
    assert capacitance == pytest.approx(100e-15)
    assert math.sqrt(inductance / capacitance) == pytest.approx(50.0)
    assert channel.SECTIONS * math.sqrt(inductance * capacitance) == pytest.approx(200e-12)


def test_ladder_holds_the_whole_line():
    lines = channel.ladder("T", "A", "B")
    inductors = [float(line.split()[-1]) for line in lines if line.startswith("L")]
    capacitors = [float(line.split()[-1]) for line in lines if line.startswith("C")]
    assert len(inductors) == 40
    assert sum(inductors) == pytest.approx(10e-9)
    assert sum(capacitors) == pytest.approx(4e-12)


@pytest.mark.parametrize("ohm, delay_ps, sections", [(0, 200, 40), (50, -1, 40), (50, 200, 0), (50, 200, 2.5)])
def test_wrong_line_fails(ohm, delay_ps, sections):
    with pytest.raises(channel.ChannelError):
        channel.section_values(ohm, delay_ps, sections)


@pytest.mark.parametrize("transmit, receive, passes", [(1.86, 1.8699, True), (1.86, 1.8701, False),
                                                       (1.8701, 1.86, False), (1.86, 1.86, True)])
def test_pads_just_past_the_start_limit_fail(transmit, receive, passes):
    if passes:
        assert channel.check_start(transmit, receive) <= 10.0
    else:
        with pytest.raises(channel.ChannelError, match="time zero"):
            channel.check_start(transmit, receive)


def test_missing_pad_voltage_fails():
    with pytest.raises(channel.ChannelError):
        channel.check_start(float("nan"), 1.86)


def test_kit_pads_and_substrate_are_in_the_link():
    text = channel.text()
    assert text.count("sg13g2_IOPadAnalog") >= 2
    assert ".global sub!" in text


def test_committed_channel_is_the_generated_one():
    committed = (spice.ROOT / "benches" / "channel.spice").read_text()
    assert committed == channel.text(), "benches/channel.spice is stale: run make channel"


def test_generator_writes_where_asked(tmp_path):
    done = subprocess.run([sys.executable, "-m", "quad.channel", "--output", str(tmp_path / "channel.spice")],
                          capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert (tmp_path / "channel.spice").read_text() == channel.text()
