"""Reference excursion measurement"""

import subprocess
import sys

import pytest

import spice

REFERENCES = (2.35, 2.15, 1.95)


def write_refs(path, bumps, rows=500):
    """Three flat references, each with a bump of the given mV in the middle of the run."""
    lines = []
    for step in range(rows):
        time = step * 2e-11
        values = [value + (bump * 1e-3 if rows // 3 < step < rows // 2 else 0.0) for value, bump in zip(REFERENCES, bumps)]
        lines.append(" ".join(f"{item:.9e}" for value in values for item in (time, value)))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, "-m", "quad.excursion", str(path)], capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout + done.stderr)
    return done


def worst(done):
    return float(done.stdout.split("excursion_max_mv =")[1])


@pytest.mark.parametrize("bumps", [(8.0, 0.0, -12.0), (-12.0, 0.0, 8.0)])
def test_largest_move_in_either_order(tmp_path, bumps):
    assert worst(run(write_refs(tmp_path / "refs.txt", bumps))) == pytest.approx(12.0, abs=1e-3)


def test_just_past_ten_millivolts(tmp_path):
    assert worst(run(write_refs(tmp_path / "refs.txt", (0.0, 10.05, 0.0)))) == pytest.approx(10.05, abs=1e-3)


def test_downward_move_counts(tmp_path):
    assert worst(run(write_refs(tmp_path / "refs.txt", (0.0, 0.0, -3.0)))) == pytest.approx(3.0, abs=1e-3)


def test_short_file_fails(tmp_path):
    done = run(write_refs(tmp_path / "refs.txt", (1.0, 1.0, 1.0), rows=20))
    assert done.returncode == 1
    assert "fewer than" in done.stderr


def test_time_going_back_fails(tmp_path):
    path = write_refs(tmp_path / "refs.txt", (1.0, 1.0, 1.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + lines[150:]) + "\n")
    done = run(path)
    assert done.returncode == 1
    assert "does not move forward" in done.stderr


@pytest.mark.parametrize("name", ["garbled.txt", "two_columns.txt", "missing.txt"])
def test_bad_file_fails(name):
    done = run(spice.ROOT / "tests" / "cases" / "excursion" / name)
    assert done.returncode == 1
    assert "excursion: error" in done.stderr
    assert "excursion_max_mv" not in done.stdout
