"""Highest PRBS7 rate of QENC2 or QDEC2 alone"""

import argparse
import sys
from pathlib import Path

from quad import channel, loop, loopcheck, prbs, rates
from quad.wave import WaveError

STEP_V = 0.2
LINES = " ".join(f"IREF{k}" for k in range(16))
REFERENCE = ["VCC VCC 0 {vdd}", f"XREF VCC 0 VR05 VR15 VR25 {LINES} QREF"]


def header(run):
    """The sign-off run's own deck up to its cells, so a new deck simulates the same corner and netlists."""
    path = Path(run) / "run.sp"
    if not path.is_file():
        raise loop.LoopError(f"no run.sp in {run}")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            # Point at the run's cells, since each rung runs in a folder of its own
            return lines[:index] + [f".include {(Path(run) / 'cells.spice').resolve()}"]
    raise loop.LoopError(f"{path} does not include cells.spice")


def decoder_body(symbols, rate_gbaud):
    """QDEC2 on its QREF, its input stepping between the four levels half a step around the references.

    Each step takes 20 % of a symbol, as the PRBS source's edges do."""
    levels = [STEP_V / 2 - STEP_V * (2 * b1 + b0) for b1, b0 in symbols]
    points = prbs.pwl_levels(levels, rate_gbaud, loop.START_NS)
    lines = REFERENCE + [f"XLOAD{k} IREF{k} 0 iref_load" for k in range(1, 16)]
    lines += [f"VPAT PAT 0 PWL({points})", "BQ Q 0 V = V(VR05) + V(PAT)",
              f"XDEC VCC 0 Q B1 B0 IREF0 VR05 VR15 VR25 {LINES} QDEC2", "CB1 B1 0 10f", "CB0 B0 0 10f"]
    return lines, ["v(b1)", "v(b0)", "v(vr05)"]


def encoder_body(symbols, rate_gbaud):
    """QENC2 through QTERM onto the kit's analog pad, read there by ideal slicers against the references."""
    lines = REFERENCE + [f"XLOAD{k} IREF{k} 0 iref_load" for k in range(1, 16)]
    lines += loop.stimulus("", "VR05", symbols, rate_gbaud, "B1", "B0")
    lines += [f"XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 {LINES} QENC2", "XTERM LINE PAD VCC 0 QTERM",
              f"VDD VDD 0 {loop.VDD_CORE:g}", *channel.SUBSTRATE, f".include {loop.kit_io_netlist()}",
              *channel.pad("PAD", "PAD", "VCC", "VDD")]

    # Slice the pad: b1 below VR15, b0 for an odd count of references passed, each a 10 mV wide tanh
    lines += ["BB1 B1I 0 V = V(VR05) + 0.1 * tanh((V(VR15) - V(PAD)) / 0.01)",
              "BB0 B0I 0 V = V(VR05) + 0.1 * tanh((V(VR05) - V(PAD)) / 0.01) * tanh((V(VR15) - V(PAD)) / 0.01)"
              " * tanh((V(VR25) - V(PAD)) / 0.01)"]
    return lines, ["v(b1i)", "v(b0i)", "v(vr05)"]


def deck(head, body, columns, rate_gbaud, options=()):
    symbol_ns = 1.0 / rate_gbaud
    stop_ns = loop.START_NS + (loop.SYMBOLS + loopcheck.MAX_LATENCY + 1) * symbol_ns
    lines = list(head) + [".include $ROOT/benches/iref_load.spice"] + body
    lines += [".control", "option klu", *options, "set num_threads=1",
              f"tran {symbol_ns / 200:.4g}n {stop_ns:.4g}n 0 {symbol_ns / loop.STEPS_A_SYMBOL:.4g}n",
              f"wrdata wave.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines).replace("$ROOT", str(Path.cwd())) + "\n"


# With the default reltol, either cell alone can stop at ss with 'Timestep too small' in QREF's QR25 at
# 0.5 Gbaud, on a quiet line. A tighter reltol runs through, and quad/loop.py runs a deck that still stops
# (QENC2's QLIM at 190 ns, with QTERM at 38.5 Ohm) again with Gear integration.
BODIES = {"dec": (decoder_body, ["option reltol=1e-4"]), "enc": (encoder_body, ["option reltol=1e-4"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.cellrate",
                                     description="Rate ladder of QENC2 or QDEC2 alone, from a sign-off run's folder.")
    parser.add_argument("cell", choices=sorted(BODIES), help="dec for QDEC2, enc for QENC2 with QTERM")
    parser.add_argument("run", help="the run folder of the bench, with run.sp and cells.spice")
    args = parser.parse_args(argv)
    try:
        head = header(args.run)
        symbols = prbs.symbols(loop.SYMBOLS)

        def passes(rate):
            build, options = BODIES[args.cell]
            body, columns = build(symbols, rate)
            folder = Path(args.run) / f"rate_{rate:g}".replace(".", "p")
            loop.simulate(folder, deck(head, body, columns, rate, options))
            result = loopcheck.check(folder / "wave.txt", symbols, rate, loop.START_NS)
            print(f"cellrate: {args.cell} at {rate:g} Gbaud: {result.errors} errors, eye {result.eye_ui:.4f} UI")
            return result.passed

        highest, runs = rates.search(passes)
    except (loop.LoopError, WaveError, loopcheck.LoopError, prbs.PrbsError, rates.RateError) as error:
        print(f"cellrate: error: {error}", file=sys.stderr)
        return 1
    print("cellrate: ladder " + ", ".join(f"{rate:g} Gbaud {'passes' if passed else 'fails'}" for rate, passed in runs))
    print(f"rate_max_gbaud = {highest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
