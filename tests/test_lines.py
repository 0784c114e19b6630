"""Spread of QREF's reference currents"""

import subprocess
import sys

import pytest

import spice


def write_lines(path, changes=None, drop=None, extra=""):
    rows = ["* IREF line currents in uA"]
    for index in range(16):
        if index != drop:
            rows.append(f"IREF{index} {25.0 * (1 + (changes or {}).get(index, 0.0)):.6f}")
    path.write_text("\n".join(rows) + "\n" + extra)
    return path


def run(path):
    done = subprocess.run([sys.executable, "-m", "quad.lines", str(path)], capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout + done.stderr)
    return done


def figure(done, name):
    return float(done.stdout.split(f"{name} =")[1].split()[0])


def test_equal_lines_have_no_spread(tmp_path):
    assert figure(run(write_lines(tmp_path / "lines.txt")), "iref_spread_pct") == 0.0


@pytest.mark.parametrize("low", [-0.009, -0.011])
def test_weak_line_either_side_of_one_percent(tmp_path, low):
    done = run(write_lines(tmp_path / "lines.txt", {12: low}))
    assert figure(done, "iref_spread_pct") == pytest.approx(-low * 100, abs=1e-3)
    assert "weakest IREF12" in done.stdout


@pytest.mark.parametrize("changes", [{0: -0.02, 15: 0.02}, {0: 0.02, 15: -0.02}])
def test_weakest_and_strongest_in_either_order(tmp_path, changes):
    done = run(write_lines(tmp_path / "lines.txt", changes))
    assert figure(done, "iref_spread_pct") == pytest.approx(100 * 0.04 / 1.02, abs=1e-3)
    assert figure(done, "iref_min_ua") == pytest.approx(24.5)
    assert figure(done, "iref_max_ua") == pytest.approx(25.5)


def test_dead_line_gives_the_whole_spread(tmp_path):
    assert figure(run(write_lines(tmp_path / "lines.txt", {12: -1.0})), "iref_spread_pct") == pytest.approx(100.0)


def test_missing_line_fails(tmp_path):
    done = run(write_lines(tmp_path / "lines.txt", drop=7))
    assert done.returncode == 1
    assert "IREF7" in done.stderr


def test_line_given_twice_fails(tmp_path):
    done = run(write_lines(tmp_path / "lines.txt", extra="IREF3 25.0\n"))
    assert done.returncode == 1
    assert "twice" in done.stderr


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    done = run(spice.ROOT / "tests" / "cases" / "lines" / name)
    assert done.returncode == 1
    assert "lines: error" in done.stderr
    assert "iref_spread_pct" not in done.stdout
