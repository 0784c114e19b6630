"""QDEC2 switching-point measurement"""

import math
import subprocess
import sys

import pytest

import spice
from quad import switching

VR05, VR15, VR25 = 2.35, 2.15, 1.95
WIDTH = 0.002
STRETCH = WIDTH * math.log(9)


def rise(x):
    return 1.0 / (1.0 + math.exp(-x / WIDTH))


def write_sweep(path, centres=None, cut=False, flat=None, singlescale=False, references=(VR05, VR15, VR25)):
    """A synthetic sweep of an ideal decoder whose transitions sit at the given centres."""
    centres = dict({"b1": VR15, "b01": VR05, "b02_high": VR15, "b02_low": VR25}, **(centres or {}))
    lines = []
    for step in range(1001):
        v = VR05 + 0.25 - step * 0.001
        b1 = 2.25 + 0.2 * rise(centres["b1"] - v)
        b01_value = rise(centres["b01"] - v)
        b02_value = rise(v - centres["b02_high"]) + rise(centres["b02_low"] - v)
        b0_value = b01_value if cut else min(b01_value, b02_value)
        values = [v, b1, 2.25 + 0.2 * b0_value, 3.0 - 0.25 * b01_value, 3.0 - 0.25 * b02_value, *references]
        if flat:
            values[flat] = 2.3
        row = [v] + values if singlescale else [item for value in values for item in (v, value)]
        lines.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(path):
    return switching.measure(switching.read_sweep(path))


def test_ideal_decoder_meets_table_1(tmp_path):
    offset, wrong, margin, _ = measured(write_sweep(tmp_path / "ideal.txt"))
    print(f"ideal: offset {offset:.2f} mV, {wrong} wrong, margin {margin:.1f} mV")
    assert offset == pytest.approx(STRETCH * 1e3, abs=0.5)
    assert wrong == 0
    assert margin == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("side", [-1, 1])
def test_just_past_half_a_step_on_either_side(tmp_path, side):
    centre = VR15 + side * (0.1005 - STRETCH)
    offset, _, _, where = measured(write_sweep(tmp_path / "past.txt", {"b1": centre}))
    print(f"side {side}: {offset:.2f} mV at {where}")
    assert offset == pytest.approx(100.5, abs=0.05)
    assert offset > 100


def test_ten_and_ninety_percent_points_in_both_orders(tmp_path):
    # b1 rises as q falls and b01 falls, so their 10 % and 90 % points come in opposite orders
    rising = measured(write_sweep(tmp_path / "rising.txt", {"b1": VR15 - 0.05}))[0]
    falling = measured(write_sweep(tmp_path / "falling.txt", {"b01": VR05 - 0.05}))[0]
    assert rising == pytest.approx(falling, abs=0.01)
    assert rising == pytest.approx(50 + STRETCH * 1e3, abs=0.05)


def test_worst_output_wins_in_either_order(tmp_path):
    first = measured(write_sweep(tmp_path / "first.txt", {"b1": VR15 - 0.05, "b01": VR05 - 0.08}))[0]
    second = measured(write_sweep(tmp_path / "second.txt", {"b1": VR15 - 0.08, "b01": VR05 - 0.05}))[0]
    assert first == pytest.approx(second, abs=0.01)
    assert first == pytest.approx(80 + STRETCH * 1e3, abs=0.05)


def test_cut_minimum_gives_wrong_outputs(tmp_path):
    _, wrong, _, _ = measured(write_sweep(tmp_path / "cut.txt", cut=True))
    assert wrong > 0


def test_exchanged_references_give_wrong_outputs(tmp_path):
    # VR15 and VR25 swapped at QREF: the decoder follows the lines, so only Table 1 catches it
    exchanged = {"b1": VR25, "b02_high": VR25, "b02_low": VR15}
    _, wrong, _, _ = measured(write_sweep(tmp_path / "exchanged.txt", exchanged, references=(VR05, VR25, VR15)))
    assert wrong > 0


def test_single_scale_file_reads_the_same(tmp_path):
    assert measured(write_sweep(tmp_path / "pairs.txt")) == measured(write_sweep(tmp_path / "single.txt", singlescale=True))


def test_sweep_that_never_crosses_fails(tmp_path):
    with pytest.raises(switching.SweepError, match="never crosses"):
        measured(write_sweep(tmp_path / "flat.txt", flat=1))


@pytest.mark.parametrize("name", ["garbled.txt", "short_rows.txt", "missing.txt"])
def test_bad_file_fails_with_a_message(name):
    path = spice.ROOT / "tests" / "cases" / "switching" / name
    done = subprocess.run([sys.executable, "-m", "quad.switching", str(path)], capture_output=True, text=True,
                          cwd=spice.ROOT)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "switching: error" in done.stderr
    assert "switch_offset_max_mv" not in done.stdout
