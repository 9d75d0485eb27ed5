import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.files import read_values, read_wave
from measure.noise import fold_factor, input_noise_zf, odd_tail
from measure.periodic import (demodulated_mean, envelope_change, harmonic, period_amplitudes, square_wave,
                              thd_dbc, whole_periods)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FDRIVE = 28.3e3
SAMPLES = 64  # per period


# HELPERS

def grid(periods, samples=SAMPLES, start=0.0):
    return start + np.arange(periods * samples + 1) / (FDRIVE * samples)


def sine(time, amplitude=1.0, k=1, phase=0.0):
    return amplitude * np.sin(2 * np.pi * k * FDRIVE * time + phase)


def clock(time, phase=0.0):
    return 1.65 + 1.65 * np.tanh(sine(time, phase=phase) / 0.05)


def write_wave(path, **columns):
    rows = [" ".join(columns)]
    rows += [" ".join(f"{value: .15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def run(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FDRIVE="28300.0",
                       SIGNOFF_CORNER="typical", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       OPENBLAS_NUM_THREADS="1")  # quicker start-up
    name = module if "." in module else f"measure.{module}"
    return subprocess.run([sys.executable, "-m", name, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    pairs = [line.split(" = ") for line in lines]
    assert all(len(pair) == 2 for pair in pairs), result.stdout
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert all(line.startswith("#") for line in result.stdout.splitlines()), result.stdout
    assert message in result.stderr, result.stderr


def frontend_values(densities=None, **changes):
    densities = densities or {k: 2.3e-7 for k in range(1, 200, 2)}
    values = {"gain_v_per_ff": 2.66e-3, "crossbar_gain_v_per_ff": 1.5e-3, "onoise_v": 4.07e-7, "en_v": 2.5e-8,
              "lowpass_noise_v": 6.1e-8, "demod_drive_ff": 100.0,
              "outp_level_v": 1.112, "outn_level_v": 1.094, "bufp_level_v": 1.893, "bufn_level_v": 1.846,
              "follower_alone_level_v": 1.85,
              **{f"crossbar_noise_v_h{k}": density for k, density in densities.items()}}
    values.update(changes)
    return "# frontend bench\n\n" + "".join(f"{name} = {value!r}\n" for name, value in values.items())


def write_frontend(folder, densities=None, demodulated=0.144, **changes):
    (folder / "frontend.values").write_text(frontend_values(densities, **changes))
    time = grid(8)
    settling = np.where(time < 2 / FDRIVE, 1.0, 0.0)
    write_wave(folder / "frontend.wave", time=time, vdem=demodulated * (1 + 0.3 * np.cos(4 * np.pi * FDRIVE * time))
               + settling, vclk=clock(time))


# HARMONICS AND THD

def test_harmonic_gives_peak_amplitude_and_phase():
    time = grid(4, start=3e-4)
    values = 0.7 * np.cos(2 * np.pi * FDRIVE * time + 0.4) + 0.2 * np.cos(2 * np.pi * 3 * FDRIVE * time - 1.0)
    window = slice(0, 4 * SAMPLES)
    assert harmonic(time[window], values[window], FDRIVE, 1) == pytest.approx(0.7 * np.exp(0.4j), abs=1e-12)
    assert harmonic(time[window], values[window], FDRIVE, 3) == pytest.approx(0.2 * np.exp(-1.0j), abs=1e-12)
    assert abs(harmonic(time[window], values[window], FDRIVE, 2)) < 1e-12


def test_third_harmonic_of_one_percent_is_minus_40_dbc():
    time = grid(4)
    values = 0.5 + sine(time, 1.3) + sine(time, 0.013, 3, 0.7)
    window = whole_periods(time, FDRIVE, 4)
    assert thd_dbc(time[window], values[window], FDRIVE) == pytest.approx(-40.0, abs=0.01)


def test_thd_sums_every_harmonic_to_ninth():
    time = grid(2)
    values = sine(time) + sine(time, 3e-3, 2) + sine(time, 4e-3, 9, 1.0) + sine(time, 0.1, 10)
    window = whole_periods(time, FDRIVE, 2)
    assert thd_dbc(time[window], values[window], FDRIVE) == pytest.approx(20 * np.log10(5e-3), abs=0.01)


def test_harmonic_needs_whole_periods_below_nyquist():
    time = grid(2)
    values = sine(time)
    with pytest.raises(MeasureError, match="whole periods"):
        harmonic(time[:96], values[:96], FDRIVE, 1)
    with pytest.raises(MeasureError, match="out of reach"):
        harmonic(time[:64], values[:64], FDRIVE, 32)
    with pytest.raises(MeasureError, match="harmonic"):
        thd_dbc(grid(2, samples=16)[:32], sine(grid(2, samples=16))[:32], FDRIVE)


def test_step_must_divide_the_period():
    time = np.arange(400) * 1e-7
    with pytest.raises(MeasureError, match="does not divide"):
        whole_periods(time, FDRIVE, 1)


# WHOLE PERIODS AND DEMODULATION

def test_whole_periods_end_at_the_last_sample():
    time = grid(5)
    window = whole_periods(time, FDRIVE, 3)
    assert window == slice(len(time) - 3 * SAMPLES, len(time))
    assert whole_periods(time, FDRIVE, 5) == slice(1, len(time))
    with pytest.raises(MeasureError, match="5 whole periods"):
        whole_periods(time, FDRIVE, 6)
    with pytest.raises(MeasureError, match="periods"):
        whole_periods(time, FDRIVE, 0)


@pytest.mark.parametrize("phase, sign", [(0.0, 1), (np.pi, -1)])
def test_square_wave_demodulation_gives_two_over_pi(phase, sign):
    time = grid(6)
    values = sine(time, 0.8) * square_wave(clock(time, phase))
    assert demodulated_mean(time, values, FDRIVE, 4) == pytest.approx(sign * 2 / np.pi * 0.8, rel=1e-3)


def test_demodulated_mean_excludes_early_periods():
    time = grid(6)
    values = np.where(time < 2 / FDRIVE, 5.0, 1.0) + sine(time, 0.3, 2)
    assert demodulated_mean(time, values, FDRIVE, 4) == pytest.approx(1.0, abs=1e-12)
    assert demodulated_mean(time, values, FDRIVE, 6) == pytest.approx(7 / 3, rel=0.01)


def test_square_wave_follows_the_clock_edges():
    time = grid(1)
    assert square_wave(clock(time))[SAMPLES // 4] == 1
    assert square_wave(clock(time))[3 * SAMPLES // 4] == -1
    assert square_wave(clock(time, np.pi / 2))[0] == 1
    with pytest.raises(MeasureError, match="toggle"):
        square_wave(np.full(10, 3.3))


# ENVELOPE

@pytest.mark.parametrize("amplitudes", [
    [5.0, 5.25, 4.95, 5.0, 5.0],
    [5.0, 5.0, 4.95, 5.0, 5.25],
    [5.0, 4.75, 5.05, 5.0, 5.0],
    [5.0, 5.0, 5.05, 5.0, 4.75],
])
def test_envelope_change_finds_the_worst_period(amplitudes):
    time = grid(len(amplitudes))
    envelope = np.repeat(amplitudes, SAMPLES)
    values = np.append(envelope, amplitudes[-1]) * sine(time)
    measured = period_amplitudes(time, values, FDRIVE)
    assert measured == pytest.approx(amplitudes, rel=1e-9)
    assert envelope_change(measured) == pytest.approx(0.05, rel=1e-6)


def test_envelope_change_needs_two_periods():
    time = grid(1)
    with pytest.raises(MeasureError, match="two periods"):
        envelope_change(period_amplitudes(time, sine(time), FDRIVE))
    with pytest.raises(MeasureError, match="above zero"):
        envelope_change([0.0, 1.0])


# NOISE

def test_noise_conversion():
    assert input_noise_zf(4.07e-7, 2.66e-3) == pytest.approx(153.0, abs=0.1)
    for noise, gain in [(4.07e-7, 0.0), (0.0, 2.66e-3), (4.07e-7, -2.66e-3)]:
        with pytest.raises(MeasureError):
            input_noise_zf(noise, gain)


def test_odd_tail():
    assert odd_tail(1) == pytest.approx(np.pi ** 2 / 8 - 1, rel=1e-12)
    assert odd_tail(3) == pytest.approx(np.pi ** 2 / 8 - 1 - 1 / 9, rel=1e-12)
    assert odd_tail(20001) == pytest.approx(1 / 40004, rel=1e-3)


def test_fold_factor_of_white_noise_is_the_closed_form():
    fold, harmonics = fold_factor({k: 4.07e-7 for k in range(1, 200, 2)})
    assert fold == pytest.approx(np.sqrt(np.pi ** 2 / 8), rel=1e-12)
    # 1 - 1/9 - ... - 1/39^2 leaves 1.0 % of pi^2/8, and the 41st brings it under
    assert harmonics == 41


@pytest.mark.parametrize("corner", [2.0, 3.5, 10.0])
def test_fold_factor_of_one_pole(corner):
    harmonics = range(1, 400, 2)
    densities = {k: 1 / np.sqrt(1 + (k / corner) ** 2) for k in harmonics}
    closed = np.pi ** 2 / 8 - np.pi / (4 * corner) * np.tanh(np.pi * corner / 2)
    fold, count = fold_factor(densities)
    assert fold == pytest.approx(np.sqrt(closed * (1 + 1 / corner ** 2)), rel=1e-5)
    assert count < 41


def test_fold_factor_counts_a_peak():
    densities = {k: 1.0 + 2.8 * np.exp(-((k - 25) / 10) ** 2) for k in range(1, 200, 2)}
    fold, count = fold_factor(densities)
    terms = [(densities[k] / densities[1]) ** 2 / k ** 2 for k in range(1, 200, 2)]
    assert fold == pytest.approx(np.sqrt(sum(terms) + (densities[199] / densities[1]) ** 2 * odd_tail(199)), rel=1e-12)
    assert 1.15 < fold < 1.25
    remaining = [fold ** 2 - sum(terms[:index + 1]) for index in range(len(terms))]
    assert count == 2 * next(index for index, rest in enumerate(remaining) if rest < 0.01 * fold ** 2) + 1
    assert remaining[(count - 1) // 2 - 1] >= 0.01 * fold ** 2


def test_fold_factor_fails_when_the_tail_stays_over_one_percent():
    with pytest.raises(MeasureError, match="tail past harmonic 15 is 2.5"):
        fold_factor({k: 4.07e-7 for k in range(1, 16, 2)})
    with pytest.raises(MeasureError, match="still rises at harmonic 25"):
        fold_factor({k: 1e-7 * (1 + 0.1 * k) for k in range(1, 26, 2)})
    with pytest.raises(MeasureError, match="tail past harmonic 199"):
        fold_factor({k: 1e-7 * (1 + 0.1 * min(k, 101)) for k in range(1, 200, 2)})


def test_fold_factor_rejects():
    for densities in [{}, {3: 1e-7, 5: 1e-7}, {1: 1e-7, 2: 1e-7}, {1: 1e-7, 5: 1e-7}, {1: 1e-7, 3: 0.0}]:
        with pytest.raises(MeasureError):
            fold_factor(densities)


# FILE READERS

def test_read_values(tmp_path):
    path = tmp_path / "frontend.values"
    path.write_text("# comment\n\n  gain = -2.5e-3  \nnoise=1e-7\n")
    assert read_values(path, ["gain"]) == {"gain": -2.5e-3, "noise": 1e-7}


@pytest.mark.parametrize("case, message", [
    ("bad.values", "line 9: cannot parse"),
    ("duplicate.values", "en_v is given twice"),
    ("nan.values", "not a finite number"),
    ("text.values", "'$&lowpass' is not a number"),
    ("missing.values", "crossbar_gain_v_per_ff missing"),
    ("empty.values", "empty"),
    ("absent.values", "missing"),
])
def test_read_values_rejects(case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_values(CASES / case, ["gain_v_per_ff", "crossbar_gain_v_per_ff"])


def test_read_wave(tmp_path):
    time = grid(1)
    write_wave(tmp_path / "thd.wave", time=time, vout=sine(time), vclk=clock(time))
    wave = read_wave(tmp_path / "thd.wave", ["vout"])
    assert list(wave) == ["time", "vout", "vclk"]
    assert wave["vout"] == pytest.approx(sine(time), abs=1e-14)


@pytest.mark.parametrize("case, message", [
    ("garbled.wave", "line 7: '4.1e-0.2' is not a number"),
    ("columns.wave", "line 18: 4 values under 6 columns"),
    ("nan.wave", "line 10: nan is not a finite number"),
    ("nonuniform.wave", "not uniform"),
    ("header.wave", "0 rows"),
    ("empty.wave", "empty"),
    ("absent.wave", "missing"),
])
def test_read_wave_rejects(case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_wave(CASES / case, ["vout", "dc"])


def test_read_wave_checks_the_header(tmp_path):
    path = tmp_path / "thd.wave"
    path.write_text("time vout vout\n0 1 1\n1 1 1\n")
    with pytest.raises(MeasureError, match="repeated"):
        read_wave(path)
    path.write_text("vout time\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="start with time"):
        read_wave(path)
    with pytest.raises(MeasureError, match="column vsense missing"):
        read_wave(CASES / "short.wave", ["vout", "vsense"])


# FRONTEND

def test_frontend_figures(tmp_path):
    write_frontend(tmp_path)
    result = run("frontend", tmp_path)
    carrier = np.sqrt(np.pi ** 2 / 8) * 2.3e-7 / 1.5e-3 * 1e6
    lowpass = 6.1e-8 / 1.44e-3 * 1e6
    assert figures(result) == pytest.approx({
        "gain_mv_per_ff": 2.66,
        "noise_zf": 153.008,
        "en_nv": 25.0,
        "crossbar_gain_mv_per_ff": 1.5,
        "demod_gain_mv_per_ff": 1.44,
        "noise_fold": np.sqrt(np.pi ** 2 / 8),
        "noise_demod_harmonics": 41,
        "noise_carrier_zf": carrier,
        "noise_lowpass_zf": lowpass,
        "noise_demod_zf": np.hypot(carrier, lowpass),
        "follower_level_p_mv": 31.0,
        "follower_level_n_mv": 2.0,
    }, rel=1e-5)
    assert "# noise_demod_zf is an estimate from .noise" in result.stdout


@pytest.mark.parametrize("side, level, message", [
    ("p", 3.05, "bufp sits at 3.05 V at the operating point, 1188 mV from its expected 1.862 V"),
    ("n", 1.70, "bufn sits at 1.7 V at the operating point, -144 mV from its expected 1.844 V"),
])
def test_frontend_fails_on_a_follower_off_its_level(tmp_path, side, level, message):
    write_frontend(tmp_path, **{f"buf{side}_level_v": level})
    assert_fails(run("frontend", tmp_path), message)


def test_frontend_follower_level_follows_the_amplifier_output(tmp_path):
    write_frontend(tmp_path, outp_level_v=1.2, bufp_level_v=1.98)
    assert figures(run("frontend", tmp_path))["follower_level_p_mv"] == pytest.approx(30.0, rel=1e-6)


def test_frontend_fails_on_a_tail_over_one_percent(tmp_path):
    write_frontend(tmp_path, {k: 2.3e-7 for k in range(1, 16, 2)})
    assert_fails(run("frontend", tmp_path), "tail past harmonic 15")


@pytest.mark.parametrize("case, message", [
    ("bad.values", "cannot parse"),
    ("nan.values", "not a finite number"),
    ("missing.values", "crossbar_gain_v_per_ff, outp_level_v, outn_level_v, bufp_level_v, bufn_level_v, "
                       "follower_alone_level_v missing"),
    ("empty.values", "empty"),
    (None, "frontend.values: missing"),
])
def test_frontend_rejects(tmp_path, case, message):
    write_frontend(tmp_path)
    if case:
        (tmp_path / "frontend.values").write_bytes((CASES / case).read_bytes())
    else:
        (tmp_path / "frontend.values").unlink()
    assert_fails(run("frontend", tmp_path), message)


def test_frontend_rejects_a_negative_gain(tmp_path):
    write_frontend(tmp_path, gain_v_per_ff=-2.66e-3)
    assert_fails(run("frontend", tmp_path), "gain_v_per_ff = -0.00266 must be above zero")


def test_frontend_needs_harmonics_and_the_demodulated_wave(tmp_path):
    write_frontend(tmp_path)
    values = (tmp_path / "frontend.values").read_text().splitlines()
    (tmp_path / "frontend.values").write_text("\n".join(line for line in values if "_h" not in line) + "\n")
    assert_fails(run("frontend", tmp_path), "no crossbar_noise_v_h values")
    write_frontend(tmp_path)
    (tmp_path / "frontend.wave").write_bytes((CASES / "garbled.wave").read_bytes())
    assert_fails(run("frontend", tmp_path), "is not a number")
    (tmp_path / "frontend.wave").unlink()
    assert_fails(run("frontend", tmp_path), "frontend.wave: missing")


# THD

def write_thd(folder, compression=0.01, periods=6, small_gain=0.5):
    time = grid(periods, samples=256)
    settling = np.where(time < 2 / FDRIVE, 2.0, 0.0)
    ripple = 1 + 0.05 * np.cos(4 * np.pi * FDRIVE * time)
    vout = sine(time) + sine(time, 1e-3, 3, 0.5)
    vbuf = 0.01 + 0.8 * vout + sine(time, 2.4e-3, 2)
    vdem = small_gain * (1 - compression) * ripple + settling
    write_wave(folder / "thd.wave", time=time, vout=vout, vbuf=vbuf, vdem=vdem)
    write_wave(folder / "thd_small.wave", time=time, vout=0.1 * sine(time, phase=0.3),
               vdem=0.1 * small_gain * ripple)


@pytest.mark.parametrize("compression", [0.01, -0.02])
def test_thd_figures(tmp_path, compression):
    write_thd(tmp_path, compression)
    assert figures(run("thd", tmp_path)) == pytest.approx({
        "thd_dbc": -60.0,
        "thd_buffered_dbc": 20 * np.log10(np.hypot(0.8e-3, 2.4e-3) / 0.8),
        "fullscale_demod_error_pct": -100 * compression,
        "amplitude_v": 1.0,
    }, abs=1e-3)


def test_thd_counts_periods_from_the_end(tmp_path):
    write_thd(tmp_path)
    assert figures(run("thd", tmp_path, "--periods", "6"))["fullscale_demod_error_pct"] > 50
    result = run("thd", tmp_path, "--periods", "7")
    assert_fails(result, "6 whole periods of 28300 Hz, 7 asked")


def test_thd_rejects_a_small_gain_that_is_not_positive(tmp_path):
    write_thd(tmp_path, small_gain=-0.5)
    assert_fails(run("thd", tmp_path), "small drive is -0.5")


@pytest.mark.parametrize("name", ["thd.wave", "thd_small.wave"])
@pytest.mark.parametrize("case, message", [
    ("garbled.wave", "is not a number"),
    ("columns.wave", "4 values under 6 columns"),
    ("nonuniform.wave", "not uniform"),
    ("empty.wave", "empty"),
    ("short.wave", "3 whole periods of 28300 Hz, 4 asked"),
    (None, ": missing"),
])
def test_thd_rejects(tmp_path, name, case, message):
    write_thd(tmp_path)
    if case:
        (tmp_path / name).write_bytes((CASES / case).read_bytes())
    else:
        (tmp_path / name).unlink()
    assert_fails(run("thd", tmp_path), message)


def test_thd_runs_on_the_short_case_within_its_periods(tmp_path):
    for name in ["thd.wave", "thd_small.wave"]:
        (tmp_path / name).write_bytes((CASES / "short.wave").read_bytes())
    assert figures(run("thd", tmp_path, "--periods", "3")) == pytest.approx({
        "thd_dbc": -60.0, "thd_buffered_dbc": -60.0, "fullscale_demod_error_pct": 0.0, "amplitude_v": 1.0,
    }, abs=0.01)


def test_thd_rejects_a_missing_column_and_a_flat_output(tmp_path):
    time = grid(4)
    write_wave(tmp_path / "thd.wave", time=time, vout=sine(time), vdem=sine(time))
    write_wave(tmp_path / "thd_small.wave", time=time, vout=sine(time), vdem=sine(time))
    assert_fails(run("thd", tmp_path), "column vbuf missing")
    write_wave(tmp_path / "thd.wave", time=time, vout=sine(time), vbuf=sine(time), vdem=sine(time))
    write_wave(tmp_path / "thd_small.wave", time=time, vout=np.zeros_like(time), vdem=sine(time))
    assert_fails(run("thd", tmp_path), "vout has no fundamental")


# CHAIN

def write_chain(folder, amplitudes, gain_mv_per_ff=1.5, tail=8):
    amplitudes = list(amplitudes) + [5.0] * tail
    time = grid(len(amplitudes))
    dc = np.append(np.repeat(amplitudes, SAMPLES), 5.0) * sine(time)
    vdem = gain_mv_per_ff * 1e-3 * 5.0 * (1 + 0.05 * np.cos(4 * np.pi * FDRIVE * time))
    write_wave(folder / "chain.wave", time=time, vdem=vdem, dc=dc, vclk=clock(time))


@pytest.mark.parametrize("amplitudes, gain", [
    ([5.0, 5.2, 4.95, 5.0], 1.5),
    ([5.0, 5.0, 5.05, 5.0], -1.5),
])
def test_chain_figures(tmp_path, amplitudes, gain):
    write_chain(tmp_path, amplitudes, gain)
    assert figures(run("chain", tmp_path)) == pytest.approx({
        "demod_mv_per_ff": gain,
        "dc_peak_ff": 5.0,
        "envelope_change_pct": 100 * max(abs(a / 5.0 - 1) for a in amplitudes),
    }, abs=1e-4)


def test_chain_envelope_worst_period_last(tmp_path):
    write_chain(tmp_path, [5.0] * 8 + [5.02, 4.85], tail=0)
    assert figures(run("chain", tmp_path, "--periods", "1"))["envelope_change_pct"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("garbled.wave", "is not a number"),
    ("nan.wave", "not a finite number"),
    ("short.wave", "3 whole periods of 28300 Hz, 8 asked"),
    (None, "chain.wave: missing"),
])
def test_chain_rejects(tmp_path, case, message):
    if case:
        (tmp_path / "chain.wave").write_bytes((CASES / case).read_bytes())
    assert_fails(run("chain", tmp_path), message)
