import argparse
import math
import os
import sys
from pathlib import Path

from measure import MeasureError


def options(description, periods=None):
    """Command line of a post script, with --periods where a default is given."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{Path(sys.argv[0]).stem}", description=description)
    if periods is not None:
        parser.add_argument("--periods", type=int, default=periods, metavar="N",
                            help=f"whole periods of fdrive at the end of the record (default {periods})")
    return parser.parse_args()


def folder():
    """Run folder of the deck."""
    return Path(_environment("SIGNOFF_DIR"))


def frequency():
    """Drive frequency in Hz."""
    text = _environment("SIGNOFF_FDRIVE")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FDRIVE '{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"SIGNOFF_FDRIVE {text} is not a frequency")
    return value


def report(figures, notes=()):
    """Print every figure as 'name = number', once all of them are finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def guard(main):
    """Run main, turning an unusable input into a message and exit status 1."""
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"measure.{Path(sys.argv[0]).stem}: {error}")


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value
