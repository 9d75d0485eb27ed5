import math
import shutil

import numpy as np
import pytest

from measure import MeasureError
from measure.finder import (KICK, SCHEDULE, SLOW, WAIT, check_count, readout_end_ns, record_edges, schedule_deck,
                            sensor_card)
from model.search import (decay_time, figures, last_periods, largest, period_mean, quadrature_error,
                            ring_amplitudes, ring_at, row_limit, same_edges, valid_after)
from test_finder import schedule_of
from test_measure import CASES, run

SEARCH = CASES / "search"
FDRIVE = 28.3e3
RING = 28439.8
TAU = 11.2e-3


# HELPERS

def decaying(time, amplitude=90.0, tau=TAU, frequency=RING, offset=0.0):
    return offset + amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)


def clock_changes(start, period, count, name="demclk"):
    return [(start + index * period / 2, name, 1 - index % 2) for index in range(2 * count)]


def case(error, ring, find, residual, at=0.8e-3, decay=TAU, done=40.0):
    return {"error_hz": error, "ring_ff": ring, "find_ms": find, "residual_ff": residual, "residual_at_s": at,
            "decay_s": decay, "ring_done_ff": done, "quadrature_deg": quadrature_error(residual, 36.0)}


# LIMITS

def test_row_limit_reads_a_rows_bound():
    assert row_limit(SEARCH / "config.toml", "noise_demod_held") == 237.0
    assert row_limit(SEARCH / "config.toml", "finder_search_residual") == 3.8
    assert row_limit(SEARCH / "config.toml", "finder_search_error", "max") == 1.0


@pytest.mark.parametrize("name, key", [("missing", "max"), ("twice", "max"), ("flagged", "max"),
                                       ("negative", "max"), ("finder_search_error", "min"),
                                       ("noise_demod_held", "min")])
def test_row_limit_needs_one_row_with_a_bound_above_zero(name, key):
    with pytest.raises(MeasureError):
        row_limit(SEARCH / "config.toml", name, key)


def test_row_limit_of_a_garbled_or_missing_file_fails():
    with pytest.raises(MeasureError):
        row_limit(SEARCH / "garbled.toml", "noise_demod_held")
    with pytest.raises(MeasureError):
        row_limit(SEARCH / "absent.toml", "noise_demod_held")


# RECORDS

def test_period_mean_over_whole_periods_off_the_grid():
    time = np.arange(0, 10e-4, 1 / (FDRIVE * 256))
    values = 2e-3 + 0.05 * np.sin(2 * np.pi * FDRIVE * time + 0.3)
    start = 0.3e-3 + 1e-8
    assert period_mean(time, values, start, start + 2 / FDRIVE) == pytest.approx(2e-3, abs=1e-7)
    with pytest.raises(MeasureError):
        period_mean(time, values, 0.9e-3, 1.1e-3)
    with pytest.raises(MeasureError):
        period_mean(time, values, 0.5e-3, 0.5e-3)


def test_last_periods_between_the_last_rising_edges():
    period = 1 / RING
    times, levels = schedule_of(clock_changes(1e-4, period, 6))
    first, last = last_periods(times, levels["demclk"], 1e-4 + 6 * period, 2)
    assert first == pytest.approx(1e-4 + 3 * period)
    assert last == pytest.approx(1e-4 + 5 * period)
    with pytest.raises(MeasureError):
        last_periods(times, levels["demclk"], 1e-4 + 1.5 * period, 2)


def test_ring_at_a_time():
    time = np.arange(0, 2e-3, 1 / (FDRIVE * 256))
    assert ring_at(time, decaying(time), 1e-3, 1 / FDRIVE) == pytest.approx(90 * math.exp(-1e-3 / TAU), rel=2e-3)
    with pytest.raises(MeasureError):
        ring_at(time, decaying(time), 3e-3, 1 / FDRIVE)


def test_decay_of_a_ring_with_an_offset():
    time = np.arange(0, 3e-3, 1 / (FDRIVE * 256))
    middles, amplitudes = ring_amplitudes(time, decaying(time, offset=3.0), 0.1e-3, 2.9e-3)
    assert len(middles) == pytest.approx(2.8e-3 * RING, abs=1.5)
    assert amplitudes[0] == pytest.approx(90 * math.exp(-middles[0] / TAU), rel=1e-3)
    assert decay_time(middles, amplitudes) == pytest.approx(TAU, rel=1e-3)


def test_a_ring_that_grows_or_is_too_short_gives_no_decay():
    time = np.arange(0, 1e-3, 1 / (FDRIVE * 256))
    middles, amplitudes = ring_amplitudes(time, decaying(time, tau=-TAU), 0, 1e-3)
    with pytest.raises(MeasureError):
        decay_time(middles, amplitudes)
    with pytest.raises(MeasureError):
        ring_amplitudes(time, decaying(time), 0, 80e-6)
    with pytest.raises(MeasureError):
        decay_time([0, 1e-4], [50.0, 40.0])


def test_valid_after_takes_the_residual_back_to_done():
    at = 0.85e-3
    assert valid_after(8.0, at, TAU, 3.8) == pytest.approx(TAU * math.log(8.0 * math.exp(at / TAU) / 3.8))
    assert valid_after(-8.0, at, TAU, 3.8) == valid_after(8.0, at, TAU, 3.8)
    assert valid_after(0.5, at, TAU, 3.8) == 0.0
    assert valid_after(0.0, at, TAU, 0.75) == 0.0
    with pytest.raises(MeasureError):
        valid_after(8.0, at, 0.0, 3.8)


def test_quadrature_error_of_a_residual():
    assert quadrature_error(8.6, 36.0) == pytest.approx(13.82, abs=0.01)
    assert quadrature_error(-36.0, 36.0) == -90.0
    assert quadrature_error(40.0, 36.0) == 90.0
    with pytest.raises(MeasureError):
        quadrature_error(1.0, 0.0)


def test_same_edges_before_the_end():
    edges = [(1e-6, 1), (2e-6, 0), (3e-6, 1), (4e-6, 0)]
    assert same_edges(edges, list(edges), 3.5e-6, 1e-12)
    assert same_edges(edges, edges[:3] + [(4.2e-6, 0)], 3.5e-6, 1e-12)
    assert not same_edges(edges, [(1e-6, 1), (2.001e-6, 0), (3e-6, 1)], 3.5e-6, 1e-12)
    assert not same_edges(edges, [(1e-6, 1), (3e-6, 1)], 3.5e-6, 1e-12)
    assert not same_edges(edges, [(1e-6, 0), (2e-6, 0), (3e-6, 1)], 3.5e-6, 1e-12)


def test_largest_keeps_its_sign():
    assert largest([0.05, -0.19, 0.1]) == -0.19
    assert largest([0.3, -0.2]) == 0.3


# FIGURES

def test_figures_of_three_cases():
    cases = {"low": case(-0.05, 96.3, 9.93, 8.4, decay=11.4e-3),
             "mid": case(-0.08, 88.6, 9.41, -8.6),
             "high": case(0.2, 78.8, 9.04, 7.6, decay=10.4e-3)}
    found = figures(cases, 3.8, 0.75)
    assert found["worst_error_hz"] == 0.2
    assert found["find_time_ms"] == 9.93
    assert (found["ring_min_ff"], found["ring_max_ff"]) == (78.8, 96.3)
    assert (found["residual_ff"], found["residual_abs_ff"]) == (-8.6, 8.6)
    assert found["decay_ms"] == pytest.approx(1e3 * TAU)
    # The largest residual sets the first, and the slowest decay the second.
    assert found["valid_1pct_ms"] == pytest.approx(1e3 * valid_after(-8.6, 0.8e-3, TAU, 3.8))
    assert found["valid_noise_ms"] == pytest.approx(1e3 * valid_after(8.4, 0.8e-3, 11.4e-3, 0.75))
    assert found["error_mid_hz"] == -0.08 and found["ring_high_ff"] == 78.8 and found["residual_low_ff"] == 8.4
    assert found["quadrature_mid_deg"] == pytest.approx(-13.8, abs=0.05)


def test_figures_when_every_residual_is_below_the_limits():
    cases = {name: case(0.1, 80.0, 9.0, 0.1) for name in ("low", "mid", "high")}
    found = figures(cases, 3.8, 0.75)
    assert found["valid_1pct_ms"] == 0.0 and found["valid_noise_ms"] == 0.0


# SHARED PASS HELPERS

def test_readout_end_for_the_slowest_ring():
    nominal_ns = 1e9 / FDRIVE
    assert readout_end_ns(70671, nominal_ns, 256) == round(70671 + (KICK + WAIT + SLOW * 256 + 3) * nominal_ns)
    assert readout_end_ns(70671, nominal_ns, 64) < readout_end_ns(70671, nominal_ns, 256)


def test_sensor_card_and_schedule_deck():
    assert sensor_card(0.951, 0.0) == ".model mems_model mems bfield=0 f0={0.951*fdrive}\n"
    times, levels = schedule_of([(1e-6, "kick_p", 1), (2e-6, "kick_p", 0)])
    deck = schedule_deck((times, levels), 1.2, 3000)
    assert "vkick_p_cell kick_p_cell 0 pwl(0 0 1e-06 0 1.005e-06 1.2 2e-06 1.2 2.005e-06 0)" in deck
    assert deck.endswith(".csparam finish=3e-06\n")


def test_record_edges_writes_the_logics_input(tmp_path):
    shutil.copyfile(SEARCH / "ring.wave", tmp_path / "ring.wave")
    edges = record_edges(tmp_path, 1.2)
    assert [level for _, level in edges] == [1, 0, 1]
    assert [time for time, _ in edges] == pytest.approx([1.005e-6, 2.01e-6, 3.001e-6])
    assert (tmp_path / "ring.edges").read_text() == "1006.000 1\n2011.000 0\n3002.000 1\n"


def test_check_count_returns_the_end_of_the_count():
    first = schedule_of([(1e-6, "kick_p", 1), (2e-6, "kick_p", 0), (3e-6, "cmp_en", 1)])
    counted = schedule_of([(1e-6, "kick_p", 1), (2e-6, "kick_p", 0), (3e-6, "cmp_en", 1), (9e-6, "cmp_en", 0),
                           (9.5e-6, "done", 1)])
    assert check_count(first, counted, {"done": 1, "fail": 0, "period": 9263039}) == pytest.approx(9e-6)
    with pytest.raises(MeasureError):
        check_count(first, counted, {"done": 0, "fail": 1, "period": 9263039})
    moved = schedule_of([(1e-6, "kick_p", 1), (2.5e-6, "kick_p", 0), (3e-6, "cmp_en", 1), (9e-6, "cmp_en", 0)])
    with pytest.raises(MeasureError):
        check_count(first, moved, {"done": 1, "fail": 0, "period": 9263039})


# BENCH COMMAND

def test_bench_fails_without_its_corner(tmp_path):
    result = run("model.search", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert not list(tmp_path.iterdir())


def test_bench_refuses_an_argument(tmp_path):
    result = run("model.search", tmp_path, "--window", "64")
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
