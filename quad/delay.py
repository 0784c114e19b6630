"""QDEC2 delays over the 12 level transitions"""

import argparse
import sys

from quad.wave import WaveError, crossings, read_transient, value_at

COLUMNS = ["v(q)", "v(b1)", "v(b0)", "v(vr05)", "v(vr15)", "v(vr25)"]

# Input sequence of dec_tran: every ordered pair of levels once
SEQUENCE = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)
START_NS = 1.0
HOLD_NS = 1.0
STEP_V = 0.200
LEVEL_TOLERANCE_V = 0.05
SETTLE_NS = 0.1

# Table 1 of the paper, per q: b1, b0
TABLE = {0: (0, 0), 1: (0, 1), 2: (1, 0), 3: (1, 1)}
THRESHOLDS = {"vr05": 0.5, "vr15": 1.5, "vr25": 2.5}


def level(wave, time):
    """The q that the input stands at, from its distance to VR05."""
    offset = value_at(wave["t"], wave["q"], time) - value_at(wave["t"], wave["vr05"], time)
    nearest = min(range(4), key=lambda q: abs(offset - (STEP_V / 2 - q * STEP_V)))
    if abs(offset - (STEP_V / 2 - nearest * STEP_V)) > LEVEL_TOLERANCE_V:
        raise WaveError(f"the input stands {offset * 1e3:.0f} mV from VR05 at {time * 1e9:.2f} ns, on no level")
    return nearest


def governing(before, after, output):
    """The reference whose crossing by q sets the output's final value."""
    if output == "b1":
        return "vr15"
    passed = [name for name, threshold in THRESHOLDS.items() if min(before, after) < threshold < max(before, after)]
    return passed[-1] if after > before else passed[0]


def measure(wave):
    """Every delay as (ps, transition, output, edge), checking the input against SEQUENCE."""
    time = wave["t"]
    ns = 1e-9
    if time[-1] < (START_NS + (len(SEQUENCE) - 1) * HOLD_NS) * ns:
        raise WaveError(f"the run ends at {time[-1] / ns:.2f} ns, before the last level has settled")

    # Check that the input follows the sequence the delays are read against
    for index, expected in enumerate(SEQUENCE):
        settled = (START_NS + index * HOLD_NS - SETTLE_NS) * ns
        found = level(wave, settled)
        if found != expected:
            raise WaveError(f"the input stands at q = {found} at {settled / ns:.2f} ns, the sequence gives {expected}")

    delays = []
    for index, (before, after) in enumerate(zip(SEQUENCE, SEQUENCE[1:])):
        start = (START_NS + index * HOLD_NS - SETTLE_NS / 2) * ns
        stop = (START_NS + (index + 1) * HOLD_NS - SETTLE_NS / 2) * ns
        for position, output in enumerate(("b1", "b0")):
            old, new = TABLE[before][position], TABLE[after][position]
            if old == new:
                continue
            reference = governing(before, after, output)
            threshold = crossings(time, [a - b for a, b in zip(wave["q"], wave[reference])], 0.0, start, stop)
            edges = crossings(time, [a - b for a, b in zip(wave[output], wave["vr05"])], 0.0, start, stop)
            name = f"q {before} to {after}"
            if not threshold:
                raise WaveError(f"{name}: q never crosses {reference.upper()}")
            settled = value_at(time, wave[output], stop) - value_at(time, wave["vr05"], stop)
            if not edges or (settled > 0) != bool(new):
                raise WaveError(f"{name}: {output.upper()} does not settle to {new}")
            delays.append(((edges[-1] - threshold[0]) * 1e12, name, output.upper(), "rising" if new else "falling"))
    return delays


def figures(delays):
    worst = max(delays)
    rising = max(delay for delay in delays if delay[3] == "rising")
    falling = max(delay for delay in delays if delay[3] == "falling")
    skew = abs(rising[0] - falling[0]) / max(rising[0], falling[0])
    return worst, rising, falling, skew


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.delay",
                                     description="Delays of QDEC2 over the 12 level transitions of dec_tran.")
    parser.add_argument("wave", help="wrdata file with " + " ".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        found = read_transient(args.wave, COLUMNS)
        wave = {name: found[column] for name, column in zip(("q", "b1", "b0", "vr05", "vr15", "vr25"), COLUMNS)}
        wave["t"] = found["scale"]
        delays = measure(wave)
        worst, rising, falling, skew = figures(delays)
    except WaveError as error:
        print(f"delay: error: {error}", file=sys.stderr)
        return 1
    for delay, name, output, edge in delays:
        print(f"delay: {name}, {output} {edge} after {delay:.1f} ps")
    print(f"delay: worst {worst[0]:.1f} ps, {worst[1]}, {worst[2]} {worst[3]}")
    print(f"delay_max_ps = {worst[0]:.2f}")
    print(f"rise_max_ps = {rising[0]:.2f}")
    print(f"fall_max_ps = {falling[0]:.2f}")
    print(f"skew_ratio = {skew:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
