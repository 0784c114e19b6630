"""QENC2 delays over the 12 level transitions of enc_tran"""

import argparse
import sys

from quad import delay
from quad.wave import WaveError, crossings, read_transient, value_at

COLUMNS = ["v(b1)", "v(b0)", "v(pad)", "v(vr05)"]
NAMES = ("b1", "b0", "pad", "vr05")


def bits(wave, time):
    """The q that B1 and B0 stand for at a point in time, from their sides of VR05."""
    found = []
    for name in ("b1", "b0"):
        offset = value_at(wave["t"], wave[name], time) - value_at(wave["t"], wave["vr05"], time)
        if abs(offset) < delay.STEP_V / 4:
            raise WaveError(f"{name.upper()} stands {offset * 1e3:.0f} mV from VR05 at {time * 1e9:.2f} ns, on no side")
        found.append(1 if offset > 0 else 0)
    return 2 * found[0] + found[1]


def measure(wave):
    """Every delay as (ps, transition, edge), from the last input that moves to the pad's mid-level crossing."""
    time = wave["t"]
    ns = 1e-9
    if time[-1] < (delay.START_NS + (len(delay.SEQUENCE) - 1) * delay.HOLD_NS) * ns:
        raise WaveError(f"the run ends at {time[-1] / ns:.2f} ns, before the last level has settled")

    # The bits must follow the sequence, and the pad must settle on the level that they give
    pad = {"t": time, "q": wave["pad"], "vr05": wave["vr05"]}
    for index, expected in enumerate(delay.SEQUENCE):
        settled = (delay.START_NS + index * delay.HOLD_NS - delay.SETTLE_NS) * ns
        sent = bits(wave, settled)
        if sent != expected:
            raise WaveError(f"the bits give q = {sent} at {settled / ns:.2f} ns, the sequence gives {expected}")
        found = delay.level(pad, settled)
        if found != expected:
            raise WaveError(f"the pad stands at q = {found} at {settled / ns:.2f} ns, the bits give {expected}")

    delays = []
    for index, (before, after) in enumerate(zip(delay.SEQUENCE, delay.SEQUENCE[1:])):
        start = (delay.START_NS + index * delay.HOLD_NS - delay.SETTLE_NS / 2) * ns
        stop = (delay.START_NS + (index + 1) * delay.HOLD_NS - delay.SETTLE_NS / 2) * ns
        name = f"q {before} to {after}"

        # The input edge is the later crossing of VR05 among the bits that change
        moved = []
        for position, bit in enumerate(("b1", "b0")):
            if delay.TABLE[before][position] != delay.TABLE[after][position]:
                found = crossings(time, [a - b for a, b in zip(wave[bit], wave["vr05"])], 0.0, start, stop)
                if not found:
                    raise WaveError(f"{name}: {bit.upper()} never crosses VR05")
                moved.append(found[0])
        edge = max(moved)

        # The output edge is the pad's last crossing of the middle of its two settled levels
        old, new = value_at(time, wave["pad"], start), value_at(time, wave["pad"], stop)
        middle = (old + new) / 2
        found = crossings(time, wave["pad"], middle, start, stop)
        if not found:
            raise WaveError(f"{name}: the pad never crosses the middle of its levels")
        delays.append(((found[-1] - edge) * 1e12, name, "rising" if new > old else "falling"))
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.encdelay",
                                     description="Delays of QENC2 over the 12 level transitions of enc_tran.")
    parser.add_argument("wave", help="wrdata file with " + " ".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        found = read_transient(args.wave, COLUMNS)
        wave = {name: found[column] for name, column in zip(NAMES, COLUMNS)}
        wave["t"] = found["scale"]
        delays = measure(wave)
    except WaveError as error:
        print(f"encdelay: error: {error}", file=sys.stderr)
        return 1
    worst = max(delays)
    rising = max(item for item in delays if item[2] == "rising")
    falling = max(item for item in delays if item[2] == "falling")
    for value, name, edge in delays:
        print(f"encdelay: {name}, pad {edge} after {value:.1f} ps")
    print(f"encdelay: worst {worst[0]:.1f} ps, {worst[1]}, pad {worst[2]}")
    print(f"delay_max_ps = {worst[0]:.2f}")
    print(f"rise_max_ps = {rising[0]:.2f}")
    print(f"fall_max_ps = {falling[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
