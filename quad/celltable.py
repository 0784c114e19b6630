"""Datasheet tables of the cells from a sign-off run"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = {"tt": "tt (3.3 V, 25 °C)", "ss": "ss (3.0 V, 125 °C)"}

# Figure, how several printed values of it combine, and the bench that prints it. The qref bench prints
# QREF's own current first, and then with 0.34 mA drawn from each reference line by ideal sinks.
TABLES = {
    "QENC2": {
        "title": "QENC2 with QTERM: levels at the pad, supply current, delay and highest rate",
        "columns": [("q = 0", "enc_dc", "level0_v", "single", "{:.3f} V"),
                    ("q = 1", "enc_dc", "level1_v", "single", "{:.3f} V"),
                    ("q = 2", "enc_dc", "level2_v", "single", "{:.3f} V"),
                    ("q = 3", "enc_dc", "level3_v", "single", "{:.3f} V"),
                    ("Current", "enc_dc", "icc_ma", "max", "{:.2f} mA"),
                    ("Worst delay", "enc_tran", "delay_max_ps", "max", "{:.1f} ps"),
                    ("Highest rate", "enc_tran", "rate_max_gbaud", "single", "{:g} Gbaud")],
    },
    "QDEC2": {
        "title": "QDEC2: references it reads, switching, supply current, delay and highest rate",
        "columns": [("VR05", "qref", "vr05_v", "single", "{:.3f} V"),
                    ("VR15", "qref", "vr15_v", "single", "{:.3f} V"),
                    ("VR25", "qref", "vr25_v", "single", "{:.3f} V"),
                    ("Worst switching offset", "dec_dc", "switch_offset_max_mv", "max", "{:.1f} mV"),
                    ("Current", "dec_dc", "icc_ma", "max", "{:.2f} mA"),
                    ("Worst delay", "dec_tran", "delay_max_ps", "max", "{:.1f} ps"),
                    ("Highest rate", "dec_tran", "rate_max_gbaud", "single", "{:g} Gbaud")],
    },
    "QREF": {
        "title": "QREF: references, reference current and supply current",
        "columns": [("VR05", "qref", "vr05_v", "single", "{:.3f} V"),
                    ("VR15", "qref", "vr15_v", "single", "{:.3f} V"),
                    ("VR25", "qref", "vr25_v", "single", "{:.3f} V"),
                    ("Each IREF line", "qref", "iref_ua", "single", "{:.1f} uA"),
                    ("Current, IREF lines loaded", "qref", "icc_ma", "first", "{:.2f} mA")],
    },
    "QTERM": {
        "title": "QTERM: source impedance at the pad, measured with QENC2 in each input state from 10 MHz to 1.25 GHz",
        "columns": [("Least", "qterm_enc", "zout_ohm", "min", "{:.1f} Ohm"),
                    ("Greatest", "qterm_enc", "zout_ohm", "max", "{:.1f} Ohm")],
    },
}
LOGS = ("run.log", "post.log", "command.log")


class TableError(Exception):
    pass


def figures(folder):
    """Every "name = number" line that a bench run printed, as {name: [values]}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no bench run in {folder}")
    found = {}
    read = 0
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        read += 1
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line.strip())
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise TableError(f"{path}: {match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {match[1]} is not finite")
            found.setdefault(match[1], []).append(value)
    if not read:
        raise TableError(f"{folder} holds none of {', '.join(LOGS)}")
    return found


def combine(values, rule, where):
    if rule == "max":
        return max(values)
    if rule == "min":
        return min(values)
    if rule == "first":
        return values[0]
    if len(set(values)) != 1:
        raise TableError(f"{where} was printed {len(values)} times with different values")
    return values[0]


def value(run, bench, corner, name, rule):
    printed = figures(Path(run) / bench / corner)
    if name not in printed:
        raise TableError(f"{bench} at {corner} printed no {name}")
    return combine(printed[name], rule, f"{name} of {bench} at {corner}")


def rst(run):
    """The tables as reStructuredText."""
    lines = [".. Written by python3 -m quad.celltable (make celltables) from the benches of a sign-off run.", ""]
    for table in TABLES.values():
        lines += [f".. list-table:: {table['title']}", "   :header-rows: 1", "",
                  "   * - Corner"]
        lines += [f"     - {heading}" for heading, *_ in table["columns"]]
        for corner, label in CORNERS.items():
            lines.append(f"   * - {label}")
            for _, bench, name, rule, form in table["columns"]:
                lines.append(f"     - {form.format(value(run, bench, corner, name, rule))}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.celltable",
                                     description="Write the datasheet's cell tables from a sign-off run.")
    parser.add_argument("run", help="the run's spec folder, such as build/signoff/central/spec")
    parser.add_argument("--output", required=True, help="the RST file to write")
    args = parser.parse_args(argv)
    try:
        text = rst(args.run)
    except TableError as error:
        print(f"celltable: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"celltable: {len(TABLES)} tables from {args.run} into {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
