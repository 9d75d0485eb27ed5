import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.files import read_csv, read_sweep
from measure.sweep import last_crossing, phase_margin, value_at

CASES = Path(__file__).resolve().parent / "cases"
MODEL = ["delta_c_ff", "demod_mv", "transistor_mv"]


# CROSSINGS AND MARGINS

def two_poles(frequency, unity=1e6, second=1e6):
    loop = unity / (1j * frequency) / (1 + 1j * frequency / second)
    return 20 * np.log10(abs(loop)), np.degrees(np.angle(loop))


def test_integrator_crosses_at_its_unity_frequency():
    frequency = 10 ** np.linspace(2, 7, 101)
    gain_db, phase_deg = two_poles(frequency, second=1e12)
    crossover, margin = phase_margin(frequency, gain_db, phase_deg)
    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-3)


def test_two_equal_poles_leave_52_degrees():
    # |T| = 1 where x^2 (1 + x^2) = 1, x = f/fu
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    wave = read_sweep(CASES / "sweep.wave", ["dm_db", "dm_phase_deg"])
    crossover, margin = phase_margin(wave["frequency"], wave["dm_db"], wave["dm_phase_deg"])
    assert crossover == pytest.approx(x * 1e6, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(x)), abs=0.1)


@pytest.mark.parametrize("levels, expected", [([1.0, -1.0, 1.0, -1.0], 1e4), ([-1.0, 1.0, -1.0, 1.0], 1e4)])
def test_last_crossing_is_the_highest(levels, expected):
    frequency = np.array([1e3, 2e3, 5e3, 1e4 ** 2 / 5e3])
    assert last_crossing(frequency, levels) == pytest.approx(expected, rel=1e-9)


def test_crossing_of_another_level():
    frequency = np.array([1e3, 1e5])
    assert last_crossing(frequency, [20.0, -20.0], level=10.0) == pytest.approx(10 ** 3.5, rel=1e-9)


@pytest.mark.parametrize("frequency, values, message", [
    ([1e3, 1e4, 1e5], [3.0, 2.0, 1.0], "never crosses"),
    ([1e3, 1e4, 1e5], [-3.0, -2.0, -1.0], "never crosses"),
    ([1e3, 1e5, 1e4], [3.0, -2.0, -1.0], "must rise"),
    ([0.0, 1e4, 1e5], [3.0, -2.0, -1.0], "must rise"),
    ([1e3, 1e4, 1e5], [3.0, -2.0], "cannot cross"),
    ([1e3], [3.0], "cannot cross"),
])
def test_last_crossing_rejects(frequency, values, message):
    with pytest.raises(MeasureError, match=message):
        last_crossing(frequency, values)


def test_phase_margin_needs_a_phase_at_every_frequency():
    with pytest.raises(MeasureError, match="2 phases over 3 frequencies"):
        phase_margin([1e3, 1e4, 1e5], [3.0, -2.0, -3.0], [-90.0, -100.0])


# SWEEP FILES

def test_read_sweep_takes_a_log_scale():
    wave = read_sweep(CASES / "sweep.wave", ["dm_db"])
    assert list(wave) == ["frequency", "dm_db", "dm_phase_deg"]
    assert wave["frequency"][[0, 20, -1]] == pytest.approx([1e2, 1e3, 1e7], rel=1e-12)
    assert wave["dm_db"][0] == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("falling.wave", "frequency must rise from above zero"),
    ("zero.wave", "frequency must rise from above zero"),
    ("garbled.wave", "the header must start with frequency"),
    ("absent.wave", "missing"),
    ("empty.wave", "empty"),
])
def test_read_sweep_rejects(case, message):
    with pytest.raises(MeasureError, match=message):
        read_sweep(CASES / case, ["dm_db"])


def test_read_sweep_needs_its_columns():
    with pytest.raises(MeasureError, match="column cm_db missing"):
        read_sweep(CASES / "sweep.wave", ["dm_db", "cm_db"])


# CSV FILES

def test_read_csv_leaves_blank_transistor_points_out():
    table = read_csv(CASES / "sweep.csv", MODEL, blank=["transistor_mv"])
    assert table["delta_c_ff"] == pytest.approx([1, 2, 5, 10, 20, 50, 100, 200, 500])
    assert table["demod_mv"] == pytest.approx(1.39 * table["delta_c_ff"])
    points = ~np.isnan(table["transistor_mv"])
    assert list(table["delta_c_ff"][points]) == [1, 10, 100]
    assert table["transistor_mv"][points] == pytest.approx([1.4, 14, 140])


@pytest.mark.parametrize("case, message", [
    ("header.csv", "the header must be 'delta_c_ff,demod_mv,transistor_mv', found 'delta_c_ff,demod_mv'"),
    ("blank.csv", "line 2: demod_mv is blank"),
    ("garbled.csv", "line 4: '6.9.5' is not a number"),
    ("fields.csv", "line 4: 4 fields under 3 columns"),
    ("title.csv", "no rows under the header"),
    ("empty.values", "empty"),
    ("absent.csv", "absent.csv: missing"),
])
def test_read_csv_rejects(case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_csv(CASES / case, MODEL, blank=["transistor_mv"])


# SPOT VALUES

def test_value_at_is_exact_for_a_power_law():
    frequency = 10 ** np.linspace(2, 7, 101)
    values = 3e-4 * frequency ** -1.5
    assert value_at(frequency, values, 28.3e3) == pytest.approx(3e-4 * 28.3e3 ** -1.5, rel=1e-9)
    assert value_at(frequency, values, 100.0) == pytest.approx(3e-4 * 100.0 ** -1.5, rel=1e-12)


@pytest.mark.parametrize("frequency, values, target, message", [
    ([1e3, 1e4], [1.0, 2.0], 2e4, "outside the sweep"),
    ([1e3, 1e4], [1.0, 2.0], 5e2, "outside the sweep"),
    ([1e3, 1e4], [1.0, 0.0], 5e3, "above zero"),
    ([1e3, 1e4], [1.0], 5e3, "1 values over 2 frequencies"),
])
def test_value_at_rejects(frequency, values, target, message):
    with pytest.raises(MeasureError, match=message):
        value_at(frequency, values, target)
