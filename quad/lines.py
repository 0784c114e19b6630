"""Spread of QREF's sixteen reference currents"""

import argparse
import math
import re
import sys
from pathlib import Path

LINES = 16
ROW = re.compile(r"^IREF(\d+)\s+(\S+)$")


class LinesError(Exception):
    pass


def read_lines(path):
    """The current of each IREF line in uA, from rows of 'IREFk value'."""
    path = Path(path)
    if not path.is_file():
        raise LinesError(f"{path} does not exist")
    currents = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = ROW.match(text)
        if match is None:
            raise LinesError(f"{path}:{number}: not a row of 'IREFk value': {text[:60]}")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LinesError(f"{path}:{number}: IREF{match[1]} has no number")
        index = int(match[1])
        if index >= LINES or index in currents:
            raise LinesError(f"{path}:{number}: IREF{index} is out of range or given twice")
        currents[index] = value
    missing = [f"IREF{index}" for index in range(LINES) if index not in currents]
    if missing:
        raise LinesError(f"{path} has no current for {', '.join(missing)}")
    return currents


def spread(currents):
    """Smallest and largest line, and their difference as a share of the largest in %."""
    weakest = min(currents, key=lambda index: (currents[index], index))
    strongest = max(currents, key=lambda index: (currents[index], -index))
    largest = currents[strongest]
    if largest <= 0:
        raise LinesError("no IREF line carries current")
    return weakest, strongest, 100.0 * (largest - currents[weakest]) / largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.lines",
                                     description="Smallest, largest and spread of QREF's sixteen IREF currents.")
    parser.add_argument("currents", help="file of 'IREFk value' rows, value in uA")
    args = parser.parse_args(argv)
    try:
        currents = read_lines(args.currents)
        weakest, strongest, share = spread(currents)
    except LinesError as error:
        print(f"lines: error: {error}", file=sys.stderr)
        return 1
    print(f"lines: weakest IREF{weakest}, strongest IREF{strongest}")
    print(f"iref_min_ua = {currents[weakest]:.4f}")
    print(f"iref_max_ua = {currents[strongest]:.4f}")
    print(f"iref_spread_pct = {share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
