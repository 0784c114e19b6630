"""Loop check of decoded bits against the sent symbols"""

import argparse
import bisect
import sys
from dataclasses import dataclass
from pathlib import Path

from quad import prbs
from quad.wave import WaveError, read_transient

COLUMNS = ["v(b1)", "v(b0)", "v(vr05)"]
PHASES = 16
MAX_LATENCY = 8
FIRST = 8
MIN_EYE_UI = 0.5


class LoopError(Exception):
    pass


@dataclass
class Result:
    errors: int
    eye_ui: float
    latency_symbols: float
    passed: bool
    phase_errors: list


def _sampler(time, signal, reference):
    """A function giving the bit that the signal holds against the reference at a point in time."""
    difference = [value - level for value, level in zip(signal, reference)]
    last = len(time) - 2

    def sample(point):
        index = min(max(bisect.bisect_right(time, point) - 1, 0), last)
        share = (point - time[index]) / (time[index + 1] - time[index])
        return 1 if difference[index] + share * (difference[index + 1] - difference[index]) > 0 else 0

    return sample


def _check_arguments(symbols, rate_gbaud, start_ns):
    if not symbols:
        raise LoopError("no symbols to compare")
    if len(symbols) < FIRST + 1:
        raise LoopError(f"{len(symbols)} symbols leave none to compare after the first {FIRST}")
    if any(len(symbol) != 2 or any(bit not in (0, 1) for bit in symbol) for symbol in symbols):
        raise LoopError("every symbol must be a pair (b1, b0) of 0 and 1")
    if not isinstance(rate_gbaud, (int, float)) or not rate_gbaud > 0:
        raise LoopError(f"the rate must be above 0 Gbaud, not {rate_gbaud!r}")
    if not isinstance(start_ns, (int, float)) or not start_ns >= 0:
        raise LoopError(f"the start must be a time from 0 ns up, not {start_ns!r}")


def check(wave, symbols, rate_gbaud, start_ns):
    """Bit errors at every sampling delay, and the widest error-free window among them.

    `wave` is a wrdata path or the dict read_transient returns for COLUMNS.
    """
    symbols = [tuple(symbol) for symbol in symbols]
    _check_arguments(symbols, rate_gbaud, start_ns)
    if isinstance(wave, (str, Path)):
        wave = read_transient(wave, COLUMNS)
    time = wave["scale"]
    step = 1e-9 / rate_gbaud / PHASES
    start = start_ns * 1e-9
    delays = PHASES * (MAX_LATENCY + 1)

    # Refuse a run that misses any sampling instant rather than compare fewer symbols
    earliest = start + FIRST * PHASES * step
    latest = start + (PHASES * (len(symbols) - 1) + delays - 1) * step
    slack = step * 1e-6
    if time[0] > earliest + slack:
        raise WaveError(f"the run starts at {time[0] * 1e9:.3f} ns, after the first sampling instant "
                        f"at {earliest * 1e9:.3f} ns")
    if time[-1] < latest - slack:
        raise WaveError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last sampling instant "
                        f"at {latest * 1e9:.3f} ns")

    # Count wrong bits at every delay
    b1 = _sampler(time, wave["v(b1)"], wave["v(vr05)"])
    b0 = _sampler(time, wave["v(b0)"], wave["v(vr05)"])
    phase_errors = []
    for delay in range(delays):
        wrong = 0
        for index in range(FIRST, len(symbols)):
            point = min(start + (PHASES * index + delay) * step, time[-1])
            sent = symbols[index]
            wrong += (b1(point) != sent[0]) + (b0(point) != sent[1])
        phase_errors.append(wrong)

    # Find the longest run of error-free delays, the earlier one on a tie
    length, first = 0, 0
    run = 0
    for delay, wrong in enumerate(phase_errors):
        run = run + 1 if wrong == 0 else 0
        if run > length:
            length, first = run, delay - run + 1

    if not length:
        fewest = min(phase_errors)
        best = phase_errors.index(fewest)
        return Result(fewest, 0.0, best / PHASES, False, phase_errors)
    centre = first + (length - 1) // 2
    errors = phase_errors[centre]
    eye_ui = length / PHASES
    latency = (first + (length - 1) / 2) / PHASES
    return Result(errors, eye_ui, latency, errors == 0 and eye_ui >= MIN_EYE_UI, phase_errors)


def _seed(text):
    try:
        return int(text, 0)
    except ValueError:
        raise LoopError(f"--seed must be a whole number, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.loopcheck",
                                     description="Decoded bits of a transient against the PRBS7 symbols sent.")
    parser.add_argument("wave", help="wrdata file with " + " ".join(COLUMNS))
    parser.add_argument("--rate", type=float, required=True, help="symbol rate in Gbaud")
    parser.add_argument("--start", type=float, required=True, help="time in ns at which symbol 0 is sent")
    parser.add_argument("--symbols", type=int, required=True, help="number of symbols sent")
    parser.add_argument("--seed", default=str(prbs.SEED), help="PRBS7 seed (0x7F by default)")
    args = parser.parse_args(argv)
    try:
        sent = prbs.symbols(args.symbols, _seed(args.seed))
        result = check(args.wave, sent, args.rate, args.start)
    except (WaveError, LoopError, prbs.PrbsError) as error:
        print(f"loopcheck: error: {error}", file=sys.stderr)
        return 1

    for latency in range(MAX_LATENCY + 1):
        counts = result.phase_errors[PHASES * latency:PHASES * (latency + 1)]
        print(f"loopcheck: latency {latency}, errors per 1/{PHASES} symbol: " + " ".join(str(count) for count in counts))
    compared = args.symbols - FIRST
    if result.eye_ui:
        print(f"loopcheck: {args.rate:g} Gbaud, {compared} symbols, error-free over {result.eye_ui:.4f} UI "
              f"centred at {result.latency_symbols:.4f} symbols")
    else:
        print(f"loopcheck: {args.rate:g} Gbaud, {compared} symbols, no error-free delay, "
              f"fewest errors {result.errors} at {result.latency_symbols:.4f} symbols")
    print(f"errors = {result.errors}")
    print(f"eye_ui = {result.eye_ui:.4f}")
    print(f"latency_symbols = {result.latency_symbols:.4f}")
    print(f"passed = {int(result.passed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
