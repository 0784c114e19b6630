"""Highest passing symbol rate"""

LADDER = (0.5, 1.0, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.4, 8.0)


class RateError(Exception):
    pass


def search(run, ladder=LADDER):
    """The highest rate that passes with every rate below it, and the (rate, passed) pairs run.

    The search stops at the first rate that fails, because a pass above it would not count.
    """
    ladder = tuple(ladder)
    if not ladder or any(later <= earlier for earlier, later in zip(ladder, ladder[1:])):
        raise RateError(f"the ladder must climb strictly, not {ladder!r}")

    highest = 0.0
    runs = []
    for rate in ladder:
        passed = bool(run(rate))
        runs.append((rate, passed))
        if not passed:
            break
        highest = rate
    return highest, runs
