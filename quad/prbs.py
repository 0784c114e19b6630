"""PRBS7 test pattern"""

import argparse
import math
import sys

SEED = 0x7F
PERIOD = 127
EDGE_SHARE = 0.2


class PrbsError(Exception):
    pass


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _check_count(count, what):
    if not _whole(count) or count < 1:
        raise PrbsError(f"the number of {what} must be a positive whole number, not {count!r}")


def bits(count, seed=SEED):
    """`count` bits of x^7 + x^6 + 1 from a 7-bit Fibonacci register."""
    _check_count(count, "bits")
    if not _whole(seed) or not 1 <= seed <= PERIOD:
        raise PrbsError(f"the seed must be a whole number from 1 to 127, not {seed!r}")

    # Each step outputs bit 6 of the state, so the seed leaves first, bit 6 first
    state = seed
    found = []
    for _ in range(count):
        found.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return found


def symbols(count, seed=SEED):
    """`count` symbols as (b1, b0), b1 taken from the earlier bit of each pair."""
    _check_count(count, "symbols")
    stream = bits(2 * count, seed)
    return list(zip(stream[0::2], stream[1::2]))


def pwl(values, rate_gbaud, high, low, start_ns=0.0):
    """An ngspice PWL value list for one binary signal, edges taking 20 % of a symbol."""
    if not _number(rate_gbaud) or rate_gbaud <= 0:
        raise PrbsError(f"the rate must be a number above 0 Gbaud, not {rate_gbaud!r}")
    if not _number(start_ns) or start_ns < 0:
        raise PrbsError(f"the start must be a number of ns from 0 up, not {start_ns!r}")
    values = list(values)
    if not values:
        raise PrbsError("no values to write")
    wrong = [value for value in values if value not in (0, 1)]
    if wrong:
        raise PrbsError(f"values must be 0 or 1, found {wrong[0]!r}")

    return pwl_levels([high if value else low for value in values], rate_gbaud, start_ns)


def pwl_levels(levels, rate_gbaud, start_ns=0.0):
    """An ngspice PWL value list that holds one level a symbol, edges taking 20 % of a symbol."""
    symbol = 1e-9 / rate_gbaud
    start = start_ns * 1e-9

    # Hold the first level, then ramp at every boundary where the level changes
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * symbol
            points.append((boundary, levels[index - 1]))
            points.append((boundary + EDGE_SHARE * symbol, levels[index]))
    points.append((start + len(levels) * symbol, levels[-1]))
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _parse(text, what):
    try:
        return int(text, 0)
    except ValueError:
        raise PrbsError(f"{what} must be a whole number, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.prbs",
                                     description="PRBS7 symbols, one per line as b1 b0.")
    parser.add_argument("--symbols", required=True, help="number of symbols")
    parser.add_argument("--seed", default=str(SEED), help="register seed, 1 to 127 (0x7F by default)")
    args = parser.parse_args(argv)
    try:
        found = symbols(_parse(args.symbols, "--symbols"), _parse(args.seed, "--seed"))
    except PrbsError as error:
        print(f"prbs: error: {error}", file=sys.stderr)
        return 1
    for b1, b0 in found:
        print(f"{b1} {b0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
