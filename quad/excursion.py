"""Largest excursion of the QREF references while decoders switch"""

import argparse
import sys

from quad.wave import WaveError, read_transient

COLUMNS = ["v(vr05)", "v(vr15)", "v(vr25)"]


def measure(found):
    """Each reference's largest distance in mV from its value at time zero, the operating point."""
    excursions = {}
    for column in COLUMNS:
        values = found[column]
        excursions[column[2:-1].upper()] = max(abs(value - values[0]) for value in values) * 1e3
    return excursions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.excursion",
                                     description="Largest excursion of VR05, VR15 and VR25 in a transient run.")
    parser.add_argument("wave", help="wrdata file with " + " ".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        excursions = measure(read_transient(args.wave, COLUMNS))
    except WaveError as error:
        print(f"excursion: error: {error}", file=sys.stderr)
        return 1
    for name, value in excursions.items():
        print(f"excursion: {name} moves by up to {value:.2f} mV")
    worst = max(excursions, key=excursions.get)
    print(f"excursion: worst {worst}")
    print(f"excursion_max_mv = {excursions[worst]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
