#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Figures that no row judges but that the crossings must show all the same
WATCHED = {"frontend": ["en_nv", "noise_demod_zf"], "loop": ["fc_dm_hz"]}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})$")
SPREAD = re.compile(rf"^(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")
HEADING = re.compile(r"^(\S+) (\S+?)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the ([a-z ]+?))?: (.*)$")
JUDGED = re.compile(rf"^({NUMBER}) (.*?) ?\(([^()]*)\) at (\S+)(?: sample (\d+); (\d+) values from .*)?$")
CLOSING = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")


class RunLogError(Exception):
    pass


@dataclass
class Verdict:
    name: str
    verdict: str
    netlist: str = ""
    value: str = ""
    unit: str = ""
    limit: str = ""
    samples: int = 0
    reason: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    status: int
    figures: dict = field(default_factory=dict)
    spreads: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failure: str = ""
    sample_failure: str = ""
    note: str = ""

    @property
    def finished(self):
        return self.status in (0, 1) and bool(self.note) and not self.failure


# RUN LOGS

def read_run(folder, corner, bench):
    """One run of signoff sim from its stdout log, stderr and exit status."""
    base = Path(folder) / corner / bench
    log = _text(base.with_suffix(".log"))
    status_text = _text(base.with_suffix(".status")).strip()
    if not re.fullmatch(r"\d+", status_text):
        raise RunLogError(f"{base}.status: '{status_text}' is not an exit status")
    run = Run(bench, corner, int(status_text))

    for number, line in enumerate(log.splitlines(), 1):
        where = f"{base}.log line {number}"
        if line.strip():
            _read_line(run, line.rstrip(), where)

    if run.status not in (0, 1) and not run.failure:
        errors = [line for line in _optional(base.with_suffix(".err")).splitlines() if line.strip()]
        run.failure = f"signoff exited with {run.status}" + (f": {errors[-1].strip()}" if errors else "")
    if not run.note and not run.failure:
        run.failure = "the log ends before signoff's closing line"
    return run


def _read_line(run, line, where):
    closing = CLOSING.match(line)
    if closing:
        run.note = closing.group(1)
        return

    row = ROW.match(line)
    if row:
        run.rows.append(_verdict(row, where))
        return
    if line.startswith("row "):
        raise RunLogError(f"{where}: cannot read the row line '{line}'")

    heading = HEADING.match(line)
    if not heading:
        raise RunLogError(f"{where}: cannot read '{line}'")
    bench, corner, mismatch, body = heading.groups()
    if (bench, corner) != (run.bench, run.corner):
        raise RunLogError(f"{where}: '{bench} {corner}' in the log of {run.bench} at {run.corner}")

    # A figure list starts with name=value, anything else is signoff's account of a failed run.
    if not re.match(r"^\w+=", body):
        if mismatch:
            run.sample_failure = body
        else:
            run.failure = body
        return
    for entry in body.split(", "):
        if mismatch:
            spread = SPREAD.match(entry)
            if not spread:
                raise RunLogError(f"{where}: cannot read the mismatch figure '{entry}'")
            run.spreads[spread.group(1)] = (spread.group(2), spread.group(3))
        else:
            figure = FIGURE.match(entry)
            if not figure:
                raise RunLogError(f"{where}: cannot read the figure '{entry}'")
            run.figures[figure.group(1)] = figure.group(2)


def _verdict(row, where):
    name, verdict, netlist, detail = row.groups()
    if verdict == "not measured":
        return Verdict(name, verdict, netlist or "", reason=detail)
    judged = JUDGED.match(detail)
    if not judged:
        raise RunLogError(f"{where}: cannot read the figure of row {name} in '{detail}'")
    value, unit, limit, _, _, samples = judged.groups()
    return Verdict(name, verdict, netlist or "", value, unit, limit, int(samples or 0))


def _text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RunLogError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise RunLogError(f"{path}: not a text file") from None
    return text


def _optional(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return ""


# CONFIGURATION

def load(path, seen=()):
    """A configuration with its includes, as (own corners, every row, every corner)."""
    path = Path(path)
    if path in seen:
        raise RunLogError(f"{path}: included twice")
    try:
        config = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise RunLogError(f"{path}: {error}") from None

    rows, every = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, included_rows, included_corners = load(include, (*seen, path))
        rows += included_rows
        every += included_corners
    own = config.get("corner", [])
    return own, rows + config.get("spec", []), every + own


def cases(path, names):
    """Corners named as cases, from the configuration or its includes, or its own corners."""
    own, rows, every = load(path)
    if not names:
        if not own:
            raise RunLogError(f"{path}: has no corners of its own")
        return own, rows
    found = {corner["name"]: corner for corner in every}
    missing = [name for name in names if name not in found]
    if missing:
        raise RunLogError(f"{path}: no corner named {', '.join(missing)}")
    return [found[name] for name in names], rows


def scope(row):
    words = []
    if row.get("stretch"):
        words.append("stretch")
    if "corners" in row:
        words.append(", ".join(row["corners"]) + " only")
    return ", ".join(words)


# TABLE

def cell(run, name):
    if not run.finished:
        return "**run failed**"
    return run.figures.get(name, "**missing**")


def spread_cell(run, name):
    if not run.finished:
        return "**run failed**"
    if run.sample_failure:
        return "**samples failed**"
    if name in run.spreads:
        low, high = run.spreads[name]
        return f"{low} to {high}"
    return "**missing**"


def row_cell(run, name):
    if not run.finished:
        return "**run failed**"
    verdicts = [verdict for verdict in run.rows if verdict.name == name]
    if not verdicts:
        return "**not judged**"
    verdict = verdicts[0]
    if verdict.verdict == "not measured":
        return "**not measured**"
    text = verdict.value + (f" (worst of {verdict.samples})" if verdict.samples else "")
    return f"{text} met" if verdict.verdict == "met" else f"**{text} missed**"


def list_table(header, lines, widths, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" for item in line[1:]]
    return out + [""]


def render(corners, rows, runs, benches, command):
    names = [corner["name"] for corner in corners]
    widths = [24] + [10] * len(names)
    text = [
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "Each block's shortest bench is run once at every crossing of the specification's ranges"
        " (supply 3.0 to 3.6 V, temperature -40 to 85 C, device corners against passive corners)."
        f" The command is ``make crossings``, which runs ``signoff sim {command['config']} BENCH"
        " --corner CASE --samples 0`` for every bench and case, at most three at once, and then"
        " writes this file from the run logs. Each case is one nominal run without mismatch, so a"
        " row that is judged over mismatch samples (psrr) is printed but not judged here.",
        "",
        "The configuration includes the project's own, so every locked row and every own row is"
        " judged at each case. Because ``--corner`` takes the place of each row's own corners, a row"
        " that the project judges at typical only is judged at every case here as well, and its"
        " scope is given beside its name. A stretch row gates nothing.",
        "",
        "Verdicts are copied from signoff's row lines and never recomputed. A miss, a row that was"
        " not measured, a run that failed and a figure that is missing are shown in bold.",
        "",
        f"This file is generated by ``{command['table']}`` and must not be edited by hand.",
        "",
    ]

    # netlists
    notes = sorted({_note(run.note) for run in runs.values() if run.note})
    levels = sorted({verdict.netlist for run in runs.values() for verdict in run.rows if verdict.netlist})
    text += ["Netlists", "--------", ""]
    if levels:
        text.append("signoff judged the rows on the " + " and the ".join(levels) + " level. It names a"
                    " verdict schematic while any block is simulated from its schematic, and it closed"
                    " the runs with this note on those blocks. Every other block is simulated from"
                    " its extracted layout.")
    else:
        text.append("No row was judged. signoff closed the runs with this note on what was simulated:")
    text.append("")
    text += [f"- {note}" for note in notes] or ["- (no run finished)"]
    text.append("")

    # cases
    text += ["Cases", "-----", ""]
    text += list_table(
        ["Case", "Process", "Resistors", "Capacitors", "vdd (V)", "temp (C)"],
        [[c["name"], c.get("process", ""), c.get("res", "typical"), c.get("cap", "typical"),
          f"{c['vdd']:.1f}", f"{c['temp']:g}"] for c in corners],
        [24, 10, 10, 10, 10, 10])

    # summary
    failed = [run for run in runs.values() if not run.finished]
    missed = [(run, verdict) for run in runs.values() for verdict in run.rows
              if verdict.verdict != "met"]
    text += ["Summary", "-------", ""]
    text.append(f"{len(runs) - len(failed)} of {len(runs)} runs finished."
                f" signoff reported {len(missed)} row verdicts other than met.")
    text.append("")
    for run in failed:
        text.append(f"- **{run.bench} at {run.corner} did not finish:** {_plain(run.failure)}")
    for run in runs.values():
        if run.sample_failure and run.finished:
            text.append(f"- **{run.bench} at {run.corner}, mismatch samples:** {_plain(run.sample_failure)}")
    for run, verdict in missed:
        detail = verdict.reason if verdict.verdict == "not measured" else \
            f"{verdict.value} {verdict.unit} ({verdict.limit})"
        text.append(f"- **{verdict.name} {verdict.verdict}** at {run.corner}: {_plain(detail)}")
    if text[-1]:
        text.append("")

    # rows
    limits = {}
    for run in runs.values():
        for verdict in run.rows:
            if verdict.limit:
                limits.setdefault(verdict.name, (verdict.limit, verdict.unit))
    text += ["Rows", "----", ""]
    for bench in benches:
        judged = [row for row in rows if row["figure"].split(".")[0] == bench]
        if not judged:
            continue
        lines = []
        for row in judged:
            limit, unit = limits.get(row["name"], ("", row.get("unit", "")))
            label = f"{row['name']} ({', '.join(part for part in (unit, limit, scope(row)) if part)})"
            lines.append([label] + [row_cell(runs[corner, bench], row["name"]) for corner in names])
        text += list_table(["Row"] + names, lines, widths, f"Rows of the {bench} bench")

    # figures
    text += ["Figures", "-------", "",
             "Every figure that each run printed. A figure of a mismatch run is given as the least"
             " and the greatest of its samples, in a line of its own below the nominal figures.", ""]
    for bench in benches:
        wanted = [row["figure"].split(".", 1)[1] for row in rows if row["figure"].split(".")[0] == bench]
        wanted += WATCHED.get(bench, [])
        for corner in names:
            run = runs[corner, bench]
            wanted += list(run.figures)
        figures = list(dict.fromkeys(wanted))
        lines = [[name] + [cell(runs[corner, bench], name) for corner in names] for name in figures]
        spread = [name for corner in names for name in runs[corner, bench].spreads]
        if any(runs[corner, bench].sample_failure for corner in names):
            spread += [row["figure"].split(".", 1)[1] for row in rows
                       if row["figure"].split(".")[0] == bench and row.get("samples")]
        for name in dict.fromkeys(spread):
            lines.append([f"{name}, samples"] + [spread_cell(runs[corner, bench], name) for corner in names])
        text += list_table(["Figure"] + names, lines, widths, f"Figures of the {bench} bench")
    return "\n".join(text).rstrip() + "\n"


def _note(note):
    level, of, cells = note.partition(" of ")
    if of:
        return f"{level} of " + ", ".join(sorted(cells.split(", ")))
    return note


def _plain(text):
    return text.replace("*", r"\*").replace("`", r"\`")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs as reStructuredText.")
    parser.add_argument("--config", required=True, help="configuration whose corners are the cases")
    parser.add_argument("--runs", required=True, help="folder of CASE/BENCH.log, .err and .status")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--cases", nargs="+", default=[],
                        help="corners to tabulate, from the configuration or its includes (default: its own)")
    options = parser.parse_args(arguments)

    try:
        corners, rows = cases(options.config, options.cases)
        runs = {(corner["name"], bench): read_run(options.runs, corner["name"], bench)
                for corner in corners for bench in options.benches}
    except RunLogError as error:
        sys.exit(f"crossings/table.py: {error}")

    command = {"config": options.config,
               "table": "python3 crossings/table.py " + " ".join(
                   ["--config", options.config, "--runs", options.runs, "--benches", *options.benches]
                   + (["--cases", *options.cases] if options.cases else []))}
    sys.stdout.write(render(corners, rows, runs, options.benches, command))


if __name__ == "__main__":
    main()
