import argparse
import math
import shutil
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from measure import MeasureError
from measure.files import read_sweep, read_values
from measure.spice import run_deck

DECKS = Path(__file__).parent / "decks"
BAND = (1 / 3, 3)          # of fdrive, where the carrier's gain is set
WIDE = (1e-3, 10)          # of fdrive, for the low-pass poles
MODEL = "channel_fit"
SWING = [f"{name}_{sign}_{unit}" for sign in ("positive", "negative")
         for name, unit in (("ip", "a"), ("in", "a"), ("freep", "v"), ("freen", "v"))]


# RECORDS

def read_response(path, names):
    """Frequency and complex columns NAME_re, NAME_im of an ngspice .ac wrdata file."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_sweep(path, columns)
    return table["frequency"], {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}


def within(frequency, low, high):
    """Points of frequency between low and high, at least three of them."""
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than three points between {low:.4g} and {high:.4g} Hz")
    return mask


# FITS

def parallel_rc(frequency, admittance, low, high):
    """Conductance and capacitance of Y = G + jwC, by least squares between low and high."""
    mask = within(frequency, low, high)
    omega = 2 * np.pi * frequency[mask]
    conductance = np.mean(admittance[mask].real)
    capacitance = np.sum(omega * admittance[mask].imag) / np.sum(omega ** 2)
    return conductance, capacitance


def one_pole(frequency, response, low, high):
    """Low-frequency value and pole (Hz) of H = h0 / (1 + jf/fp), by least squares between low and high."""
    mask = within(frequency, low, high)
    points, values = frequency[mask], response[mask]
    scale = abs(values[0])
    if not scale > 0:
        raise MeasureError("a one-pole fit needs a response above zero")

    def residual(x):
        error = (x[0] / (1 + 1j * points / np.exp(x[1])) - values) / scale
        return np.concatenate([error.real, error.imag])

    # start from the -3 dB point
    magnitude = np.abs(values)
    guess = points[np.argmin(np.abs(magnitude - magnitude[0] / np.sqrt(2)))]
    result = least_squares(residual, [values[0].real, np.log(guess)], method="lm")
    if not result.success:
        raise MeasureError(f"one-pole fit failed: {result.message}")
    return result.x[0], float(np.exp(result.x[1]))


def white_and_flicker(frequencies, densities):
    """White (V^2/Hz) and flicker (V^2) parts of en^2 = white + flicker/f, neither below zero."""
    frequencies, densities = np.asarray(frequencies, float), np.asarray(densities, float)
    if len(frequencies) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError(f"white and flicker need two distinct frequencies, got {list(frequencies)}")
    if not (np.all(frequencies > 0) and np.all(densities > 0)):
        raise MeasureError("noise frequencies and densities must be above zero")
    power = densities ** 2
    scale = power.max()
    (white, flicker), _ = nnls(np.column_stack([np.ones_like(frequencies), 1 / frequencies]), power / scale)
    return white * scale, flicker * scale


# BLOCKS

def fit_core(frequency, feedback, output, drive, current, fdrive):
    """RF, CF, gm, rout, cout and cin per side from the core's four .ac runs.

    feedback is the current into a held input per volt on fbp, output the impedance at outp
    for a differential drive, drive the outp voltage for inputs driven at +-0.5 V, and current
    the input current with the outputs held.
    """
    low, high = BAND[0] * fdrive, BAND[1] * fdrive
    conductance, cf = parallel_rc(frequency, feedback, low, high)
    if not (conductance > 0 and cf > 0):
        raise MeasureError(f"feedback network reads {conductance:.4g} S and {cf:.4g} F")

    # KCL at outp: -gm/2 + Yf/2 = v (Yo + Yf), with 1/z = Yo + Yf
    loaded = 1 / output - feedback
    transconductance = feedback - 2 * drive / output
    _, cout = parallel_rc(frequency, loaded, low, high)
    shunt = (current - 0.5 * feedback) / 0.5
    _, cin = parallel_rc(frequency, shunt, low, high)

    gm = transconductance[0].real
    output_conductance = loaded[0].real
    if not (gm > 0 and output_conductance > 0 and cout > 0 and cin >= 0):
        raise MeasureError(f"core reads gm {gm:.4g} S, output {output_conductance:.4g} S, cout {cout:.4g} F, "
                           f"cin {cin:.4g} F")
    return {"rf": 1 / conductance, "cf": cf, "gm": gm, "rout": 1 / output_conductance, "cout": cout, "cin": cin}


def fit_swing(values):
    """Largest output current per side, and the output range, for either sign of a large input.

    values holds the current out of the core into each held output (ip, in) with inp above inn (positive) and below
    it (negative), and the outputs of a second core whose drains are free (freep, freen) for both signs. The range
    is the mean of both signs at each end.
    """
    positive = 0.5 * (values["in_positive_a"] - values["ip_positive_a"])
    negative = 0.5 * (values["ip_negative_a"] - values["in_negative_a"])
    if not (positive > 0 and negative > 0):
        raise MeasureError(f"core swings {positive:.4g} A and {negative:.4g} A for a large input of either sign")
    ends = [sorted((values[f"freep_{sign}_v"], values[f"freen_{sign}_v"])) for sign in ("positive", "negative")]
    low = 0.5 * (ends[0][0] + ends[1][0])
    high = 0.5 * (ends[0][1] + ends[1][1])
    if not high - low > 1.0:
        raise MeasureError(f"core output range {low:.4g} to {high:.4g} V for a large input is under 1 V")
    return {"imax": 0.5 * (positive + negative), "vlow": low, "vhigh": high}


def fit_follower(frequency, gain, output, level_in, level_out):
    """Gain, level shift and output resistance of a follower with its band-limit resistor, at the lowest frequency."""
    resistance = output[0].real
    follow = gain[0].real
    if not (resistance > 0 and 0 < follow <= 1.05):
        raise MeasureError(f"follower reads gain {follow:.4g} and {resistance:.4g} Ohm")
    return {"gain": follow, "shift": level_out - follow * level_in, "rfollow": resistance}


def fit_demod(frequency, output, fdrive):
    """Low-pass resistor per side and capacitor across the outputs, from the differential output impedance."""
    resistance, pole = one_pole(frequency, output, WIDE[0] * fdrive, WIDE[1] * fdrive)
    if not resistance > 0:
        raise MeasureError(f"low-pass reads {resistance:.4g} Ohm")
    return {"rlp": resistance / 2, "clp": 1 / (2 * np.pi * resistance * pole)}


def fit_band(frequency, admittance, rlp, clp, fdrive):
    """Band-limit capacitance across the inputs, from the differential input admittance less the low-pass."""
    omega = 2 * np.pi * frequency
    band = admittance - 1 / (2 * rlp + 1 / (1j * omega * clp))
    _, capacitance = parallel_rc(frequency, band, WIDE[0] * fdrive, WIDE[1] * fdrive)
    if not capacitance > 0:
        raise MeasureError(f"band limit reads {capacitance:.4g} F")
    return {"cband": capacitance}


# RUNS

def prepare(folder, header, netlist):
    """Copy the corner's header and cell netlists into folder under the names that the decks include."""
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = folder / name
        if Path(source).resolve() != target.resolve():
            shutil.copyfile(source, target)
    for deck in DECKS.glob("*.sp"):
        shutil.copyfile(deck, folder / deck.name)


def run_blocks(folder):
    """Block decks in folder, the demodulator at the follower's output level."""
    for name in ("core", "swing", "follower", "otanoise"):
        run_deck(folder, name)
    level = read_values(folder / "follower.values", ["out_level_v"])["out_level_v"]
    (folder / "level.spice").write_text(f".param level={level:.6g}\n")
    run_deck(folder, "demod")


def fit_blocks(folder, header, netlist, fdrive):
    """Run the block decks in folder at the corner of header and netlist, and fit the model."""
    prepare(folder, header, netlist)
    run_blocks(folder)
    return fit(folder, fdrive)


def fit(folder, fdrive):
    """Every model parameter from the block records in folder."""
    frequency, feedback = read_response(folder / "core_feedback.data", ["y"])
    parameters = fit_core(
        frequency, feedback["y"],
        _same(frequency, folder / "core_output.data", ["z"])["z"],
        _same(frequency, folder / "core_drive.data", ["v"])["v"],
        _same(frequency, folder / "core_input.data", ["i"])["i"],
        fdrive)
    parameters.update(fit_swing(read_values(folder / "swing.values", SWING)))

    levels = read_values(folder / "follower.values", ["in_level_v", "out_level_v"])
    frequency, gain = read_response(folder / "follower_gain.data", ["g"])
    parameters.update(fit_follower(frequency, gain["g"], _same(frequency, folder / "follower_output.data", ["z"])["z"],
                                   levels["in_level_v"], levels["out_level_v"]))

    frequency, output = read_response(folder / "demod_output.data", ["z"])
    parameters.update(fit_demod(frequency, output["z"], fdrive))
    admittance = _same(frequency, folder / "demod_input.data", ["y"])["y"]
    parameters.update(fit_band(frequency, admittance, parameters["rlp"], parameters["clp"], fdrive))

    noise = read_values(folder / "otanoise.values", ["en_decade_below_v", "decade_below_hz", "en_fdrive_v", "fdrive_hz"])
    white, flicker = white_and_flicker([noise["decade_below_hz"], noise["fdrive_hz"]],
                                       [noise["en_decade_below_v"], noise["en_fdrive_v"]])
    parameters.update(white=white, flicker=flicker)
    return parameters


def _same(frequency, path, names):
    points, columns = read_response(path, names)
    if len(points) != len(frequency) or not np.allclose(points, frequency, rtol=1e-9):
        raise MeasureError(f"{path}: its frequencies differ from the feedback run's")
    return columns


# OUTPUT

def model_card(parameters):
    """A .model line for the channel model with every fitted parameter."""
    fields = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model {MODEL} channel {fields}\n"


def gbw(parameters):
    """Unity-gain frequency of the loaded OTA, Hz."""
    return parameters["gm"] / (2 * np.pi * (parameters["cout"] + parameters["cf"]))


def figures(parameters, fdrive):
    """Fitted values in the units of the record."""
    return {
        "gm_us": 1e6 * parameters["gm"],
        "gbw_mhz": 1e-6 * gbw(parameters),
        "rout_mohm": 1e-6 * parameters["rout"],
        "cout_ff": 1e15 * parameters["cout"],
        "cin_ff": 1e15 * parameters["cin"],
        "imax_ua": 1e6 * parameters["imax"],
        "vlow_v": parameters["vlow"],
        "vhigh_v": parameters["vhigh"],
        "rf_mohm": 1e-6 * parameters["rf"],
        "cf_ff": 1e15 * parameters["cf"],
        "en_white_nv": 1e9 * math.sqrt(parameters["white"]),
        "en_fdrive_nv": 1e9 * math.sqrt(parameters["white"] + parameters["flicker"] / fdrive),
        "follower_gain": parameters["gain"],
        "follower_rout_kohm": 1e-3 * parameters["rfollow"],
        "band_cap_pf": 1e12 * parameters["cband"],
        "lowpass_r_kohm": 1e-3 * parameters["rlp"],
        "lowpass_c_pf": 1e12 * parameters["clp"],
    }


def explain(parameters, fdrive):
    """One line for each fitted value, saying where it comes from."""
    band = f"{BAND[0] * fdrive / 1e3:.1f} to {BAND[1] * fdrive / 1e3:.1f} kHz"
    corner = parameters["flicker"] / parameters["white"] if parameters["white"] > 0 else math.inf
    lines = [
        f"gm {1e6 * parameters['gm']:.2f} uS: output current per volt of inp - inn at 10 Hz, per side, "
        "from the outp voltage and impedance with the inputs driven",
        f"rout {1e-6 * parameters['rout']:.0f} MOhm: real part of the output admittance at 10 Hz once RF is taken out",
        f"cout {1e15 * parameters['cout']:.1f} fF: output admittance less RF and CF, {band}, with the CMFB sense, "
        "wiring and follower gate",
        f"GBW {1e-6 * gbw(parameters):.2f} MHz: gm over 2 pi (cout + CF), the one pole of the loaded OTA",
        f"cin {1e15 * parameters['cin']:.0f} fF: input current with the outputs held, less RF and CF, {band}",
        f"imax {1e6 * parameters['imax']:.3f} uA: largest output current per side, half the difference of the "
        "drain currents into outputs held at vcm with 0.5 V across the inputs, mean of both signs; the model's OTA "
        "gives imax tanh(gm vd / 2 imax) a side",
        f"output range {parameters['vlow']:.3f} to {parameters['vhigh']:.3f} V: a second core with each drain on its "
        "feedback net and 0.5 V across the inputs, lowest and highest output, mean of both signs; the model's outputs "
        "meet a steep smooth limit there",
        f"RF {1e-6 * parameters['rf']:.3f} MOhm: real part of the feedback admittance, {band}",
        f"CF {1e15 * parameters['cf']:.1f} fF: imaginary part of the feedback admittance, {band}; below the drawn "
        "90 fF because RF's body capacitance returns part of the current to ground",
        f"en {1e9 * math.sqrt(parameters['white']):.1f} nV/rtHz white with a flicker corner at {corner / 1e3:.2f} kHz: "
        "the core as a unity-gain follower, .noise at fdrive and a decade below",
        f"follower gain {parameters['gain']:.4f} and level shift {parameters['shift']:.3f} V: .ac at 10 Hz and .op "
        "with 1.1 V in",
        f"follower rout {1e-3 * parameters['rfollow']:.1f} kOhm: real part of the output impedance at 10 Hz, "
        "band-limit resistor included",
        f"low-pass {1e-3 * parameters['rlp']:.1f} kOhm a side with {1e12 * parameters['clp']:.1f} pF across: one pole "
        "fitted to the output impedance with the crossbar held, switch resistance included",
        f"band limit {1e12 * parameters['cband']:.1f} pF across the crossbar inputs: differential input admittance "
        "of the demodulator less the fitted low-pass, up to ten times fdrive, with each input's capacitance to "
        "ground counted at half",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.fit",
                                     description="Run the block decks and fit the channel model at one corner.")
    parser.add_argument("--folder", type=Path, required=True, help="run folder")
    parser.add_argument("--header", type=Path, required=True, help="the corner's model header")
    parser.add_argument("--netlist", type=Path, required=True, help="the cell netlists")
    parser.add_argument("--fdrive", type=float, required=True, help="drive frequency, Hz")
    options = parser.parse_args()

    parameters = fit_blocks(options.folder, options.header, options.netlist, options.fdrive)
    (options.folder / f"{MODEL}.spice").write_text(model_card(parameters))
    for line in explain(parameters, options.fdrive):
        print(f"# {line}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        raise SystemExit(f"model.fit: {error}")
