"""Switching points of QDEC2 from a DC sweep of q"""

import argparse
import math
import sys

from quad.wave import WaveError, crossings, read_columns, value_at

COLUMNS = ["v(q)", "v(b1)", "v(b0)", "v(xdec.b01)", "v(xdec.b02)", "v(vr05)", "v(vr15)", "v(vr25)"]
OUTPUTS = ("b1", "b0", "b01", "b02")

# References that govern each output's transitions
GOVERNED = {"b1": ("vr15",), "b0": ("vr05", "vr15", "vr25"), "b01": ("vr05",), "b02": ("vr15", "vr25")}

# Table 1 of the paper, per q: b1, b0, b01, b02
TABLE = {0: (0, 0, 0, 1), 1: (0, 1, 1, 1), 2: (1, 0, 1, 0), 3: (1, 1, 1, 1)}

# The inner load nodes carry the paper's negative logic, so their higher voltage is 0
NEGATIVE = {"b01", "b02"}

# Nominal levels stand half a step above VR05 for q = 0 and one step apart below it
STEP_V = 0.200
MIN_POINTS = 10


SweepError = WaveError


def read_sweep(path):
    """The sweep's columns as {name: [values]}, with q moving one way."""
    found = read_columns(path, COLUMNS, MIN_POINTS, header="v(q)")
    names = ["q", "b1", "b0", "b01", "b02", "vr05", "vr15", "vr25"]
    sweep = {name: found[column] for name, column in zip(names, COLUMNS)}
    steps = [b - a for a, b in zip(sweep["q"], sweep["q"][1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise SweepError(f"{path}: q does not move one way through the sweep")
    return sweep


def transitions(q, signal):
    """Each transition as (point at 10 % of the swing, point at 90 %), in sweep order."""
    low, high = min(signal), max(signal)
    swing = high - low
    if swing <= 0:
        return []
    tens = crossings(q, signal, low + 0.1 * swing)
    nineties = crossings(q, signal, low + 0.9 * swing)
    points = sorted([(abs(value - q[0]), value, 10) for value in tens] + [(abs(value - q[0]), value, 90) for value in nineties])
    pairs = []
    pending = None
    for _, value, kind in points:
        if pending is None or pending[1] == kind:
            pending = (value, kind)
            continue
        ten, ninety = (pending[0], value) if pending[1] == 10 else (value, pending[0])
        pairs.append((ten, ninety))
        pending = None
    return pairs


def measure(sweep):
    """switch_offset_max_mv, wrong_outputs, out_margin_min_mv and the worst output, from one sweep."""
    q = sweep["q"]
    middle = len(q) // 2
    references = {name: sweep[name][middle] for name in ("vr05", "vr15", "vr25")}
    worst = (-1.0, "")

    # Offsets between each output's transitions and the references that govern them
    for output in OUTPUTS:
        found = transitions(q, sweep[output])
        if not found:
            raise SweepError(f"{output} never crosses 10 % and 90 % of its swing in the sweep")
        governing = [references[name] for name in GOVERNED[output]]
        for ten, ninety in found:
            nearest = min(governing, key=lambda reference: abs((ten + ninety) / 2 - reference))
            offset = max(abs(ten - nearest), abs(ninety - nearest))
            worst = max(worst, (offset, f"{output} at {(ten + ninety) / 2:.4f} V"))
        for name, reference in zip(GOVERNED[output], governing):
            nearest = min(found, key=lambda pair: abs((pair[0] + pair[1]) / 2 - reference))
            offset = max(abs(nearest[0] - reference), abs(nearest[1] - reference))
            worst = max(worst, (offset, f"{output} against {name}"))

    # Outputs at the four nominal levels against Table 1, and the binary margins
    wrong = 0
    margin = math.inf
    for level, expected in TABLE.items():
        point = references["vr05"] + STEP_V / 2 - level * STEP_V
        for output, value in zip(OUTPUTS, expected):
            signal = sweep[output]
            voltage = value_at(q, signal, point)
            if output in NEGATIVE:
                read = 1 if voltage < (min(signal) + max(signal)) / 2 else 0
            else:
                reference = value_at(q, sweep["vr05"], point)
                read = 1 if voltage > reference else 0
                margin = min(margin, abs(voltage - reference))
            if read != value:
                wrong += 1
                print(f"switching: {output} reads {read} at q = {level}, Table 1 gives {value}")
    return worst[0] * 1e3, wrong, margin * 1e3, worst[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.switching",
                                     description="Switching points and Table 1 check of a QDEC2 DC sweep.")
    parser.add_argument("sweep", help="wrdata file with " + " ".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        offset, wrong, margin, where = measure(read_sweep(args.sweep))
    except SweepError as error:
        print(f"switching: error: {error}", file=sys.stderr)
        return 1
    print(f"switching: worst offset {offset:.1f} mV, {where}")
    print(f"switch_offset_max_mv = {offset:.2f}")
    print(f"wrong_outputs = {wrong}")
    print(f"out_margin_min_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
