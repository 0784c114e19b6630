"""Rate search over the ladder"""

import pytest

from quad import rates


def runner(failing):
    """A run that fails at the given rates and records every rate it is asked for."""
    asked = []

    def run(rate):
        asked.append(rate)
        print(f"running {rate} Gbaud")
        return rate not in failing

    return run, asked


def test_top_rung_fails():
    run, asked = runner({8.0})
    highest, runs = rates.search(run)
    assert highest == 6.4
    assert runs == [(rate, rate != 8.0) for rate in rates.LADDER]
    assert asked == list(rates.LADDER)


def test_middle_rung_fails():
    run, asked = runner({3.2})
    highest, runs = rates.search(run)
    assert highest == 2.5
    assert runs[-1] == (3.2, False)
    assert asked == [0.5, 1.0, 1.6, 2.0, 2.5, 3.2]


def test_all_pass():
    run, asked = runner(set())
    highest, runs = rates.search(run)
    assert highest == 8.0
    assert all(passed for _, passed in runs)
    assert len(runs) == len(rates.LADDER)


def test_first_rung_fails():
    run, asked = runner({0.5})
    highest, runs = rates.search(run)
    assert highest == 0.0
    assert runs == [(0.5, False)]
    assert asked == [0.5]


def test_pass_above_a_failure_is_never_run():
    run, asked = runner({2.0, 2.5, 3.2, 4.0, 6.4, 8.0})
    highest, runs = rates.search(run)
    assert highest == 1.6
    assert runs == [(0.5, True), (1.0, True), (1.6, True), (2.0, False)]
    assert 5.0 not in asked


@pytest.mark.parametrize("ladder", [(), (1.0, 0.5), (1.0, 1.0)])
def test_ladder_must_climb(ladder):
    run, asked = runner(set())
    with pytest.raises(rates.RateError):
        rates.search(run, ladder)
    assert asked == []
