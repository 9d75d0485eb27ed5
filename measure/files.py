import math
from pathlib import Path

import numpy as np

from measure import MeasureError

UNIFORM_TOLERANCE = 1e-6  # of the step


def read_values(path, names=()):
    """Numbers of a 'name = value' file by name, with every one of names present."""
    values = {}
    for number, line in enumerate(_lines(path), 1):
        where = f"{path} line {number}"
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name.split() != [name]:
            raise MeasureError(f"{where}: cannot parse '{text}'")
        if name in values:
            raise MeasureError(f"{where}: {name} is given twice")
        values[name] = finite_number(value, where)

    if not values:
        raise MeasureError(f"{path}: holds no values")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return values


def read_wave(path, names=(), scale="time"):
    """Columns by name of an ngspice wrdata file (wr_singlescale, wr_vecnames) on a uniform scale."""
    wave = _read_columns(path, names, scale)
    _check_uniform(wave[scale], f"{path}: {scale}")
    return wave


def read_steps(path, names=(), scale="time"):
    """Columns by name of an ngspice wrdata file at the simulator's own time points, which never go back."""
    wave = _read_columns(path, names, scale)
    if not wave[scale][0] >= 0 or not np.all(np.diff(wave[scale]) >= 0):
        raise MeasureError(f"{path}: {scale} must run forward from zero or later")
    return wave


def read_sweep(path, names=(), scale="frequency"):
    """Columns by name of an ngspice wrdata file on a rising scale above zero, such as a log sweep."""
    wave = _read_columns(path, names, scale)
    if not wave[scale][0] > 0 or not np.all(np.diff(wave[scale]) > 0):
        raise MeasureError(f"{path}: {scale} must rise from above zero")
    return wave


def read_csv(path, columns, blank=()):
    """Numeric columns of a CSV file whose header is exactly columns; fields of blank columns may be empty (nan)."""
    header, *rows = [line for line in _lines(path) if line.strip()]
    found = [name.strip() for name in header.split(",")]
    if found != list(columns):
        raise MeasureError(f"{path}: the header must be '{','.join(columns)}', found '{header.strip()}'")
    if not rows:
        raise MeasureError(f"{path}: no rows under the header")

    table = np.empty((len(rows), len(columns)))
    for index, line in enumerate(rows):
        where = f"{path} line {index + 2}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: {len(fields)} fields under {len(columns)} columns")
        for column, (name, field) in enumerate(zip(columns, fields)):
            if not field and name in blank:
                table[index, column] = np.nan
            elif not field:
                raise MeasureError(f"{where}: {name} is blank")
            else:
                table[index, column] = finite_number(field, where)
    return dict(zip(columns, table.T))


# HELPERS

def _read_columns(path, names, scale):
    header, *rows = _lines(path)
    columns = header.split()
    if columns[:1] != [scale]:
        raise MeasureError(f"{path}: the header must start with {scale}, found '{header.strip()}'")
    if len(set(columns)) != len(columns):
        raise MeasureError(f"{path}: repeated column names in '{header.strip()}'")
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: column {', '.join(missing)} missing")

    table = np.empty((len(rows), len(columns)))
    for index, line in enumerate(rows):
        where = f"{path} line {index + 2}"
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: {len(fields)} values under {len(columns)} columns")
        table[index] = [finite_number(field, where) for field in fields]

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to sample")
    return dict(zip(columns, table.T))


def _lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    return text.splitlines()


def finite_number(text, where):
    """text as a finite float, or an error that names where it stands."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not a finite number")
    return value


def _check_uniform(scale, where):
    step = (scale[-1] - scale[0]) / (len(scale) - 1)
    if not step > 0:
        raise MeasureError(f"{where} does not increase")

    # Printed at ngspice's default 9 digits, a step that is not a round number
    # already misses this tolerance, so the decks set numdgt=15 before wrdata.
    deviation = np.max(np.abs(np.diff(scale) - step)) / step
    if deviation > UNIFORM_TOLERANCE:
        raise MeasureError(
            f"{where} is not uniform (steps off by {deviation:.2g} of the step, "
            f"limit {UNIFORM_TOLERANCE:g}): linearize and set numdgt=15 before wrdata")
