import argparse
import math
import os
import sys
from pathlib import Path

from measure import MeasureError


def parser(description):
    """Command-line parser of a post script."""
    return argparse.ArgumentParser(prog=f"python3 -m {_module()}", description=description)


def options(description, periods=None):
    """Command line of a post script, with --periods where a default is given."""
    arguments = parser(description)
    if periods is not None:
        arguments.add_argument("--periods", type=int, default=periods, metavar="N",
                               help=f"whole periods of fdrive at the end of the record (default {periods})")
    return arguments.parse_args()


def folder():
    """Run folder of the deck."""
    return Path(environment("SIGNOFF_DIR"))


def frequency():
    """Drive frequency in Hz."""
    text = environment("SIGNOFF_FDRIVE")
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
        sys.exit(f"{_module()}: {error}")


def environment(name):
    """A variable that signoff sets for the script, which must not be empty."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def _module():
    main = sys.modules["__main__"]
    spec = getattr(main, "__spec__", None)
    return spec.name if spec else Path(sys.argv[0]).stem
