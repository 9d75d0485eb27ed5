import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import jinja2
import matplotlib
import numpy as np

from measure import MeasureError, runs
from measure.chain import demodulated_per_ff
from measure.files import read_csv, read_sweep
from measure.periodic import whole_periods
from measure.sweep import phase_margin, value_at

matplotlib.use("Agg")
from matplotlib import pyplot as plt

HERE = Path(__file__).resolve().parent
GENERATOR = "make datasheet (python3 -m datasheet.build)"
PLOT_LIMIT = 200_000  # bytes
CHAIN_PERIODS = 8     # as measure.chain averages
REFERENCE_HZ = 4e6
DECIMALS = {"zF/rtHz": 1, "mV/fF": 2, "dBc": 1, "deg": 1, "mV": 1, "dB": 1, "uA": 1, "us": 1, "%": 2, "Hz": 2,
            "V": 2, "": 0}
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# DEVICE AREA
DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim"}
WIRING = {"cparasitic"}  # estimated wire loads, no device
SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# DESIGN SOURCES

def subcircuits(folder="circuit"):
    """Every .subckt of the folder as {name: (ports, [(model, parameters), ...])}."""
    found, name = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                nodes = [word for word in words if "=" not in word]
                found[name][1].append((nodes[-1], dict(word.lower().split("=", 1) for word in words if "=" in word)))
            else:
                raise MeasureError(f"{path} line {number}: cannot read '{line.strip()}'")
    return found


def device_area(cells, name):
    """W times L of every MOS device, resistor body and capacitor of a leaf block, in um2."""
    def value(text):
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[kmunpf])?", text)
        if not match:
            raise MeasureError(f"block {name}: '{text}' is not a SPICE number")
        return float(match.group(1)) * SCALE.get(match.group(2) or "", 1)

    total = 0.0
    for model, parameters in cells[name][1]:
        if model not in DEVICES | WIRING:
            raise MeasureError(f"block {name}: {model} is no device whose area is known")
        if model not in WIRING:
            total += value(parameters["w"]) * value(parameters["l"]) * value(parameters.get("m", "1")) * 1e12
    return total


def instances(cells, name, leaves):
    counts = {}
    for model, _ in cells[name][1]:
        below = {model: 1} if model in leaves else instances(cells, model, leaves) if model in cells else {}
        for leaf, count in below.items():
            counts[leaf] = counts.get(leaf, 0) + count
    return counts


def finder_rtl(path="rtl/finder.sv"):
    text = Path(path).read_text()
    ports = re.search(r"\)\s*\((.*?)\);", text, re.DOTALL)
    names, width = [], ""
    for keyword, bits, word in re.findall(r"\b(input|output|logic)\b|(\[\d+:\d+\])|(\w+)",
                                          re.sub(r"//.*", "", ports.group(1) if ports else "")):
        width = "" if keyword in ("input", "output") else bits or width
        names += [word + width] if word else []
    parameters = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}
    periods = {name: (int(value), REFERENCE_HZ * 65536 / int(value))
               for name, value in re.findall(r"localparam logic \[23:0\] (\w+) = 24'd(\d+)", text)}
    if not names or set(parameters) != {"M", "KICK", "WAIT"} or set(periods) != {"NOMINAL", "SHORTEST", "LONGEST"}:
        raise MeasureError(f"{path}: cannot find the ports, M, KICK, WAIT, NOMINAL, SHORTEST and LONGEST")
    return names, parameters, periods


def pins(cells, rtl_ports):
    table = tomllib.loads((HERE / "pins.toml").read_text())
    for block, ports in (("readout", cells["readout"][0]), ("finder", rtl_ports)):
        if list(table[block]) != ports:
            raise MeasureError(f"datasheet/pins.toml: the {block} pins {' '.join(table[block])} differ "
                               f"from the design's {' '.join(ports)}")
    return table


def diagrams(path="README.md"):
    blocks = re.findall(r"^```\n(.*?)^```", Path(path).read_text(), re.MULTILINE | re.DOTALL)
    found = [next((block.rstrip() for block in blocks if word in block), None)
             for word in ("demodulator", "sequencer")]
    if None in found:
        raise MeasureError(f"{path}: holds no diagram of the channel and of the finder")
    return found


def netlist_level(folder):
    files = [file.name for file in (Path(folder) / "netlists").glob("*.spice")]
    if not files:
        raise MeasureError(f"{folder}/netlists: holds no netlists, so the run's level is unknown")
    schematic = {name.removesuffix(".schematic.spice") for name in files if name.endswith(".schematic.spice")}
    return {name.removesuffix(".spice") for name in files if not name.endswith(".schematic.spice")}, schematic


def level_label(level):
    return ", ".join(f"{kind} {words(sorted(names))}"
                     for kind, names in zip(("extracted", "schematic"), level) if names)


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def commit():
    def git(*arguments):
        # Without optional locks, git status leaves the index alone.
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True,
                              env={**os.environ, "GIT_OPTIONAL_LOCKS": "0"}).stdout.strip()

    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  ":!doc/datasheet.rst", ":!doc/datasheet_*.png", ":!doc/finder_layout.png")
    return git("rev-parse", "--short=10", "HEAD") + (" with uncommitted changes" if changed else "")


# RESULTS

def number(value, unit):
    decimals = DECIMALS.get(unit, 3)
    return f"{value:.2g}" if value and abs(value) < 10 ** -decimals else f"{value:.{decimals}f}"


def cells_of(row, corners):
    samples, unit = row.spec.get("samples"), row.unit
    if row.verdict == "not measured":
        return {}
    if not samples:
        return {corner: number(row.at(corner), unit) for corner in row.spec.get("corners", corners)}
    cells = {}
    for corner in corners:
        found = row.sampled(corner)
        if found and row.spec.get("statistic") == "3sigma":
            if len(found) != 2:
                raise MeasureError(f"{row.source}: row {row.name} at {corner} needs the two 3 sigma bounds")
            cells[corner] = f"{number(min(found), unit)} to {number(max(found), unit)} (3 sigma of {samples})"
        elif found:
            if len(found) != samples:
                raise MeasureError(f"{row.source}: row {row.name} at {corner} has {len(found)} of {samples} samples")
            cells[corner] = f"{number(min(found) if 'min' in row.spec else max(found), unit)} (worst of {samples})"
    if not cells:
        raise MeasureError(f"{row.source}: row {row.name} has no sampled figure")
    return cells


def agree(rows, bench, corner, figures):
    """Fail unless a bench's printed figures equal the rows that judge them, as from one run."""
    for row in rows:
        name = row.spec["figure"].removeprefix(bench + ".")
        judged = row.verdict != "not measured" and not row.spec.get("samples")
        if name in figures and judged and corner in row.spec.get("corners", [corner]):
            if not math.isclose(figures[name], row.at(corner), rel_tol=1e-5, abs_tol=1e-9):
                raise MeasureError(f"{bench}.{name} = {figures[name]} at {corner}, but row {row.name} "
                                   f"gives {row.at(corner)}, so they come from different runs")


def picture(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    if path.stat().st_size > PLOT_LIMIT:
        raise MeasureError(f"{path}: {path.stat().st_size} bytes, over {PLOT_LIMIT}")
    return path


# PLOTS

def save(figure, path, stamp, title):
    for axis in figure.axes:
        axis.grid(True, which="both", linewidth=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=7.5)
    width = int(figure.get_figwidth() * 19)  # characters at 6.5 pt
    lines = [part for line in stamp for part in textwrap.wrap(line, width)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom", ha="left")
    figure.tight_layout(rect=(0, (0.2 + 0.14 * len(lines)) / figure.get_figheight(), 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": title})
    plt.close(figure)
    picture(path)


def plot_transresistance(curves, fdrive, path, stamp):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner, wave in curves.items():
        gain = value_at(wave["frequency"], wave["gain_mv"], fdrive)
        magnitude.loglog(wave["frequency"], wave["gain_mv"], color=COLOURS[corner],
                         label=f"{corner}, {gain:.2f} mV/fF at {fdrive / 1e3:g} kHz")
        phase.semilogx(wave["frequency"], wave["phase_deg"], color=COLOURS[corner])
    for axis in (magnitude, phase):
        axis.axvline(fdrive, color="0.5", linestyle=":", linewidth=1)
    magnitude.set(ylabel="transresistance (mV/fF)", title="outp - outn per fF of C1 - C2")
    phase.set(ylabel="phase (deg)", xlabel="frequency (Hz)")
    save(figure, path, stamp, "Transresistance against frequency")


def plot_noise(curves, fdrive, limit, path, stamp):
    figure, axis = plt.subplots(figsize=(7, 4.4))
    spots = {}
    for corner, wave in curves.items():
        density = 1e6 * wave["onoise_v"] / wave["gain_v"]
        if not np.all(np.isfinite(density)) or not np.all(density > 0):
            raise MeasureError(f"noise curve at {corner}: the gain or the noise is not above zero everywhere")
        spots[corner] = value_at(wave["frequency"], density, fdrive)
        axis.loglog(wave["frequency"], density, color=COLOURS[corner],
                    label=f"{corner}, {spots[corner]:.1f} zF/rtHz at {fdrive / 1e3:g} kHz")
    axis.axvline(fdrive, color="0.5", linestyle=":", linewidth=1)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1,
                 label=f"limit at {fdrive / 1e3:g} kHz, {limit:g} zF/rtHz")
    axis.set(xlabel="frequency (Hz)", ylabel="input-referred noise (zF/rtHz)",
             title="Output noise of outp - outn over the transresistance")
    save(figure, path, stamp, "Input-referred noise density against frequency")
    return spots


def plot_loop(curves, path, stamp):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.8), sharex=True)
    margins = {corner: {} for corner in curves}
    for (magnitude, phase), loop, title in zip(axes.T, ("dm", "cm"), ("differential loop", "common-mode loop")):
        for corner, wave in curves.items():
            frequency, gain, angle = wave["frequency"], wave[f"{loop}_db"], wave[f"{loop}_phase_deg"]
            crossover, margin = margins[corner][loop] = phase_margin(frequency, gain, angle)
            magnitude.semilogx(frequency, gain, color=COLOURS[corner],
                               label=f"{corner}, margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            magnitude.plot([crossover], [0], "o", color=COLOURS[corner], markersize=4)
            phase.semilogx(frequency, angle, color=COLOURS[corner])
            phase.plot([crossover] * 2, [margin - 180, -180], color=COLOURS[corner], linewidth=2.5, alpha=0.6)
        magnitude.axhline(0, color="0.4", linewidth=0.8)
        phase.axhline(-180, color="0.4", linewidth=0.8)
        magnitude.set(title=title, ylabel="loop gain (dB)")
        phase.set(xlabel="frequency (Hz)", ylabel="loop phase (deg)")
    save(figure, path, stamp, "Loop gain and phase of the differential and common-mode loops")
    return margins


def plot_chain(records, fdrive, path, stamp):
    figure, (sensor, output) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    gains = {}
    for corner, record in records.items():
        gain, peak, wave = demodulated_per_ff(record, fdrive, CHAIN_PERIODS)
        window, time = whole_periods(wave["time"], fdrive, CHAIN_PERIODS), 1e6 * wave["time"]
        gains[corner] = 1e3 * gain
        if corner == "typical":
            sensor.plot(time, wave["dc"], color=COLOURS[corner], linewidth=0.8, label=f"{corner}, {peak:.1f} fF peak")
        output.plot(time, 1e3 * wave["vdem"], color=COLOURS[corner], linewidth=0.8,
                    label=f"{corner}, mean {1e3 * gain * peak:.1f} mV, {gains[corner]:.2f} mV/fF")
        output.plot(time[window][[0, -1]], [1e3 * gain * peak] * 2, color=COLOURS[corner], linestyle="--", linewidth=1)
    sensor.set(ylabel="C1 - C2 (fF)", title="Sensor model and whole channel, 10 uA drive in phase with clk")
    output.set(ylabel="demp - demn (mV)", xlabel="time (us)")
    save(figure, path, stamp, "Demodulated output of the chain against time")
    return gains


def plot_model(sweep, channel_gain, path, stamp):
    table = read_csv(sweep, ["delta_c_ff", "demod_mv", "transistor_mv"], blank=["transistor_mv"])
    delta, model = table["delta_c_ff"], np.abs(table["demod_mv"])
    if len(delta) < 2 or not delta[0] > 0 or not np.all(np.diff(delta) > 0) or not np.all(model > 0):
        raise MeasureError(f"{sweep}: delta_c_ff must rise from above zero, over two amplitudes or more, "
                           "with an output at each")
    figure, (output, gain) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    points = ~np.isnan(table["transistor_mv"])
    transistors = np.abs(table["transistor_mv"][points])
    for axis, per_ff in ((output, False), (gain, True)):
        axis.plot(delta, model / delta if per_ff else model, color="tab:blue", label="channel model")
        axis.plot(delta[points], transistors / delta[points] if per_ff else transistors, "o", color="tab:red",
                  markersize=5, label="transistors")
    output.set(xscale="log", yscale="log", ylabel="|demp - demn| (mV)",
               title="Demodulated output against C1 - C2 amplitude, typical")
    gain.axhline(channel_gain, color="0.5", linestyle=":", linewidth=1,
                 label=f"chain row at typical, {channel_gain:.2f} mV/fF")
    gain.set(xscale="log", ylabel="output per fF (mV/fF)", xlabel="C1 - C2 peak (fF)")
    save(figure, path, stamp, "Demodulated output against C1 - C2 amplitude")
    return int(points.sum()), float(delta[-1])


# TEXT

def figure_line(label, figures, name, form):
    return [label, *(form % values[name] for values in figures.values())]


def render(facts):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, extensions=["jinja2.ext.do"])
    environment.globals.update(line=figure_line, words=words,
                               escape=lambda text: re.sub(r"([*`|])", r"\\\1", str(text)))
    text = environment.get_template("datasheet.rst.j2").render(**facts)

    # Plain paragraphs are filled again, because the figures change the length of their lines.
    blocks = re.sub(r"\n{3,}", "\n\n", text).strip().split("\n\n")
    return "\n\n".join(textwrap.fill(" ".join(block.split()), 100, break_long_words=False, break_on_hyphens=False)
                       if re.match(r"[A-Z`]", block) and not re.search(r"^(\s|\.\.|::|[-=~*]|\d+\.\s)", block, re.M)
                       else block for block in blocks) + "\n"


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.build",
                                     description="Writes doc/datasheet.rst and its plots from fresh runs.")
    for option, default in [
            ("config", "signoff/rhimex.toml"), ("run", "build/signoff/rhimex"), ("blocks", "build/signoff"),
            ("curves", "build/datasheet/curves"), ("model", "build/datasheet/model"),
            ("sweep", "build/signoff/sweep.sim.model_sweep"),
            ("corners", "typical,slow,fast"), ("pictures", "doc"),
            ("logic-layout", "doc/finder_layout.png"), ("out", "doc"), ("staging", "build/datasheet/staging")]:
        parser.add_argument(f"--{option}", default=default, help=f"default {default}")
    options = parser.parse_args(arguments)
    try:
        write(options)
    except (MeasureError, OSError, subprocess.CalledProcessError, jinja2.TemplateError) as error:
        sys.exit(f"datasheet: {error}")


def write(options):
    # SIGN-OFF RUNS
    config = runs.configuration(options.config)
    drawn = sorted(cell["name"] for cell in config.cells if "layout" in cell)
    report = runs.read_report(options.run)
    blocks = {name: runs.read_report(Path(options.blocks) / name) for name in drawn}
    for found in (report, *blocks.values()):
        runs.check_fresh(found)
        if found.verdict not in ("PASS", "OPEN"):
            raise MeasureError(f"{found.path}: verdict {found.verdict}, but the datasheet needs a run that "
                               "passed or is open")
    corners, curve_corners = [corner["name"] for corner in config.corners], options.corners.split(",")
    rows = runs.rows(options.run, config, report)
    by_name = {row.name: row for row in rows}
    typical = next(corner for corner in config.corners if corner["name"] == "typical")
    fdrive = typical["params"]["fdrive"]

    # DESIGN
    cells = subcircuits()
    rtl_ports, parameters, periods = finder_rtl()
    leaves = {name for name, (_, devices) in cells.items()
              if name not in drawn and devices and all(model in DEVICES | WIRING for model, _ in devices)}
    counts = instances(cells, "readout", leaves | set(drawn))
    if missing := [name for name in drawn if name not in counts]:
        raise MeasureError(f"the readout holds no instance of the drawn {', '.join(missing)}")
    layouts = [{"name": name, "count": counts[name], "report": blocks[name],
                "area": blocks[name].figures[f"{name}.area_um2"], "wiring": blocks[name].figures[f"{name}.wiring_fF"],
                "drc": runs.item(blocks[name], "drc", name)["text"], "lvs": runs.item(blocks[name], "lvs", name)["text"],
                "picture": picture(Path(options.pictures) / f"{name}_layout.png").name} for name in drawn]
    areas = [(name, count, device_area(cells, name)) for name, count in counts.items() if name not in drawn]

    # FIGURES OF THE BENCHES
    # The template reads them by name, and a figure that a bench did not print fails there.
    def gather(folder, bench, places):
        found = {corner: runs.figures(folder, bench, corner) for corner in places}
        for corner, figures in found.items():
            agree(rows, bench, corner, figures)
        return found

    bench_figures = {
        "frontend": gather(options.run, "frontend", corners),
        "thd": gather(options.run, "thd", corners),
        "finder": gather(options.run, "finder", by_name["finder"].spec.get("corners", corners)),
        "flow": gather(options.run, "finder_flow", ["typical"])["typical"],
        "search": gather(options.run, "finder_search", by_name["finder_search_residual"].spec.get("corners", corners)),
        "fits": gather(options.model, "model", curve_corners),
        "sweep": runs.figures(options.sweep, "model_sweep", "typical"),
    }

    # LEVELS AND RUNS
    revision = commit()
    levels = {name: netlist_level(folder) for name, folder in
              (("signoff", options.run), ("curves", options.curves), ("model", options.model))}
    for name in ("curves", "model"):
        if not all(mine <= theirs for mine, theirs in zip(levels[name], levels["signoff"])):
            raise MeasureError(f"the {name} run simulates {level_label(levels[name])}, but the sign-off run "
                               f"{level_label(levels['signoff'])}")
    run_of = {
        "signoff": f"signoff run {options.config}",
        **{name: f"signoff run signoff/{name}.toml" for name in drawn},
        "curves": f"signoff sim datasheet/rhimex.toml frontend_sweep loop_sweep --corner {options.corners} --samples 0",
        "model": f"signoff sim signoff/rhimex.toml model --corner {options.corners} --samples 0",
        "sweep": "signoff sim model/sweep.toml model_sweep --corner typical --samples 0",
    }

    # PLOTS
    # They are drawn in the staging folder and join the datasheet only when every check has passed.
    staging, out = Path(options.staging), Path(options.out)
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    plots = {name: staging / f"datasheet_{name}.png" for name in ("transresistance", "noise", "loop", "chain", "model")}

    def stamp(run, level):
        return [f"Generated by {GENERATOR} at commit {revision}.", f"Run: {run}. Netlist: {level}."]

    def curves(bench, name, columns):
        return {corner: read_sweep(runs.bench_folder(options.curves, bench, corner) / name, columns)
                for corner in curve_corners}

    curve_stamp = stamp(run_of["curves"], level_label(levels["curves"]))
    transresistance = curves("frontend_sweep", "transresistance.wave", ["gain_mv", "phase_deg"])
    plot_transresistance(transresistance, fdrive, plots["transresistance"], curve_stamp)
    spots = plot_noise(curves("frontend_sweep", "noise.wave", ["onoise_v", "gain_v"]), fdrive,
                       by_name["noise"].spec["max"], plots["noise"], curve_stamp)
    margins = plot_loop(curves("loop_sweep", "loop.wave", ["dm_db", "dm_phase_deg", "cm_db", "cm_phase_deg"]),
                        plots["loop"], curve_stamp)
    records = {corner: runs.bench_folder(options.run, "chain", corner) / "chain.wave" for corner in curve_corners}
    chain = plot_chain(records, fdrive, plots["chain"],
                       stamp(run_of["signoff"] + ", chain bench", level_label(levels["signoff"])))
    points, sweep_last = plot_model(runs.bench_folder(options.sweep, "model_sweep", "typical") / "sweep.csv",
                                    by_name["channel_typical"].at("typical"), plots["model"],
                                    stamp(run_of["sweep"], "channel model, three points on the transistors"))

    # Each curve must pass through the signed-off figure at fdrive, to 1 % or to 0.5 deg.
    for corner in curve_corners:
        wave = transresistance[corner]
        for row, curve, relative in [("gain", value_at(wave["frequency"], wave["gain_mv"], fdrive), True),
                                     ("noise", spots[corner], True), ("channel", chain[corner], True),
                                     ("phase_margin_dm", margins[corner]["dm"][1], False),
                                     ("phase_margin_cm", margins[corner]["cm"][1], False)]:
            signed = by_name[row].at(corner)
            if (abs(curve / signed - 1) > 0.01) if relative else (abs(curve - signed) > 0.5):
                raise MeasureError(f"the curve at {corner} gives {curve:.4g} against {signed:.4g} of row {row}, "
                                   "so the curve runs and the sign-off run differ")

    text = render({
        **bench_figures, "generator": GENERATOR, "revision": revision, "runs": run_of, "config": config,
        "typical": typical, "fdrive": fdrive, "corners": corners, "curve_corners": curve_corners, "report": report,
        "layouts": layouts, "results": [(row, cells_of(row, corners)) for row in rows], "rows": by_name,
        "sweep_last": sweep_last, "transistor_points": points, "margins": margins,
        "areas": areas, "pins": pins(cells, rtl_ports), "diagrams": diagrams(), "parameters": parameters,
        "periods": periods, "reference_hz": REFERENCE_HZ,
        "levels": {name: level_label(level) for name, level in levels.items()},
        "plots": {name: path.name for name, path in plots.items()},
        "logic_layout": picture(options.logic_layout).name,
    })
    (staging / "datasheet.rst").write_text(text)
    out.mkdir(parents=True, exist_ok=True)
    for path in [*plots.values(), staging / "datasheet.rst"]:
        shutil.move(path, out / path.name)


if __name__ == "__main__":
    main()
