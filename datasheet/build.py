import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from measure import MeasureError
from measure.chain import demodulated_per_ff
from measure.files import finite_number, read_csv, read_sweep, read_values
from measure.periodic import whole_periods
from measure.sweep import phase_margin, value_at

matplotlib.use("Agg")
from matplotlib import pyplot as plt

GENERATOR = "make datasheet (python3 -m datasheet.build)"
CURVE_CORNERS = ["typical", "slow", "fast"]
MODEL_COLUMNS = ["delta_c_ff", "demod_mv", "transistor_mv"]
MODEL_RUN = "signoff sim signoff/rhimex.toml model --corner typical,slow,fast --samples 0"
SWEEP_FIGURES = ["full_scale_ff", "model_fullscale_mv", "transistor_fullscale_mv", "model_linearity_pct",
                 "transistor_compression_pct", "fullscale_error_pct"]
MODEL_FIGURES = [  # name, label, format
    ("demod_error_pct", "Demodulated output, model against transistors (%)", "{:+.2f}"),
    ("transistor_mv_per_ff", "Transistors, chain (mV/fF)", "{:.3f}"),
    ("model_mv_per_ff", "Model, chain (mV/fF)", "{:.3f}"),
    ("gain_mv_per_ff", "Model transresistance at fdrive (mV/fF)", "{:.3f}"),
    ("noise_zf", "Model input-referred noise at fdrive (zF/rtHz)", "{:.1f}"),
    ("noise_demod_zf", "Model noise after the demodulator, estimate (zF/rtHz)", "{:.1f}"),
    ("full_scale_ff", "Full scale, 1.0 V peak at the OTA outputs (fF)", "{:.0f}"),
    ("dr_db", "Dynamic range in 10 Hz, estimate (dB)", "{:.1f}"),
    ("gm_us", "OTA gm (uS)", "{:.2f}"),
    ("gbw_mhz", "OTA GBW with its load (MHz)", "{:.1f}"),
    ("rout_mohm", "OTA output resistance (MOhm)", "{:.0f}"),
    ("cout_ff", "OTA output load less CF (fF)", "{:.1f}"),
    ("cin_ff", "Input capacitance of the core (fF)", "{:.0f}"),
    ("rf_mohm", "RF (MOhm)", "{:.3f}"),
    ("cf_ff", "CF, effective at the carrier (fF)", "{:.1f}"),
    ("en_white_nv", "en, white part (nV/rtHz)", "{:.1f}"),
    ("en_fdrive_nv", "en at fdrive (nV/rtHz)", "{:.1f}"),
    ("follower_gain", "Follower gain", "{:.4f}"),
    ("follower_rout_kohm", "Follower output resistance (kOhm)", "{:.1f}"),
    ("band_cap_pf", "Band-limit capacitor (pF)", "{:.1f}"),
    ("lowpass_r_kohm", "Low-pass resistor, each side (kOhm)", "{:.1f}"),
    ("lowpass_c_pf", "Low-pass capacitor across the outputs (pF)", "{:.1f}"),
    ("core_out_mv", "Core output against vcm in the fit (mV)", "{:.1f}"),
]
DPI = 100
PLOT_LIMIT = 200_000  # bytes
CHAIN_PERIODS = 8  # as measure.chain averages
CURVE_TOLERANCE = {"relative": 0.01, "deg": 0.5}

PINS = {
    "vdd": ("supply", "3.0 to 3.6 V"),
    "vss": ("ground", "substrate tap of the core"),
    "iref": ("input", "bias reference, 1 uA into the pin"),
    "vcm": ("input", "common mode of the inputs and outputs, 1.1 V through 10 kOhm"),
    "clk": ("input", "drive clock, 0 to vdd, in phase with the sensor drive"),
    "inp": ("input", "stator 1, 2 pF parasitic to ground"),
    "inn": ("input", "stator 2, 2 pF parasitic to ground"),
    "outp": ("output", "amplifier output, drains of the OTA joined to the feedback net"),
    "outn": ("output", "amplifier output, complement of outp"),
    "demp": ("output", "demodulated output after the low-pass"),
    "demn": ("output", "demodulated output, complement of demp"),
}

DECIMALS = {"zF/rtHz": 1, "mV/fF": 2, "dBc": 1, "deg": 1, "mV": 1, "dB": 1, "uA": 1, "us": 1, "%": 2}

COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)(?: on the ([a-z ]+?))?: (.*)$")


class DatasheetError(Exception):
    pass


# INPUT FILES

def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing, run signoff first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def load_config(path, seen=()):
    """Corners and rows of a signoff configuration with its includes."""
    path = Path(path)
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    try:
        config = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    merged = {"corner": [], "spec": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(include, (*seen, path)).items():
            merged[key] += entries
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def check_fresh(report, path):
    """Fail unless every input that the run hashed still has its hash."""
    inputs = report.get("inputs")
    if not inputs:
        raise DatasheetError(f"{path}: lists no inputs, so its age cannot be checked")
    changed = []
    for name, digest in inputs.items():
        file = Path(name)
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{path}: {', '.join(changed)} changed since the run, so run it again")


def load_values_csv(path):
    """Rows of signoff's spec/values.csv as {(row, where): [(value, unit, netlist), ...]}."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing, run signoff first") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header must be row,where,value,unit,netlist")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, not 5")
        row, where, text, unit, netlist = line
        try:
            value = finite_number(text, f"{path} line {number}")
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        values.setdefault((row, where), []).append((value, unit, netlist))
    return values


def channel_pins(path):
    match = re.search(r"^\.subckt\s+channel\s+(.*)$", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: holds no .subckt channel")
    pins = match.group(1).split()
    if sorted(pins) != sorted(PINS):
        raise DatasheetError(f"{path}: pins {' '.join(pins)} differ from the datasheet's {' '.join(PINS)}")
    return pins


def block_diagram(path):
    match = re.search(r"^```\n(.*?)^```", Path(path).read_text(), re.MULTILINE | re.DOTALL)
    if not match or "demodulator" not in match.group(1):
        raise DatasheetError(f"{path}: holds no block diagram")
    return match.group(1).rstrip("\n")


def netlist_level(netlists):
    """Which blocks a run simulated from extracted layout and which from schematic."""
    folder = Path(netlists)
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise DatasheetError(f"{folder}: holds no netlists, so the run's level is unknown")
    schematic = sorted(file.name.removesuffix(".schematic.spice") for file in files
                       if file.name.endswith(".schematic.spice"))
    extracted = sorted(file.stem for file in files if not file.name.endswith(".schematic.spice"))
    return extracted, schematic


def level_label(level):
    extracted, schematic = level
    return ", ".join(part for part in (extracted and f"extracted {words(extracted)}",
                                       schematic and f"schematic {words(schematic)}") if part)


def level_prose(level):
    extracted, schematic = level
    parts = []
    if extracted:
        parts.append(f"the {words(extracted)} from {'its' if len(extracted) == 1 else 'their'} extracted layout")
    if schematic:
        parts.append(f"the {words(schematic)} blocks from their schematics")
    return " and ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def commit():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short=10", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  ":!doc/datasheet.rst", ":!doc/datasheet_*.png")
    return head + (" with uncommitted changes" if changed else "")


# RESULTS

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != -high else f"within {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def number(value, unit):
    return f"{value:.{DECIMALS.get(unit, 3)}f}"


def results(config, report, values, report_path):
    """Every row of the configuration with its verdict and a cell for each corner."""
    corners = [corner["name"] for corner in config["corner"]]
    spec = report.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError(f"{report_path}: has no spec check")
    items = {item["name"]: item for item in spec["items"]}
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.groups()[1:]
    figures = report.get("figures", {})

    rows = []
    for row in config["spec"]:
        name, unit = row["name"], row.get("unit", "")
        entry = {"row": row, "name": name, "unit": unit, "limit": limit_text(row), "cells": {}}
        if name in items:
            item = items[name]
            measured = not (item["status"] == "fail" and not any(key[0] == name for key in values))
            entry["verdict"] = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
            entry["reason"] = item.get("pending") or item["text"]
            entry["pending"] = bool(item.get("pending"))
        elif name in stretch:
            verdict, _, detail = stretch[name]
            measured = verdict != "not measured"
            # a row with no limit is only recorded
            entry["verdict"] = "recorded" if verdict == "measured" else verdict
            entry["reason"] = detail
        else:
            raise DatasheetError(f"{report_path}: row {name} is neither judged nor noted")

        if not measured:
            entry["verdict"] = "not measured"
            rows.append(entry)
            continue

        units = {found_unit for (row_name, _), found in values.items() if row_name == name
                 for _, found_unit, _ in found}
        if units - {unit}:
            raise DatasheetError(f"{report_path}: row {name} is in {unit}, but spec/values.csv gives "
                                 f"{', '.join(sorted(units))}")
        if row.get("samples"):
            entry["cells"] = sampled_cells(row, values, corners, report_path)
        else:
            for corner in row.get("corners", corners):
                found = values.get((name, corner), [])
                if len(found) != 1:
                    raise DatasheetError(f"{report_path}: row {name} has {len(found) or 'no'} figures at {corner} "
                                         "in spec/values.csv, where one is expected")
                entry["cells"][corner] = number(found[0][0], unit)

        worst = figures.get(f"spec.{name}")
        if worst is None:
            raise DatasheetError(f"{report_path}: figure spec.{name} missing")
        every = [value for (row_name, _), found in values.items() if row_name == name for value, _, _ in found]
        if not any(math.isclose(worst, value, rel_tol=1e-6, abs_tol=1e-9) for value in every):
            raise DatasheetError(f"{report_path}: spec.{name} = {worst} is none of the values in spec/values.csv, "
                                 "so they come from different runs")
        rows.append(entry)
    return corners, rows


def sampled_cells(row, values, corners, report_path):
    """A mismatch row as one cell at each corner that it was sampled at."""
    name, unit, samples = row["name"], row.get("unit", ""), row["samples"]
    cells = {}
    for corner in corners:
        found = [value for (row_name, where), entries in values.items()
                 if row_name == name and re.match(rf"^{corner}\b", where) for value, _, _ in entries]
        if not found:
            continue
        if row.get("statistic") == "3sigma":
            if len(found) != 2:
                raise DatasheetError(f"{report_path}: row {name} at {corner} needs the two 3 sigma bounds")
            cells[corner] = f"{number(min(found), unit)} to {number(max(found), unit)} (3 sigma of {samples})"
        else:
            if len(found) != samples:
                raise DatasheetError(f"{report_path}: row {name} at {corner} has {len(found)} of {samples} samples")
            worst = min(found) if "min" in row else max(found)
            cells[corner] = f"{number(worst, unit)} (worst of {samples})"
    if not cells:
        raise DatasheetError(f"{report_path}: row {name} has no sampled figure in spec/values.csv")
    return cells


def post_figures(folder, corners, names):
    """Figures that a bench's post script printed at each corner."""
    table = {}
    for corner in corners:
        path = Path(folder) / corner / "post.log"
        try:
            table[corner] = read_values(path, names)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
    return table


# CURVES

def footer(figure, lines):
    width = int(figure.get_figwidth() * 19)  # characters at 6.5 pt
    wrapped = [part for line in lines for part in textwrap.wrap(line, width)]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=6.5, color="0.35", va="bottom", ha="left")
    return len(wrapped)


def finish(figure, run):
    lines = footer(figure, run)
    figure.tight_layout(rect=(0, (0.2 + 0.14 * lines) / figure.get_figheight(), 1, 1))


def save(figure, path, description):
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Description": description})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over {PLOT_LIMIT}")


def curve_folder(runs, bench, corner):
    return Path(runs) / "spec" / bench / corner


def read_curves(runs, bench, name, columns):
    curves = {}
    for corner in CURVE_CORNERS:
        try:
            curves[corner] = read_sweep(curve_folder(runs, bench, corner) / name, columns)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
    return curves


def plot_transresistance(curves, fdrive, path, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner, wave in curves.items():
        gain = value_at(wave["frequency"], wave["gain_mv"], fdrive)
        magnitude.loglog(wave["frequency"], wave["gain_mv"], color=COLOURS[corner],
                         label=f"{corner}, {gain:.2f} mV/fF at {fdrive / 1e3:g} kHz")
        phase.semilogx(wave["frequency"], wave["phase_deg"], color=COLOURS[corner], label=corner)
    for axis in (magnitude, phase):
        axis.axvline(fdrive, color="0.5", linestyle=":", linewidth=1)
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.set_ylabel("transresistance (mV/fF)")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("outp - outn per fF of C1 - C2", fontsize=10)
    finish(figure, run)
    save(figure, path, "Transresistance against frequency")


def plot_noise(curves, fdrive, limit, path, run):
    figure, axis = plt.subplots(figsize=(7, 4.4))
    spots = {}
    for corner, wave in curves.items():
        density = 1e6 * wave["onoise_v"] / wave["gain_v"]
        if not np.all(np.isfinite(density)) or not np.all(density > 0):
            raise DatasheetError(f"noise curve at {corner}: the gain or the noise is not above zero everywhere")
        spots[corner] = value_at(wave["frequency"], density, fdrive)
        axis.loglog(wave["frequency"], density, color=COLOURS[corner],
                    label=f"{corner}, {spots[corner]:.1f} zF/rtHz at {fdrive / 1e3:g} kHz")
    axis.axvline(fdrive, color="0.5", linestyle=":", linewidth=1)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1,
                 label=f"limit at {fdrive / 1e3:g} kHz, {limit:g} zF/rtHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (zF/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Output noise of outp - outn over the transresistance", fontsize=10)
    finish(figure, run)
    save(figure, path, "Input-referred noise density against frequency")
    return spots


def plot_loop(curves, path, run):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.8), sharex=True)
    margins = {}
    for column, (loop, title) in enumerate([("dm", "differential loop"), ("cm", "common-mode loop")]):
        magnitude, phase = axes[0, column], axes[1, column]
        for corner, wave in curves.items():
            frequency, gain, angle = wave["frequency"], wave[f"{loop}_db"], wave[f"{loop}_phase_deg"]
            try:
                crossover, margin = phase_margin(frequency, gain, angle)
            except MeasureError as error:
                raise DatasheetError(f"{loop} loop at {corner}: {error}") from None
            margins[corner, loop] = (crossover, margin)
            colour = COLOURS[corner]
            magnitude.semilogx(frequency, gain, color=colour,
                               label=f"{corner}, {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            phase.semilogx(frequency, angle, color=colour)
            magnitude.plot([crossover], [0], "o", color=colour, markersize=4)
            phase.plot([crossover, crossover], [margin - 180, -180], color=colour, linewidth=2.5, alpha=0.6)
            phase.plot([crossover], [margin - 180], "o", color=colour, markersize=4)
        magnitude.axhline(0, color="0.4", linewidth=0.8)
        phase.axhline(-180, color="0.4", linewidth=0.8)
        magnitude.set_title(title, fontsize=10)
        magnitude.legend(fontsize=7, title="phase margin", title_fontsize=7)
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("loop phase (deg)")
    finish(figure, run)
    save(figure, path, "Loop gain and phase of the differential and common-mode loops")
    return margins


def plot_chain(records, fdrive, path, run):
    figure, (sensor, output) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    gains = {}
    for corner, record in records.items():
        try:
            gain, peak, wave = demodulated_per_ff(record, fdrive, CHAIN_PERIODS)
            window = whole_periods(wave["time"], fdrive, CHAIN_PERIODS)
        except MeasureError as error:
            raise DatasheetError(f"chain at {corner}: {error}") from None
        time, vdem, plate = wave["time"], wave["vdem"], wave["dc"]
        mean = gain * peak
        gains[corner] = 1e3 * gain
        colour = COLOURS[corner]
        if corner == "typical":
            sensor.plot(1e6 * time, plate, color=colour, linewidth=0.8, label=f"{corner}, {peak:.1f} fF peak")
        output.plot(1e6 * time, 1e3 * vdem, color=colour, linewidth=0.8,
                    label=f"{corner}, mean {1e3 * mean:.1f} mV, {gains[corner]:.2f} mV/fF")
        output.plot(1e6 * time[window][[0, -1]], [1e3 * mean] * 2, color=colour, linestyle="--", linewidth=1)
    sensor.set_ylabel("C1 - C2 (fF)")
    sensor.legend(fontsize=8, loc="upper right")
    sensor.set_title("Sensor model and whole channel, 10 uA drive in phase with clk", fontsize=10)
    output.set_ylabel("demp - demn (mV)")
    output.set_xlabel("time (us)")
    output.legend(fontsize=8, loc="lower right")
    for axis in (sensor, output):
        axis.grid(True, linewidth=0.3)
    finish(figure, run)
    save(figure, path, "Demodulated output of the chain against time")
    return gains


def read_model_sweep(path):
    """The channel model's amplitude sweep, C1 - C2 rising from above zero."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing. It is the channel model's amplitude sweep, "
                             "written by make model-sweep CORNER=typical")
    try:
        table = read_csv(path, MODEL_COLUMNS, blank=["transistor_mv"])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    delta = table["delta_c_ff"]
    if not delta[0] > 0 or not np.all(np.diff(delta) > 0):
        raise DatasheetError(f"{path}: delta_c_ff must rise from above zero")
    if len(delta) < 2:
        raise DatasheetError(f"{path}: one amplitude is no sweep")
    return table


def plot_model(table, channel_gain, path, run):
    figure, (output, gain) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    delta, model = table["delta_c_ff"], table["demod_mv"]
    points = ~np.isnan(table["transistor_mv"])
    magnitude = np.abs(model)
    if not np.all(magnitude > 0):
        raise DatasheetError("the model's demodulated output is zero at some amplitude")
    output.loglog(delta, magnitude, color="tab:blue", label="channel model")
    gain.semilogx(delta, magnitude / delta, color="tab:blue", label="channel model")
    if points.any():
        transistors = np.abs(table["transistor_mv"][points])
        output.loglog(delta[points], transistors, "o", color="tab:red", markersize=5, label="transistors")
        gain.semilogx(delta[points], transistors / delta[points], "o", color="tab:red", markersize=5,
                      label="transistors")
    gain.axhline(channel_gain, color="0.5", linestyle=":", linewidth=1,
                 label=f"chain row at typical, {channel_gain:.2f} mV/fF")
    output.set_ylabel("|demp - demn| (mV)")
    output.set_title("Demodulated output against C1 - C2 amplitude, typical", fontsize=10)
    gain.set_ylabel("output per fF (mV/fF)")
    gain.set_xlabel("C1 - C2 peak (fF)")
    for axis in (output, gain):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    finish(figure, run)
    save(figure, path, "Demodulated output against C1 - C2 amplitude")
    return int(points.sum())


def model_log(path, names):
    """Figures that a model command printed, each of names present."""
    try:
        return read_values(path, names)
    except MeasureError as error:
        raise DatasheetError(f"{error}; run the model first") from None


# TEXT

def list_table(header, lines, widths, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" if item != "" else "     -" for item in line[1:]]
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def figure_block(path, caption):
    return [f".. figure:: {path.name}", "   :width: 100%", "", f"   {caption}", ""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def escape(text):
    return text.replace("*", r"\*").replace("`", r"\`").replace("|", r"\|")


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.build",
                                     description="Writes doc/datasheet.rst and its plots from fresh runs.")
    parser.add_argument("--config", default="signoff/rhimex.toml")
    parser.add_argument("--report", default="build/signoff/rhimex/report.json")
    parser.add_argument("--core", default="build/signoff/core/report.json")
    parser.add_argument("--curves", default="build/datasheet/curves",
                        help="--out folder of signoff sim datasheet/rhimex.toml frontend_sweep loop_sweep")
    parser.add_argument("--sweep", default="build/model/typical/sweep.csv")
    parser.add_argument("--sweep-log", default="build/signoff/sweep.sim.model_sweep/spec/model_sweep/typical/command.log",
                        help="log of the model sweep, with its printed figures")
    parser.add_argument("--model", default="build/datasheet/model",
                        help="--out folder of signoff sim signoff/rhimex.toml model --corner typical,slow,fast")
    parser.add_argument("--layout", default="doc/core_layout.png")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--staging", default="build/datasheet/staging")
    options = parser.parse_args(arguments)
    try:
        write(options)
    except (DatasheetError, MeasureError, OSError) as error:
        sys.exit(f"datasheet: {error}")


def write(options):
    out = Path(options.out)
    report_path, core_path = Path(options.report), Path(options.core)
    config = load_config(options.config)
    report, core = load_json(report_path), load_json(core_path)
    check_fresh(report, report_path)
    check_fresh(core, core_path)
    run_folder = report_path.parent
    values = load_values_csv(run_folder / "spec" / "values.csv")
    corners, rows = results(config, report, values, report_path)
    pins = channel_pins("circuit/channel.spice")
    diagram = block_diagram("README.md")
    revision = commit()

    model = read_model_sweep(options.sweep)
    sweep_figures = model_log(options.sweep_log, SWEEP_FIGURES)
    fits = {corner: model_log(Path(options.model) / "spec" / "model" / corner / "command.log",
                              [name for name, _, _ in MODEL_FIGURES])
            for corner in CURVE_CORNERS}
    layout = Path(options.layout)
    if not layout.is_file():
        raise DatasheetError(f"{layout}: missing, run make render")
    if layout.stat().st_size > PLOT_LIMIT:
        raise DatasheetError(f"{layout}: {layout.stat().st_size} bytes, over {PLOT_LIMIT}")

    typical = next(corner for corner in config["corner"] if corner["name"] == "typical")
    fdrive = typical["params"]["fdrive"]
    signoff_level = netlist_level(run_folder / "netlists")
    curve_level = netlist_level(Path(options.curves) / "netlists")
    if curve_level != signoff_level:
        raise DatasheetError(f"the curve runs simulate the {level_prose(curve_level)}, but the sign-off run "
                             f"the {level_prose(signoff_level)}")
    core_figures = core.get("figures", {})
    for name in ("core.area_um2", "core.wiring_fF"):
        if name not in core_figures:
            raise DatasheetError(f"{core_path}: figure {name} missing")
    for check in ("drc", "lvs"):
        if not core.get("checks", {}).get(check, {}).get("items"):
            raise DatasheetError(f"{core_path}: no {check} result")
    for name, found in ((report_path, report), (core_path, core)):
        if found.get("verdict") not in ("PASS", "OPEN"):
            raise DatasheetError(f"{name}: verdict {found.get('verdict')}, but the datasheet needs a run "
                                 "that passed or is open")

    # figures that no row judges
    frontend = post_figures(run_folder / "spec" / "frontend", corners, ["en_nv", "demod_gain_mv_per_ff", "noise_fold"])
    thd = post_figures(run_folder / "spec" / "thd", corners, ["fullscale_demod_error_pct"])

    # plots
    signoff_run = f"signoff run {options.config}"
    curve_run = ("signoff sim datasheet/rhimex.toml frontend_sweep loop_sweep "
                 f"--corner {','.join(CURVE_CORNERS)} --samples 0")
    # Plots are drawn in the staging folder and join the datasheet only when every check has passed.
    staging = Path(options.staging)
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    plots = {name: staging / f"datasheet_{name}.png" for name in ("transresistance", "noise", "loop", "chain", "model")}

    def stamp(run, level):
        return [f"Generated by {GENERATOR} at commit {revision}.", f"Run: {run}. Netlist: {level}."]

    transresistance = read_curves(options.curves, "frontend_sweep", "transresistance.wave", ["gain_mv", "phase_deg"])
    plot_transresistance(transresistance, fdrive, plots["transresistance"], stamp(curve_run, level_label(curve_level)))

    noise_row = next(row for row in config["spec"] if row["name"] == "noise")
    noise = read_curves(options.curves, "frontend_sweep", "noise.wave", ["onoise_v", "gain_v"])
    for corner in CURVE_CORNERS:
        if not np.allclose(noise[corner]["frequency"], transresistance[corner]["frequency"], rtol=1e-9):
            raise DatasheetError(f"frontend_sweep at {corner}: the noise and .ac sweeps differ in frequency")
    spots = plot_noise(noise, fdrive, noise_row["max"], plots["noise"], stamp(curve_run, level_label(curve_level)))

    loop = read_curves(options.curves, "loop_sweep", "loop.wave", ["dm_db", "dm_phase_deg", "cm_db", "cm_phase_deg"])
    margins = plot_loop(loop, plots["loop"], stamp(curve_run, level_label(curve_level)))

    chain_records = {corner: run_folder / "spec" / "chain" / corner / "chain.wave" for corner in CURVE_CORNERS}
    chain_gains = plot_chain(chain_records, fdrive, plots["chain"], stamp(signoff_run, level_label(signoff_level)))

    channel_gain = float(values[("channel_typical", "typical")][0][0])
    transistor_points = plot_model(model, channel_gain, plots["model"],
                                   stamp(f"make model-sweep CORNER=typical ({options.sweep})", "channel model"))

    # curves against the signed-off figures
    for corner in CURVE_CORNERS:
        wave = transresistance[corner]
        gain = value_at(wave["frequency"], wave["gain_mv"], fdrive)
        pairs = [("gain", gain, "relative"), ("noise", spots[corner], "relative"),
                 ("phase_margin_dm", margins[corner, "dm"][1], "deg"),
                 ("phase_margin_cm", margins[corner, "cm"][1], "deg"),
                 ("channel", chain_gains[corner], "relative")]
        for row, curve, kind in pairs:
            table = values[(row, corner)][0][0]
            error = abs(curve / table - 1) if kind == "relative" else abs(curve - table)
            if error > CURVE_TOLERANCE[kind]:
                raise DatasheetError(f"the curve at {corner} gives {curve:.4g} against {table:.4g} of row {row}, "
                                     "so the curve runs and the sign-off run differ")

    text = render(config=config, report=report, core=core, corners=corners, rows=rows,
                  pins=pins, diagram=diagram, revision=revision, fdrive=fdrive, plots=plots,
                  signoff_run=signoff_run, curve_run=curve_run, signoff_level=signoff_level,
                  curve_level=curve_level, frontend=frontend, thd=thd, margins=margins,
                  transistor_points=transistor_points, layout=layout, sweep=options.sweep,
                  sweep_figures=sweep_figures, sweep_last=float(model["delta_c_ff"][-1]), fits=fits, model_level=level_label(netlist_level(Path(options.model) / "netlists")))
    (staging / "datasheet.rst").write_text(text)
    for path in [*plots.values(), staging / "datasheet.rst"]:
        shutil.move(path, out / path.name)


def render(**facts):
    config, corners, rows = facts["config"], facts["corners"], facts["rows"]
    report, core = facts["report"], facts["core"]
    plots, fdrive = facts["plots"], facts["fdrive"]
    typical = next(corner for corner in config["corner"] if corner["name"] == "typical")
    params = typical["params"]
    supplies = [corner["vdd"] for corner in config["corner"]]
    temperatures = [corner["temp"] for corner in config["corner"]]
    area = core["figures"]["core.area_um2"]
    wiring = core["figures"]["core.wiring_fF"]

    text = [
        ".. Generated by " + GENERATOR + " at commit " + facts["revision"] + ". Do not edit by hand.",
        "",
        *heading("Rhimex capacitive read-out channel", "="),
    ]
    text += paragraph(
        "Rhimex reads the two stators of a Lorentz-force MEMS magnetometer on IHP SG13G2.",
        f"The rotor is biased {params['vrotor']:g} V above the input common mode, so a change of C1 - C2 at the",
        f"{fdrive / 1e3:g} kHz resonance becomes a current into a fully differential transresistance amplifier.",
        "Its feedback is RF (rhigh) in parallel with CF (cap_cmim), a CMFB holds both outputs at vcm, and PMOS",
        "source followers drive a square-wave demodulator clocked by the drive clock.",
        "An rppd and cap_cmim low-pass smooths the demodulated output.",
        "Gain and noise are stated per fF of C1 - C2.")
    text += ["::", ""] + ["   " + line for line in facts["diagram"].splitlines()] + [""]

    # pins
    text += heading("Pins", "-")
    text += paragraph("The channel is the subcircuit ``channel`` in circuit/channel.spice.")
    text += list_table(["Pin", "Direction", "Use"],
                       [[f"``{pin}``", *PINS[pin]] for pin in facts["pins"]], [12, 12, 60])

    # operating conditions
    text += heading("Operating conditions", "-")
    text += list_table(["Condition", "Value"], [
        ["Supply (vdd)", f"{min(supplies):.1f} to {max(supplies):.1f} V"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["Drive and clock frequency (fdrive)", f"{fdrive / 1e3:g} kHz"],
        ["Rotor bias above vcm (vrotor)", f"{params['vrotor']:g} V"],
        ["Stator parasitic capacitance (cstator)", f"{params['cstator'] * 1e12:g} pF each"],
        ["Bias reference (iref)", "1 uA"],
        ["Common mode (vcm)", "1.1 V through 10 kOhm"],
        ["Clock", "0 to vdd, 20 ns edges, through 1 kOhm"],
    ], [40, 40])
    text += paragraph("The sign-off run covers these corners.")
    text += list_table(["Corner", "Devices", "Resistors", "Capacitors", "vdd (V)", "Temperature (C)"],
                       [[corner["name"], corner["process"], corner.get("res", "typical"),
                         corner.get("cap", "typical"), f"{corner['vdd']:.1f}", f"{corner['temp']:g}"]
                        for corner in config["corner"]], [16, 10, 10, 10, 10, 14])

    # results
    text += heading("Results", "-")
    text += paragraph(
        f"Each figure is taken from one run of ``{facts['signoff_run']}``, whose verdict was",
        f"{report['verdict']}.",
        f"It simulates {level_prose(facts['signoff_level'])}.",
        "The mismatch rows are sampled at typical only, and a stretch row gates nothing.",
        "A row that the run could not measure is shown as not measured, with its reason below the table.")
    lines, reasons = [], []
    for entry in rows:
        row = entry["row"]
        label = f"{entry['name']} ({entry['unit']})" if entry["unit"] else entry["name"]
        if row.get("stretch"):
            label += ", stretch"
        verdict = entry["verdict"]
        if verdict == "not measured":
            cells = ["**not measured**"] + [""] * (len(corners) - 1)
            reasons.append(f"- {entry['name']} is not measured: {escape(entry['reason'])}.")
            verdict = "open" if entry.get("pending") else verdict
        else:
            cells = [entry["cells"].get(corner, "") for corner in corners]
        lines.append([label, entry["limit"], *cells, verdict if verdict in ("met", "recorded") else f"**{verdict}**"])
    text += list_table(["Row", "Limit", *corners, "Verdict"], lines, [24, 10] + [9] * len(corners) + [9])
    if reasons:
        text += reasons + [""]

    text += paragraph("A blank cell is a corner that the row does not judge.")
    supply = next(entry for entry in rows if entry["name"] == "supply_current")
    text += list_table(["Figure", "Value", "Run"], [
        ["Core area (core.area_um2)", f"{area:.0f} um2", "``signoff run signoff/core.toml``"],
        ["Supply current at typical (supply_current)", f"{supply['cells']['typical']} uA",
         f"``{facts['signoff_run']}``"],
    ], [40, 20, 40])

    text += heading("Figures no row judges", "~")
    frontend, thd = facts["frontend"], facts["thd"]
    text += list_table(["Figure", *corners], [
        ["OTA input noise, en_nv (nV/rtHz)", *[f"{frontend[c]['en_nv']:.1f}" for c in corners]],
        ["Noise fold over the odd harmonics, noise_fold", *[f"{frontend[c]['noise_fold']:.3f}" for c in corners]],
        ["Demodulated gain, demod_gain_mv_per_ff (mV/fF)",
         *[f"{frontend[c]['demod_gain_mv_per_ff']:.2f}" for c in corners]],
        ["Full-scale demodulation error, fullscale_demod_error_pct (%)",
         *[f"{thd[c]['fullscale_demod_error_pct']:.2f}" for c in corners]],
    ], [30] + [10] * len(corners))
    text += paragraph(
        "The noise after the demodulator (the noise_demod row) is an estimate from .noise of the linear",
        "front end, because ngspice has no periodic noise analysis and its devices are silent in transient.",
        "It folds the noise at the crossbar input over the odd harmonics of the carrier (noise_fold) and",
        "adds the low-pass resistors' noise at baseband.",
        "The demodulated gain comes from a short clocked transient of the front-end bench, and the",
        "full-scale demodulation error compares the demodulated gain at 1.0 V peak with the gain at a",
        "tenth of it.")

    # curves
    margins = facts["margins"]
    curve_note = f"Run: ``{facts['curve_run']}``, {level_label(facts['curve_level'])}."
    text += heading("Curves", "-")
    text += paragraph(
        "The curves come from benches that judge no row of the specification. They are kept in",
        "datasheet/rhimex.toml, which includes the project's configuration and so simulates the same netlists.",
        "The generator checks that each curve passes through the signed-off figure at",
        f"{fdrive / 1e3:g} kHz (1 % for gain, noise and chain gain, 0.5 deg for the margins).")

    text += heading("Transresistance", "~")
    text += paragraph(
        "The plates are driven in antiphase for 1 fF of C1 - C2. Below the feedback zero the gain rises with",
        "frequency, because the sensor current is the derivative of the plate charge. Above the zero it",
        "flattens at the rotor bias over CF and falls again past the loop crossover.")
    text += figure_block(plots["transresistance"],
                         f"Transresistance and phase of outp - outn against frequency. {curve_note}")

    text += heading("Noise", "~")
    text += paragraph(
        "The output noise of outp - outn is divided by the transresistance at each frequency.",
        "The density falls with frequency up to the carrier because the signal gain rises there.")
    text += figure_block(plots["noise"], f"Input-referred noise density against frequency. {curve_note}")

    text += heading("Loop gain", "~")
    summary = ", ".join(f"{corner} {margins[corner, 'dm'][1]:.1f} and {margins[corner, 'cm'][1]:.1f} deg"
                        for corner in CURVE_CORNERS)
    text += paragraph(
        "Both loops are cut between the OTA drains and the feedback net by Tian probes, a differential pair",
        "for the RF loop and an in-phase pair for the CMFB loop.",
        f"The differential and common-mode margins are {summary}.")
    text += figure_block(plots["loop"], f"Loop gain and phase, margins marked at each crossover. {curve_note}")

    text += heading("Demodulated output", "~")
    text += paragraph(
        "The sensor model is driven on its steady orbit, about 100 fF peak of C1 - C2, and the whole",
        f"channel demodulates it. The dashed lines are the means over the last {CHAIN_PERIODS} carrier periods.")
    text += figure_block(plots["chain"],
                         f"C1 - C2 and demp - demn against time. Run: ``{facts['signoff_run']}``, chain bench, "
                         f"{level_label(facts['signoff_level'])}.")

    text += heading("Output against C1 - C2", "~")
    points = facts["transistor_points"]
    text += paragraph(
        "The channel model's demodulated output is swept from 1 fF to full scale at typical.",
        f"The file gives {points} transistor point{'s' if points != 1 else ''} beside the model.",
        "The dotted line is the chain row's gain at typical, for reference.")
    text += figure_block(plots["model"],
                         f"Demodulated output against C1 - C2 amplitude. Run: ``make model-sweep CORNER=typical``, "
                         f"channel model ({facts['sweep']}).")

    text += heading("Channel model", "-")
    fits = facts["fits"]
    text += paragraph(
        "model/channel.va is a continuous-time Verilog-A model of the channel. The OTA is a transconductance",
        "with an output resistance and one output pole, in the same feedback with RF and CF as the",
        "transistors. The input noise has a white and a flicker part, and RF and the low-pass resistors carry",
        "their thermal noise. The followers are a gain with an output resistance and the band-limit",
        "capacitor, and the demodulator multiplies the signal by a tanh of the clock.",
        "model/fit.py takes every parameter from short .op, .ac and .noise runs of the blocks at the corner,",
        "and the model bench then runs the chain with the sensor model around the transistors and around",
        "the model.")
    text += list_table(["Figure", *CURVE_CORNERS],
                       [[label, *[form.format(fits[corner][name]) for corner in CURVE_CORNERS]]
                        for name, label, form in MODEL_FIGURES], [40] + [12] * len(CURVE_CORNERS))
    text += paragraph(
        f"Run: ``{MODEL_RUN}``, blocks from {facts['model_level']}, chain on both levels.",
        "The dynamic range is an estimate. Its full scale is a carrier of 1.0 V peak at the OTA outputs at",
        "the corner's model gain, and its noise is the model's .noise at the crossbar input folded over the",
        "odd harmonics, with the low-pass noise added, in a 10 Hz bandwidth.")
    sweep = facts["sweep_figures"]
    text += paragraph(
        "The amplitude sweep at typical scales the sensor's drive current up to full scale, the",
        f"{sweep['full_scale_ff']:.0f} fF of C1 - C2 that give 1.0 V peak at the OTA outputs, where the sensor",
        f"model reaches {facts['sweep_last']:.0f} fF.",
        f"There the model gives {sweep['model_fullscale_mv']:.1f} mV and the transistors",
        f"{sweep['transistor_fullscale_mv']:.1f} mV, {sweep['fullscale_error_pct']:+.2f} % apart.",
        f"The model's output per fF stays within {sweep['model_linearity_pct']:.2f} % of its value at 10 fF.",
        "Its channel is linear in the signal, so that spread comes from the sensor model.",
        f"The transistors' output per fF at full scale is {sweep['transistor_compression_pct']:+.2f} % from",
        "theirs at 10 fF.",
        f"Run: ``make model-sweep CORNER=typical``, read from {facts['sweep']}.")

    text += heading("Layout", "-")
    text += paragraph("The core (OTA, CMFB, RF and CF) is drawn in Magic from the PDK's device generators.",
                      f"The figures come from ``signoff run signoff/core.toml``, whose verdict was {core['verdict']}.")
    text += list_table(["Figure", "Value"], [
        ["Area (core.area_um2)", f"{area:.0f} um2"],
        ["Extracted wiring capacitance (core.wiring_fF)", f"{wiring:.0f} fF"],
        *[[check.upper(), escape(core["checks"][check]["items"][0]["text"])]
          for check in ("drc", "lvs")],
    ], [40, 40])
    text += paragraph("The picture is rendered by ``make render`` (layout/render.py) from the GDS that this run",
                      "checked and extracted.")
    text += figure_block(facts["layout"], "Core layout, rendered from build/gds/core.gds by layout/render.py.")

    # runs
    text += heading("What was run", "-")
    text += paragraph(
        f"This file and its plots are generated by {GENERATOR} at commit {facts['revision']}.",
        "The runs are:")
    text += [
        f"- ``{facts['signoff_run']}``, verdict {report['verdict']}, {level_label(facts['signoff_level'])}, for the",
        "  results table and the demodulated output against time.",
        f"- ``signoff run signoff/core.toml``, verdict {core['verdict']}, the core alone after DRC, LVS and",
        "  extraction.",
        f"- ``{facts['curve_run']}``, {level_label(facts['curve_level'])}, for the other curves.",
        f"- ``make model-sweep CORNER=typical``, the channel model, read from {facts['sweep']}.",
        f"- ``{MODEL_RUN}``, the model fit and its agreement at three corners.",
        "",
    ]
    text += paragraph("What was not run or is not shown:")
    text += [f"- {entry['name']} is not measured: {escape(entry['reason'])}." for entry in rows
             if entry["verdict"] == "not measured"]
    text += [
        f"- The curves are drawn at {words(CURVE_CORNERS)} only. The other corners are in the results table.",
        "- Offset and PSRR are sampled over mismatch at typical only.",
        "- The noise after the demodulator is an estimate from .noise, not a periodic noise analysis.",
        "- The bias generator, the followers and the demodulator are not drawn, so they are simulated from",
        "  their schematics with junction areas.",
        "",
    ]
    return "\n".join(text).rstrip() + "\n"


if __name__ == "__main__":
    main()
