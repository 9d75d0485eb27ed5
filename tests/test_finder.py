import numpy as np
import pytest

from measure import MeasureError
from measure.finder import (SCHEDULE, accepted, count_window, crossings, find_figures, mean_between,
                            period_frequency, read_schedule, recovery_time, ring_edges, ring_frequency,
                            same_until, switched)
from test_measure import CASES, run

FDRIVE = 28.3e3
RING = 28724.5              # Hz, 1.5 % above nominal
NOMINAL_PERIOD = 9263039    # 28.3 kHz at 4 MHz, reference cycles with 16 fractional bits
VDDL = 1.2


# HELPERS

def period_of(frequency):
    return round(4e6 * 2 ** 16 / frequency)


def decaying(time, frequency, amplitude=80.0, offset=0.0, tau=11e-3):
    return offset + amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)


def schedule_of(changes, fail=False, starts=1):
    """A schedule from (time, name, level) changes, every output low at zero."""
    levels = {name: 0 for name in SCHEDULE}
    times, rows = [0.0], [dict(levels)]
    for time, name, level in sorted(changes):
        levels[name] = level
        times.append(time)
        rows.append(dict(levels))
    return np.array(times), {name: np.array([row[name] for row in rows]) for name in SCHEDULE}


def find_record(ring_hz=RING, fail=False, dones=1):
    """A whole find: start at 100 us, kick to 250 us, count 32 rising and falling edges, done after."""
    step = 1 / (FDRIVE * 256)
    time = np.arange(0, 2e-3, step)
    logic = lambda on: VDDL * on.astype(float)

    cmon = np.where(time > 250e-6, decaying(time - 250e-6, ring_hz), 0.0)
    ring = logic(cmon + 2.0 > 0)            # an offset moves both edges
    kick = (time > 110e-6) & (time < 250e-6)
    count_end = 250e-6 + 8 / FDRIVE + 32.2 / ring_hz

    outp = 1.1 + np.where(kick, 0.5 * np.sign(np.sin(2 * np.pi * FDRIVE * time)), 0.0)
    outp = np.where((time >= 250e-6) & (time < 300e-6), 1.6, outp) + 1e-3 * cmon
    outn = 2.2 - outp
    idd = 19.0 + np.where((time > 250e-6) & (time < count_end), 3.5, 0.0)
    wave = dict(time=time, cmon=cmon, outp=outp, outn=outn, idd=idd)

    changes = [(110e-6, "kick_p", 1), (248e-6, "kick_p", 0), (112e-6, "kick_n", 1), (250e-6, "kick_n", 0),
               (250e-6, "cmp_en", 1), (count_end, "cmp_en", 0)]
    for index in range(dones):
        changes += [(count_end + (5 + index) * 1e-6, "fail" if fail else "done", 1)]
    edges = [time for time, _ in ring_edges(time, ring, VDDL / 2)]
    return wave, edges, schedule_of(changes), 100e-6


# EDGES AND PERIODS

def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    values = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], float)
    assert crossings(time, values, 1.5, True) == pytest.approx([0.15, 0.75])
    assert crossings(time, values, 1.5, False) == pytest.approx([0.45])


def test_accepted_drops_edges_within_the_holdoff():
    edges = np.array([0.0, 0.1, 1.0, 1.05, 2.0, 2.3])
    assert list(accepted(edges, 0.25)) == [0.0, 1.0, 2.0, 2.3]


def test_ring_frequency_of_a_decaying_sine_with_an_offset():
    time = np.arange(0, 3e-3, 1 / (FDRIVE * 256))
    values = decaying(time, RING, offset=5.0)
    assert ring_frequency(time, values, 0.2e-3, 2.9e-3) == pytest.approx(RING, abs=0.01)
    assert ring_frequency(time, values, 0.2e-3, 2.9e-3) != pytest.approx(RING / 2, abs=100)


def test_ring_frequency_needs_samples_and_crossings():
    time = np.arange(0, 1e-3, 1e-6)
    with pytest.raises(MeasureError):
        ring_frequency(time, np.sin(2 * np.pi * RING * time), 0.5e-3, 0.5e-3 + 5e-6)
    with pytest.raises(MeasureError):
        ring_frequency(time, np.ones_like(time), 0, 1e-3)


# PERIOD AND SCHEDULE

def test_nominal_period_frequency():
    assert period_frequency(NOMINAL_PERIOD) == pytest.approx(28300.0, abs=0.01)
    assert period_frequency(1 << 23) == pytest.approx(4e6 * 2 ** 16 / 2 ** 23)


def test_a_period_out_of_range_or_fractional_fails():
    for period in (0, -5, 2 ** 24, 1.5):
        with pytest.raises(MeasureError):
            period_frequency(period)


def test_read_schedule_keeps_the_last_line_at_a_time(tmp_path):
    path = tmp_path / "logic.schedule"
    path.write_text("0.000 x x x x x x x x\n0.000 0 0 0 0 0 0 0 0\n250.000 1 1 1 0 0 0 0 0\n"
                    "500.000 0 1 0 0 0 1 0 0\n")
    times, levels = read_schedule(path)
    assert list(times) == pytest.approx([0, 250e-9, 500e-9])
    assert list(levels["drive"]) == [0, 1, 0]
    assert list(switched(times, levels["cmp_en"], True)) == pytest.approx([500e-9])
    assert list(switched(times, levels["drive"], False)) == pytest.approx([500e-9])


@pytest.mark.parametrize("text", ["", "0.000 0 0 0\n", "0.000 0 0 0 0 0 0 0 0\n1.000 0 0 z 0 0 0 0 0\n",
                                  "5.000 0 0 0 0 0 0 0 0\n1.000 0 0 0 0 0 0 0 0\n", "a 0 0 0 0 0 0 0 0\n"])
def test_a_garbled_schedule_fails(tmp_path, text):
    path = tmp_path / "logic.schedule"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_schedule(path)
    with pytest.raises(MeasureError):
        read_schedule(tmp_path / "missing.schedule")


def test_same_until_compares_only_before_the_end():
    first = schedule_of([(1e-6, "kick_p", 1), (2e-6, "kick_p", 0), (3e-6, "cmp_en", 0)])
    second = schedule_of([(1e-6, "kick_p", 1), (2e-6, "kick_p", 0), (4e-6, "done", 1)])
    assert same_until(first, second, 2.5e-6)
    assert not same_until(first, second, 3.5e-6)
    moved = schedule_of([(1e-6, "kick_p", 1), (2.1e-6, "kick_p", 0)])
    assert not same_until(first, moved, 2.5e-6)


def test_ring_edges_in_time_order_with_their_levels():
    time = np.linspace(0, 4, 401)
    ring = VDDL * (np.sin(2 * np.pi * time / 2) > 0)
    edges = ring_edges(time, ring, VDDL / 2)
    assert [level for _, level in edges] == [1, 0, 1, 0]
    assert [edge for edge, _ in edges] == pytest.approx([0.005, 1.005, 2.005, 3.005], abs=0.006)
    with pytest.raises(MeasureError):
        ring_edges(time, np.zeros_like(time), VDDL / 2)


# WINDOWS

def test_count_window_takes_the_last_edges_before_the_stop():
    edges = np.arange(10.0)
    assert count_window(edges, 7.5, 4) == 4.0
    with pytest.raises(MeasureError):
        count_window(edges, 2.5, 4)


def test_recovery_time_after_saturation():
    time = np.linspace(0, 10, 1001)
    outp = np.where(time < 6, 2.5, 1.1 + 0.1 * np.sin(time))
    outn = np.where(time < 6, 0.2, 1.1 - 0.1 * np.sin(time))
    assert recovery_time(time, outp, outn, 2.0, 8.0) == pytest.approx(3.99, abs=0.011)
    assert recovery_time(time, outn * 0 + 1.1, outn * 0 + 1.1, 2.0, 8.0) == 0.0


def test_mean_between():
    time = np.linspace(0, 2, 201)
    assert mean_between(time, np.where(time < 1, 1.0, 3.0), 1.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        mean_between(time, time, 3.0, 4.0)


# WHOLE FIND

def test_find_figures_of_a_synthetic_find():
    period = period_of(28724.9)
    found = find_figures(*find_record(), period, FDRIVE, 32)
    assert found["ring_hz"] == pytest.approx(RING, abs=0.05)
    assert found["error_hz"] == pytest.approx(period_frequency(period) - RING, abs=0.05)
    assert found["edges"] == 64
    assert found["comparator_ua"] == pytest.approx(3.5, abs=0.05)
    assert found["recovery_us"] == pytest.approx(50, abs=0.5)
    assert 1.5 < found["find_ms"] < 1.7


def test_a_period_above_the_ring_gives_a_negative_error():
    assert find_figures(*find_record(), period_of(RING - 2), FDRIVE, 32)["error_hz"] < -1
    assert find_figures(*find_record(), period_of(RING + 2), FDRIVE, 32)["error_hz"] > 1


def test_a_failed_find_or_two_dones_give_no_figure():
    with pytest.raises(MeasureError):
        find_figures(*find_record(fail=True), period_of(RING), FDRIVE, 32)
    with pytest.raises(MeasureError):
        find_figures(*find_record(dones=0), period_of(RING), FDRIVE, 32)


def test_too_few_edges_give_no_figure():
    with pytest.raises(MeasureError):
        find_figures(*find_record(), period_of(RING), FDRIVE, 64)


# BENCH COMMAND

@pytest.mark.parametrize("arguments", [[], ["--window", "48"], ["--window", "64", "--resonance", "1.2"]])
def test_bench_refuses_a_bad_window_or_resonance(tmp_path, arguments):
    result = run("finder", tmp_path, *arguments)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_bench_fails_without_its_corner(tmp_path):
    result = run("finder", tmp_path, "--window", "64")
    assert result.returncode != 0
    assert "SIGNOFF_VDDL" in result.stderr
