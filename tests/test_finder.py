import numpy as np
import pytest

from measure import MeasureError
from measure.finder import (COLUMNS, WORD, accepted, count_window, crossings, find_figures, mean_between,
                            recovery_time, ring_frequency, word_frequency)
from test_measure import figures, run, write_wave

FDRIVE = 28.3e3
RING = 28724.5              # Hz, 1.5 % above nominal
NOMINAL_WORD = 118699       # 28.3 kHz at 4 MHz
VDDL = 1.2


# HELPERS

def word_bits(word):
    return [VDDL * ((word >> bit) & 1) for bit in range(24)]


def decaying(time, frequency, amplitude=80.0, offset=0.0, tau=11e-3):
    return offset + amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)


def find_record(word=119141, ring_hz=RING, fail=False, starts=1):
    """A whole find: start at 100 us, kick to 250 us, count 32 rising and falling edges, done after."""
    step = 1 / (FDRIVE * 256)
    time = np.arange(0, 2e-3, step)
    period = 1 / ring_hz
    logic = lambda on: VDDL * on.astype(float)

    cmon = np.where(time > 250e-6, decaying(time - 250e-6, ring_hz), 0.0)
    ring = logic(cmon + 2.0 > 0)            # an offset moves both edges
    start = logic(((time > 100e-6) & (time < 101e-6)) | ((starts == 2) & (time > 120e-6) & (time < 121e-6)))
    kick = (time > 110e-6) & (time < 250e-6)
    kickp = logic(kick & (np.sin(2 * np.pi * FDRIVE * (time - 110e-6)) > 0))
    kickn = logic(kick & (np.sin(2 * np.pi * FDRIVE * (time - 110e-6)) < 0))
    count_end = 250e-6 + 8 / FDRIVE + 32.2 * period
    cmpen = logic((time > 250e-6) & (time < count_end))
    done = logic(time > count_end + 5e-6)
    failed = logic(time > count_end + 5e-6) if fail else np.zeros_like(time)

    outp = 1.1 + np.where(kick, 0.5 * np.sign(np.sin(2 * np.pi * FDRIVE * time)), 0.0)
    outp = np.where((time >= 250e-6) & (time < 300e-6), 1.6, outp) + 1e-3 * cmon
    outn = 2.2 - outp
    idd = 19.0 + np.where((time > 250e-6) & (time < count_end), 3.5, 0.0)

    columns = dict(cmon=cmon, outp=outp, outn=outn, ring=ring, start=start, kickp=kickp, kickn=kickn,
                   cmpen=cmpen, done=done, fail=failed, idd=idd)
    for name, level in zip(WORD, word_bits(word)):
        columns[name] = np.where(time > count_end, level, VDDL * ((NOMINAL_WORD >> WORD.index(name)) & 1))
    return {"time": time, **columns}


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


# WORD

def test_nominal_word_frequency():
    assert word_frequency(word_bits(NOMINAL_WORD), VDDL) == pytest.approx(28300.05, abs=0.01)


def test_word_frequency_reads_bits_least_significant_first():
    assert word_frequency(word_bits(1 << 23), VDDL) == pytest.approx(2e6)
    assert word_frequency(word_bits(1), VDDL) == pytest.approx(4e6 / 2 ** 24)


def test_word_with_a_bit_between_levels_or_missing_bits_fails():
    bits = word_bits(NOMINAL_WORD)
    bits[3] = 0.6
    with pytest.raises(MeasureError):
        word_frequency(bits, VDDL)
    with pytest.raises(MeasureError):
        word_frequency(word_bits(NOMINAL_WORD)[:23], VDDL)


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
    word = 119141                           # 28724.9 Hz
    found = find_figures(find_record(word), FDRIVE, 32)
    assert found["ring_hz"] == pytest.approx(RING, abs=0.05)
    assert found["error_hz"] == pytest.approx(word * 4e6 / 2 ** 24 - RING, abs=0.05)
    assert found["edges"] == 64
    assert found["comparator_ua"] == pytest.approx(3.5, abs=0.05)
    assert found["recovery_us"] == pytest.approx(50, abs=0.5)
    assert 1.5 < found["find_ms"] < 1.7


def test_a_word_below_the_ring_gives_a_negative_error():
    assert find_figures(find_record(119130), FDRIVE, 32)["error_hz"] < -1


def test_a_failed_find_or_two_starts_give_no_figure():
    with pytest.raises(MeasureError):
        find_figures(find_record(fail=True), FDRIVE, 32)
    with pytest.raises(MeasureError):
        find_figures(find_record(starts=2), FDRIVE, 32)


def test_too_few_edges_give_no_figure():
    with pytest.raises(MeasureError):
        find_figures(find_record(), FDRIVE, 64)


# POST SCRIPT

def test_post_prints_the_figures(tmp_path):
    record = find_record()
    write_wave(tmp_path / "finder.wave", **record)
    result = run("finder", tmp_path, "--window", "32")
    assert result.returncode == 0, result.stderr
    assert figures(result)["edges"] == 64
    assert abs(figures(result)["error_hz"] - (119141 * 4e6 / 2 ** 24 - RING)) < 0.05


@pytest.mark.parametrize("arguments", [[], ["--window", "31"]])
def test_post_needs_an_even_window(tmp_path, arguments):
    write_wave(tmp_path / "finder.wave", **find_record())
    assert run("finder", tmp_path, *arguments).returncode != 0


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    assert run("finder", tmp_path, "--window", "32").returncode != 0
    record = find_record()
    del record["cmon"]
    write_wave(tmp_path / "finder.wave", **record)
    assert run("finder", tmp_path, "--window", "32").returncode != 0
    (tmp_path / "finder.wave").write_text("time " + " ".join(COLUMNS) + "\n0 garbled\n")
    assert run("finder", tmp_path, "--window", "32").returncode != 0
