"""QDEC2 delay measurement over the 12 level transitions"""

import subprocess
import sys

import pytest

import spice
from quad import delay

VR05, VR15, VR25 = 2.35, 2.15, 1.95
REFERENCES = {"vr05": VR05, "vr15": VR15, "vr25": VR25}
EDGE_PS = 80.0
OUTPUT_EDGE_PS = 10.0
STEP_PS = 2.0


def level(q):
    return VR05 + 0.1 - 0.2 * q


def ramp(time, start, width, low, high):
    """A linear edge from low to high, starting at `start`."""
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def write_wave(path, rise_ps, fall_ps, late=None, stuck=None, offset=0.0, sequence=delay.SEQUENCE, stop_ns=13.0):
    """A wave of an ideal decoder whose outputs cross VR05 a set delay after q crosses the governing reference.

    `late` = (transition index, output, extra ps) delays one edge more, `stuck` names an output that
    never switches, `offset` moves the input levels away from their nominal places.
    """
    edges = {"b1": [], "b0": []}
    for index, (before, after) in enumerate(zip(sequence, sequence[1:])):
        start = (delay.START_NS + index * delay.HOLD_NS) * 1e3
        for position, output in enumerate(("b1", "b0")):
            old, new = delay.TABLE[before][position], delay.TABLE[after][position]
            if old == new or output == stuck:
                continue
            reference = REFERENCES[delay.governing(before, after, output)]
            crossing = start + EDGE_PS * (reference - level(before)) / (level(after) - level(before))
            extra = late[2] if late and late[:2] == (index, output) else 0.0
            centre = crossing + (rise_ps if new else fall_ps) + extra
            edges[output].append((centre - OUTPUT_EDGE_PS / 2, new))
    rows = []
    steps = int(stop_ns * 1e3 / STEP_PS)
    for step in range(steps + 1):
        time = step * STEP_PS
        q = level(sequence[0]) + offset
        for index, (before, after) in enumerate(zip(sequence, sequence[1:])):
            start = (delay.START_NS + index * delay.HOLD_NS) * 1e3
            if time > start:
                q = ramp(time, start, EDGE_PS, level(before) + offset, level(after) + offset)
        outputs = []
        for position, output in enumerate(("b1", "b0")):
            value = delay.TABLE[sequence[0]][position]
            voltage = VR05 + (0.1 if value else -0.1)
            for start, new in edges[output]:
                if time > start:
                    voltage = ramp(time, start, OUTPUT_EDGE_PS, VR05 + (-0.1 if new else 0.1), VR05 + (0.1 if new else -0.1))
            outputs.append(voltage)
        values = [q, *outputs, VR05, VR15, VR25]
        rows.append(" ".join(f"{item:.9e}" for value in values for item in (time * 1e-12, value)))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, "-m", "quad.delay", str(path)], capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout[-400:] + done.stderr)
    return done


def figure(output, name):
    return float(next(line for line in output.splitlines() if line.startswith(f"{name} =")).split("=")[1])


@pytest.mark.parametrize("rise, fall", [(40.0, 60.0), (60.0, 40.0)])
def test_worst_edge_in_either_order(tmp_path, rise, fall):
    done = run(write_wave(tmp_path / "wave.txt", rise, fall))
    assert done.returncode == 0
    assert figure(done.stdout, "delay_max_ps") == pytest.approx(60.0, abs=0.5)
    assert figure(done.stdout, "rise_max_ps") == pytest.approx(rise, abs=0.5)
    assert figure(done.stdout, "fall_max_ps") == pytest.approx(fall, abs=0.5)
    assert figure(done.stdout, "skew_ratio") == pytest.approx(1 / 3, abs=0.01)


@pytest.mark.parametrize("index, output", [(0, "b0"), (11, "b1")])
def test_one_late_edge_sets_the_worst(tmp_path, index, output):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, late=(index, output, 60.0)))
    assert figure(done.stdout, "delay_max_ps") == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("offset, passes", [(0.045, True), (0.055, False), (-0.055, False)])
def test_input_just_past_its_level_tolerance_fails(tmp_path, offset, passes):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, offset=offset))
    assert (done.returncode == 0) == passes


def test_edge_after_the_next_level_fails(tmp_path):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, late=(4, "b1", 1000.0)))
    assert done.returncode == 1
    assert "does not settle" in done.stderr


def test_output_that_never_switches_fails(tmp_path):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, stuck="b0"))
    assert done.returncode == 1
    assert "B0 does not settle" in done.stderr


def test_other_sequence_fails(tmp_path):
    swapped = (0, 2, 0, 1) + delay.SEQUENCE[4:]
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, sequence=swapped))
    assert done.returncode == 1
    assert "the sequence gives" in done.stderr


def test_run_cut_short_fails(tmp_path):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, stop_ns=12.5))
    assert done.returncode == 1
    assert "before the last level" in done.stderr


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    done = run(spice.ROOT / "tests" / "cases" / "delay" / name)
    assert done.returncode == 1
    assert "delay: error" in done.stderr
    assert "delay_max_ps" not in done.stdout
