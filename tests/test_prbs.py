"""PRBS7 pattern"""

import subprocess
import sys

import pytest

import spice
from quad import prbs

# Register worked by hand from seed 0x7F, state written bit 6 first.
# The output is bit 6, the new bit 0 is bit 6 XOR bit 5.
#
#   step  state    output  new bit
#    1    1111111    1       0
#    2    1111110    1       0
#    3    1111100    1       0
#    4    1111000    1       0
#    5    1110000    1       0
#    6    1100000    1       0
#    7    1000000    1       1
#    8    0000001    0       0
#    9    0000010    0       0
#   10    0000100    0       0
#   11    0001000    0       0
#   12    0010000    0       0
#   13    0100000    0       1
#   14    1000001    1       1
FIRST_14 = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def q(symbol):
    return 2 * symbol[0] + symbol[1]


def test_first_bits_follow_the_register():
    found = prbs.bits(14)
    print("first bits:", found)
    assert found == FIRST_14


def test_period_is_127():
    stream = prbs.bits(3 * 127)
    assert stream[:127] == stream[127:254] == stream[254:]
    repeats = [shift for shift in range(1, 127) if stream[shift:shift + 127] == stream[:127]]
    assert repeats == []
    assert sum(stream[:127]) == 64


@pytest.mark.parametrize("seed", [0x01, 0x55, 0x7F])
def test_every_seed_gives_the_same_cycle(seed):
    cycle = prbs.bits(254)
    found = prbs.bits(127, seed)
    assert any(cycle[shift:shift + 127] == found for shift in range(127))


def test_all_16_transitions_within_127_symbols():
    found = prbs.symbols(127)
    pairs = {(q(a), q(b)) for a, b in zip(found, found[1:])}
    print(f"{len(pairs)} of 16 transitions")
    assert pairs == {(a, b) for a in range(4) for b in range(4)}


def test_symbols_pair_consecutive_bits():
    stream = prbs.bits(20, 0x33)
    assert prbs.symbols(10, 0x33) == [(stream[2 * index], stream[2 * index + 1]) for index in range(10)]


@pytest.mark.parametrize("seed", [0, 128, "a"])
def test_wrong_seed_fails(seed):
    with pytest.raises(prbs.PrbsError, match="seed"):
        prbs.bits(10, seed)


@pytest.mark.parametrize("count", [0, -1, 2.5])
def test_wrong_length_fails(count):
    with pytest.raises(prbs.PrbsError, match="number of bits"):
        prbs.bits(count)
    with pytest.raises(prbs.PrbsError, match="number of symbols"):
        prbs.symbols(count)


def pairs(text):
    words = [float(word) for word in text.split()]
    return list(zip(words[0::2], words[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_pwl_edges_and_levels():
    values = [0, 1, 1, 0, 1, 0, 0, 1]
    rate, start = 2.5, 1.0
    symbol = 1e-9 / rate
    points = pairs(prbs.pwl(values, rate, 2.45, 2.25, start_ns=start))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    # Check the hold before the start and the level in the middle of every symbol
    assert points[0] == (0.0, 2.25)
    assert level_at(points, start * 1e-9 * 0.99) == pytest.approx(2.25)
    for index, value in enumerate(values):
        middle = start * 1e-9 + (index + 0.5) * symbol
        assert level_at(points, middle) == pytest.approx(2.45 if value else 2.25)

    # Check every edge against 20 % of a symbol, starting on the boundary
    edges = [(a, b) for a, b in zip(points, points[1:]) if a[1] != b[1]]
    changes = sum(1 for a, b in zip(values, values[1:]) if a != b)
    print(f"{len(edges)} edges for {changes} changes of level")
    assert len(edges) == changes
    for (t0, _), (t1, _) in edges:
        assert t1 - t0 == pytest.approx(0.2 * symbol, rel=1e-4)
        assert (t0 - start * 1e-9) / symbol == pytest.approx(round((t0 - start * 1e-9) / symbol), abs=1e-4)


@pytest.mark.parametrize("values, rate", [([0, 1, 2], 1.0), ([0, 1], 0.0), ([0, 1], -2.0), ([], 1.0)])
def test_pwl_wrong_input_fails(values, rate):
    with pytest.raises(prbs.PrbsError):
        prbs.pwl(values, rate, 1.0, 0.0)


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "quad.prbs", *arguments], capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout[-200:] + done.stderr)
    return done


def test_cli_prints_symbols():
    done = run("--symbols", "7")
    assert done.returncode == 0
    assert done.stdout.split("\n")[:7] == [f"{b1} {b0}" for b1, b0 in prbs.symbols(7)]


@pytest.mark.parametrize("arguments", [["--symbols", "0"], ["--symbols", "4", "--seed", "128"], ["--symbols", "x"]])
def test_cli_bad_input_fails(arguments):
    done = run(*arguments)
    assert done.returncode == 1
    assert "prbs: error:" in done.stderr
    assert done.stdout == ""
