import numpy as np

from measure import MeasureError


def last_crossing(frequency, values, level=0.0):
    """Frequency where values last cross level, interpolated on a log frequency scale."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if len(frequency) < 2 or len(values) != len(frequency):
        raise MeasureError(f"{len(values)} values over {len(frequency)} frequencies cannot cross")
    if not frequency[0] > 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the frequencies must rise from above zero")

    above = values > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not len(changes):
        raise MeasureError(f"the curve never crosses {level:g} between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = changes[-1]
    share = (level - values[index]) / (values[index + 1] - values[index])
    logs = np.log10(frequency[index:index + 2])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def phase_margin(frequency, gain_db, phase_deg):
    """Crossover frequency of a loop gain and its phase margin, 180 degrees plus the phase there."""
    if len(phase_deg) != len(frequency):
        raise MeasureError(f"{len(phase_deg)} phases over {len(frequency)} frequencies")
    crossover = last_crossing(frequency, gain_db)
    phase = np.interp(np.log10(crossover), np.log10(frequency), phase_deg)
    return crossover, float(180 + phase)


def value_at(frequency, values, target):
    """Value of a curve above zero at target, interpolated on log scales, so exact for a power law."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if len(values) != len(frequency) or not len(frequency):
        raise MeasureError(f"{len(values)} values over {len(frequency)} frequencies")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if not np.all(values > 0):
        raise MeasureError("a curve on log scales must stay above zero")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(values))))
