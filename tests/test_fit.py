import numpy as np
import pytest

from measure import MeasureError
from measure.spice import run_deck
from model import fit

FDRIVE = 28.3e3
FREQUENCY = 10 ** np.arange(1, 8.01, 0.1)
OMEGA = 2 * np.pi * FREQUENCY

# one-pole OTA with its feedback network, per side
GM = 86e-6
ROUT = 400e6
COUT = 125e-15
CIN = 560e-15
RF = 4.9e6
CF = 66e-15

# branch currents into held outputs with a large input, per side: differential part and common-mode offset
IMAX = 1.3e-6
OFFSET = 0.06e-6

# follower with its band-limit resistor, low-pass per side, band limit across the crossbar inputs
RFOLLOW = 45e3
RLP = 74e3
CLP = 50e-12
CBAND = 21e-12


# HELPERS

def ota_records(gm=GM, rout=ROUT, cout=COUT, cin=CIN, rf=RF, cf=CF):
    feedback = 1 / rf + 1j * OMEGA * cf
    output = 1 / (1 / rout + 1j * OMEGA * cout + feedback)
    drive = (feedback - gm) / 2 * output
    current = 0.5 * (1j * OMEGA * cin + feedback)
    return feedback, output, drive, current


def demod_input(cband=CBAND):
    return 1j * OMEGA * cband + 1 / (2 * RLP + 1 / (1j * OMEGA * CLP))


def swing_values(imax=IMAX):
    return (f"ip_positive_a = {-imax + OFFSET}\nin_positive_a = {imax + OFFSET}\n"
            "freep_positive_v = 0.31\nfreen_positive_v = 3.02\n"
            f"ip_negative_a = {imax + OFFSET}\nin_negative_a = {-imax + OFFSET}\n"
            "freep_negative_v = 3.04\nfreen_negative_v = 0.29\n")


def write_response(path, **columns):
    names = ["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")]
    rows = [" ".join(names)]
    for index, frequency in enumerate(FREQUENCY):
        values = [frequency] + [part for value in columns.values() for part in (value[index].real, value[index].imag)]
        rows.append(" ".join(f"{value: .12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_records(folder):
    feedback, output, drive, current = ota_records()
    write_response(folder / "core_feedback.data", y=feedback)
    write_response(folder / "core_output.data", z=output)
    write_response(folder / "core_drive.data", v=drive)
    write_response(folder / "core_input.data", i=current)

    (folder / "swing.values").write_text(swing_values())

    follower = 1 / (1 / RFOLLOW + 1j * OMEGA * 60e-15)
    write_response(folder / "follower_gain.data", g=0.999 * follower / RFOLLOW)
    write_response(folder / "follower_output.data", z=follower)
    (folder / "follower.values").write_text("out_level_v = 1.857\nin_level_v = 1.1\n")
    write_response(folder / "demod_output.data", z=1 / (1 / (2 * RLP) + 1j * OMEGA * CLP))
    write_response(folder / "demod_input.data", y=demod_input())

    white, flicker = 4e-16, 5.6e-12
    density = np.sqrt(white + flicker / np.array([2830, 28300]))
    (folder / "otanoise.values").write_text(f"en_decade_below_v = {density[0]}\ndecade_below_hz = 2830\n"
                                            f"en_fdrive_v = {density[1]}\nfdrive_hz = 28300\n")


# FITS

def test_one_pole_ota_gives_gm_and_gbw():
    feedback, output, drive, current = ota_records()
    values = fit.fit_core(FREQUENCY, feedback, output, drive, current, FDRIVE)
    for name, known in (("gm", GM), ("rout", ROUT), ("cout", COUT), ("cin", CIN), ("rf", RF), ("cf", CF)):
        assert values[name] == pytest.approx(known, rel=1e-4), name
    assert fit.gbw(values) == pytest.approx(GM / (2 * np.pi * (COUT + CF)), rel=1e-4)


def test_ota_fit_follows_half_the_gm():
    values = fit.fit_core(FREQUENCY, *ota_records(gm=GM / 2), FDRIVE)
    assert values["gm"] == pytest.approx(GM / 2, rel=1e-4)
    assert fit.gbw(values) == pytest.approx(GM / 2 / (2 * np.pi * (COUT + CF)), rel=1e-4)


def test_inverted_ota_fails():
    feedback, output, drive, current = ota_records(gm=-GM)
    with pytest.raises(MeasureError, match="gm"):
        fit.fit_core(FREQUENCY, feedback, output, drive, current, FDRIVE)


RANGE = {"freep_positive_v": 0.2, "freen_positive_v": 3.0, "freep_negative_v": 3.1, "freen_negative_v": 0.4}


def test_swing_is_the_differential_half():
    values = {"ip_positive_a": -1.2e-6, "in_positive_a": 1.4e-6, "ip_negative_a": 1.5e-6, "in_negative_a": -1.3e-6,
              **RANGE}
    assert fit.fit_swing(values)["imax"] == pytest.approx(1.35e-6, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_output_range_is_the_mean_of_both_signs(swap):
    values = {"ip_positive_a": -1.2e-6, "in_positive_a": 1.4e-6, "ip_negative_a": 1.5e-6, "in_negative_a": -1.3e-6,
              **RANGE}
    if swap:
        for sign in ("positive", "negative"):
            values[f"freep_{sign}_v"], values[f"freen_{sign}_v"] = values[f"freen_{sign}_v"], values[f"freep_{sign}_v"]
    fitted = fit.fit_swing(values)
    assert fitted["vlow"] == pytest.approx(0.3, rel=1e-9)
    assert fitted["vhigh"] == pytest.approx(3.05, rel=1e-9)


def test_output_stuck_near_vcm_fails():
    values = {"ip_positive_a": -1.2e-6, "in_positive_a": 1.4e-6, "ip_negative_a": 1.5e-6, "in_negative_a": -1.3e-6,
              "freep_positive_v": 1.0, "freen_positive_v": 1.2, "freep_negative_v": 1.2, "freen_negative_v": 1.0}
    with pytest.raises(MeasureError, match="output range"):
        fit.fit_swing(values)


def test_swing_of_wrong_sign_fails():
    values = {"ip_positive_a": 1.3e-6, "in_positive_a": -1.3e-6, "ip_negative_a": 1.3e-6, "in_negative_a": -1.3e-6,
              **RANGE}
    with pytest.raises(MeasureError, match="swings"):
        fit.fit_swing(values)


def test_one_pole():
    response = 2.5 / (1 + 1j * FREQUENCY / 75e3)
    value, pole = fit.one_pole(FREQUENCY, response, 10, 300e3)
    assert value == pytest.approx(2.5, rel=1e-6)
    assert pole == pytest.approx(75e3, rel=1e-6)


def test_parallel_rc():
    conductance, capacitance = fit.parallel_rc(FREQUENCY, 2e-7 + 1j * OMEGA * 90e-15, 1e3, 1e5)
    assert conductance == pytest.approx(2e-7)
    assert capacitance == pytest.approx(90e-15)


def test_band_limit_across_inputs():
    values = fit.fit_band(FREQUENCY, demod_input(), RLP, CLP, FDRIVE)
    assert values["cband"] == pytest.approx(CBAND, rel=1e-6)


def test_band_limit_of_wrong_sign_fails():
    with pytest.raises(MeasureError, match="band limit"):
        fit.fit_band(FREQUENCY, demod_input(cband=-CBAND), RLP, CLP, FDRIVE)


def test_white_and_flicker():
    white, flicker = 4e-16, 5.6e-12
    frequencies = [2830, 28300]
    white_fit, flicker_fit = fit.white_and_flicker(frequencies, np.sqrt(white + flicker / np.array(frequencies)))
    assert white_fit == pytest.approx(white, rel=1e-6)
    assert flicker_fit == pytest.approx(flicker, rel=1e-6)


def test_white_noise_alone_has_no_flicker():
    white_fit, flicker_fit = fit.white_and_flicker([2830, 28300], [2e-8, 2e-8])
    assert white_fit == pytest.approx(4e-16, rel=1e-6)
    assert flicker_fit == pytest.approx(0, abs=1e-20)


def test_noise_needs_two_frequencies():
    with pytest.raises(MeasureError, match="two distinct"):
        fit.white_and_flicker([28300, 28300], [2e-8, 2e-8])


# RECORDS

def test_records_fit(tmp_path):
    write_records(tmp_path)
    values = fit.fit(tmp_path, FDRIVE)
    assert values["gm"] == pytest.approx(GM, rel=1e-4)
    assert values["rf"] == pytest.approx(RF, rel=1e-4)
    assert values["imax"] == pytest.approx(IMAX, rel=1e-9)
    assert values["gain"] == pytest.approx(0.999, rel=1e-4)
    assert values["shift"] == pytest.approx(1.857 - 0.999 * 1.1, rel=1e-4)
    assert values["rfollow"] == pytest.approx(RFOLLOW, rel=1e-4)
    assert values["cband"] == pytest.approx(CBAND, rel=1e-4)
    assert values["rlp"] == pytest.approx(RLP, rel=1e-4)
    assert values["clp"] == pytest.approx(CLP, rel=1e-4)
    assert values["white"] == pytest.approx(4e-16, rel=1e-4)
    assert values["flicker"] == pytest.approx(5.6e-12, rel=1e-4)
    card = fit.model_card(values)
    assert card.startswith(f".model {fit.MODEL} channel ")
    assert f" gm={GM:.6g} " in card


@pytest.mark.parametrize("record", ["core_output.data", "swing.values", "follower.values", "demod_output.data",
                                    "demod_input.data", "otanoise.values"])
def test_missing_record_fails(tmp_path, record):
    write_records(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(MeasureError, match="missing"):
        fit.fit(tmp_path, FDRIVE)


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "core_drive.data"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.fit(tmp_path, FDRIVE)


def test_garbled_swing_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "swing.values"
    path.write_text(path.read_text().replace("in_negative_a = ", "in_negative_a = x"))
    with pytest.raises(MeasureError, match="swing.values line 6.*not a number"):
        fit.fit(tmp_path, FDRIVE)


def test_swing_missing_a_sign_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "swing.values"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "negative" not in line))
    with pytest.raises(MeasureError, match="ip_negative_a, in_negative_a, freep_negative_v, freen_negative_v missing"):
        fit.fit(tmp_path, FDRIVE)


def test_missing_column_fails(tmp_path):
    write_records(tmp_path)
    _, _, drive, _ = ota_records()
    write_response(tmp_path / "core_drive.data", w=drive)
    with pytest.raises(MeasureError, match="v_re"):
        fit.fit(tmp_path, FDRIVE)


def test_records_on_other_frequencies_fail(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "core_output.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="frequencies differ"):
        fit.fit(tmp_path, FDRIVE)


def test_deck_error_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nr1 a 0 1k\nq1 a b\n.op\n.end\n")
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "broken")
