"""Flat netlist of a cell from xschem's hierarchical one"""

import argparse
import sys
from pathlib import Path

from quad.netcompare import NetlistError, expand, subcircuits


def device_line(name, nets, model, settings):
    return " ".join([name, *nets, model] + [f"{key}={value}" for key, value in settings])


def subckt(text, cell, keep):
    ports, devices = expand(text, cell, keep)
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [device_line(*device) for device in devices]
    return lines + [".ends", ""]


def flat(text, cell, keep=(), source=""):
    """The cell's parts expanded into it, and each kept library cell written once, flat, after it."""
    circuits = subcircuits(text)
    kept = [name for name in keep if name.lower() in circuits and name.lower() != cell.lower()]
    lines = [f"* {cell}, parts expanded; written by python3 -m quad.flatnet from xschem's netlist of {source or cell}", ""]
    lines += subckt(text, cell, kept)
    for name in kept:
        lines += subckt(text, name, kept)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.flatnet",
                                     description="Expand the parts of a cell's xschem netlist into one flat .subckt.")
    parser.add_argument("netlist", help="xschem's hierarchical netlist")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--keep", nargs="*", default=[], help="library cells that stay subcircuits")
    parser.add_argument("--source", default="", help="the schematic, named in the first line")
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        text = flat(path.read_text(), args.cell, args.keep, args.source)
    except NetlistError as error:
        print(f"flatnet: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"flatnet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
