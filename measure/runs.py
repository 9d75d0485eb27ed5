import csv
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError
from measure.files import finite_number

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
# ngspice follows some measures with where they were taken (from= to=, at=, targ= trig=)
QUALIFIERS = re.compile(rf"^(\S+)((?:\s+\w+=\s*{NUMBER})*)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)(?: on the [a-z ]+?)?: (.*)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

SIM_FIGURE = re.compile(rf"^(\w+)=({NUMBER})$")
SIM_SPREAD = re.compile(rf"^(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")
SIM_HEADING = re.compile(r"^(\S+) (\S+?)( mismatch)?: (.*)$")
SIM_ROW = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the ([a-z ]+?))?: (.*)$")
SIM_JUDGED = re.compile(rf"^({NUMBER}) (.*?) ?\(([^()]*)\) at (\S+)(?: sample (\d+); (\d+) values from .*)?$")
SIM_CLOSING = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")
SIM_MORE = re.compile(r" and \d+ more$")


class RunError(MeasureError):
    pass


# CONFIGURATION

@dataclass
class Config:
    own: list       # corners of the file itself
    corners: list   # with those of its includes, included first
    rows: list
    cells: list     # [[cell]] entries and the cells of [library], each with its keys


def configuration(path, seen=()):
    """A signoff configuration with its includes."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path}: included twice")
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RunError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None

    corners, rows, cells = [], [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = configuration(include, (*seen, path))
        corners += included.corners
        rows += included.rows
        cells += included.cells
    library = dict(config.get("library", {}))
    cells += [{**library, "name": name} for name in library.pop("cells", [])] + config.get("cell", [])
    own = config.get("corner", [])
    return Config(own, corners + own, rows + config.get("spec", []), cells)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"within {high:g}" if low == -high else f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


# REPORT

@dataclass
class Report:
    path: Path
    verdict: str
    figures: dict
    checks: dict    # {check: {item: {status, text, pending}}}
    notes: list     # of the spec check
    inputs: dict


def read_report(folder):
    path = Path(folder) / "report.json"
    data = _json(path)
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in data:
            raise RunError(f"{path}: no {key}")
    for name, value in data["figures"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{path}: figure {name} is {value!r}, not a finite number")
    figures = Figures(path, {name: [(float(value), path)] for name, value in data["figures"].items()})
    checks = {check: {item["name"]: item for item in body.get("items", [])} for check, body in data["checks"].items()}
    if "spec" not in checks:
        raise RunError(f"{path}: no spec check")
    return Report(path, data["verdict"], figures, checks, data["checks"]["spec"].get("notes", []), data["inputs"])


def item(report, check, name):
    """One item of a check, such as the core's DRC."""
    found = report.checks.get(check, {}).get(name)
    if not found:
        raise RunError(f"{report.path}: no {check} item {name}")
    return found


def check_fresh(report):
    """Refuse a report whose inputs have changed since its run."""
    if not report.inputs:
        raise RunError(f"{report.path}: lists no inputs, so its age cannot be checked")
    changed = [name for name, digest in report.inputs.items()
               if not Path(name).is_file() or hashlib.sha256(Path(name).read_bytes()).hexdigest() != digest]
    if changed:
        raise RunError(f"{report.path}: {', '.join(changed)} changed since the run, so run it again")


# ROWS

@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


@dataclass
class Row:
    name: str
    unit: str
    limit: str
    verdict: str    # met, missed, recorded or not measured
    reason: str
    pending: bool
    spec: dict
    source: Path    # the values.csv that holds its figures
    values: list = field(default_factory=list)

    def at(self, corner):
        """The one figure of the row at a corner."""
        found = [value.value for value in self.values if value.where == corner]
        if len(found) != 1:
            raise RunError(f"{self.source}: row {self.name} has {len(found) or 'no'} figures at {corner}, "
                           "where one is expected")
        return found[0]

    def sampled(self, corner):
        """Figures of the mismatch samples or statistic of the row at a corner."""
        return [value.value for value in self.values if value.where != value.corner and value.corner == corner]


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise RunError(f"{path}: missing") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: the header must be {','.join(VALUES_HEADER)}")

    values, seen = {}, set()
    for number, line in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{where}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, place, text, unit, netlist = line
        if (row, place) in seen and " 3sigma of " not in place:
            raise RunError(f"{where}: {row} at {place} is given twice")
        seen.add((row, place))
        values.setdefault(row, []).append(Value(place, finite_number(text, where), unit, netlist))
    return values


def rows(folder, config, report=None):
    """Every row of the configuration with its verdict and its figures from one run."""
    report = report or read_report(folder)
    values = read_values(folder)
    stretch = {}
    for note in report.notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.groups()[1:]

    found = []
    for spec in config.rows:
        name, unit = spec["name"], spec.get("unit", "")
        if name in report.checks["spec"]:
            judged = report.checks["spec"][name]
            verdict = {"pass": "met", "fail": "missed"}.get(judged["status"], judged["status"])
            reason, pending = judged.get("pending") or judged["text"], bool(judged.get("pending"))
        elif name in stretch:
            verdict, reason = stretch[name]
            verdict, pending = "recorded" if verdict == "measured" else verdict, False
        else:
            raise RunError(f"{report.path}: row {name} is neither judged nor noted")
        row = Row(name, unit, limit_text(spec), verdict, reason, pending, spec, Path(folder) / "spec" / "values.csv",
                  values.get(name, []))
        if not row.values:
            # A run that gave no figure fails its row, so a row met without one is an error.
            if verdict not in ("missed", "not measured"):
                raise RunError(f"{report.path}: row {name} is {verdict} with no figure in spec/values.csv")
            row.verdict = "not measured"
            found.append(row)
            continue

        units = {value.unit for value in row.values} - {unit}
        if units:
            raise RunError(f"{report.path}: row {name} is in {unit}, but spec/values.csv gives "
                           f"{', '.join(sorted(units))}")
        worst = report.figures.get(f"spec.{name}")
        if worst is None:
            raise RunError(f"{report.path}: figure spec.{name} missing")
        if not any(math.isclose(worst, value.value, rel_tol=1e-6, abs_tol=1e-9) for value in row.values):
            raise RunError(f"{report.path}: spec.{name} = {worst} is none of the values in spec/values.csv, "
                           "so they come from different runs")
        found.append(row)
    return found


# BENCH FOLDERS AND LOGS

def bench_folder(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise RunError(f"{path}: missing, so {bench} did not run at {corner}")
    return path


def bench_logs(folder, bench, corner):
    """The logs that hold a bench's figures: a command's, or the deck's and its post script's."""
    path = bench_folder(folder, bench, corner)
    if (path / "command.log").is_file():
        return [path / "command.log"]
    if not (path / "run.log").is_file():
        raise RunError(f"{path}: holds neither command.log nor run.log")
    return [log for log in (path / "run.log", path / "post.log") if log.is_file()]


class Figures(dict):
    """Figures of one bench at one corner. Reading one that is missing or printed twice fails."""

    def __init__(self, where, printed):
        super().__init__({name: entries[0][0] for name, entries in printed.items() if len(entries) == 1})
        self.where = where
        self.repeated = {name: entries for name, entries in printed.items() if len(entries) > 1}

    def __missing__(self, name):
        if name in self.repeated:
            lines = ", ".join(line for _, line in self.repeated[name])
            raise RunError(f"{self.where}: {name} is printed {len(self.repeated[name])} times ({lines})")
        raise RunError(f"{self.where}: {name} missing")


def figures(folder, bench, corner):
    """Every figure that a bench printed at a corner, in its command's or its deck's logs."""
    printed = {}
    for log in bench_logs(folder, bench, corner):
        for name, entries in log_figures(log).items():
            printed.setdefault(name, []).extend(entries)
    return Figures(bench_folder(folder, bench, corner), printed)


def log_figures(path):
    """Every 'name = number' line of a log as {name: [(value, where), ...]}."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        match = LOG_FIGURE.match(line)
        if not match:
            continue
        qualified = QUALIFIERS.match(match.group(2))
        if not qualified:
            raise RunError(f"{path} line {number}: cannot read '{line.strip()}'")
        value = finite_number(qualified.group(1), f"{path} line {number}")
        found.setdefault(match.group(1), []).append((value, f"{path} line {number}"))
    return found


# STDOUT OF SIGNOFF SIM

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
class SimRun:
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


def read_sim_log(folder, corner, bench):
    """One run of signoff sim from the CORNER/BENCH.log, .err and .status that hold its output."""
    base = Path(folder) / corner / bench
    log = _text(base.with_suffix(".log"))
    status_text = _text(base.with_suffix(".status")).strip()
    if not re.fullmatch(r"\d+", status_text):
        raise RunError(f"{base}.status: '{status_text}' is not an exit status")
    run = SimRun(bench, corner, int(status_text))

    for number, line in enumerate(log.splitlines(), 1):
        if line.strip():
            _sim_line(run, line.rstrip(), f"{base}.log line {number}")

    if run.status not in (0, 1) and not run.failure:
        errors = [line for line in _optional(base.with_suffix(".err")).splitlines() if line.strip()]
        run.failure = f"signoff exited with {run.status}" + (f": {errors[-1].strip()}" if errors else "")
    if not run.note and not run.failure:
        run.failure = "the log ends before signoff's closing line"
    return run


def _sim_line(run, line, where):
    closing = SIM_CLOSING.match(line)
    if closing:
        run.note = closing.group(1)
        return

    row = SIM_ROW.match(line)
    if row:
        run.rows.append(_sim_verdict(row, where))
        return
    if line.startswith("row "):
        raise RunError(f"{where}: cannot read the row line '{line}'")

    heading = SIM_HEADING.match(line)
    if not heading:
        raise RunError(f"{where}: cannot read '{line}'")
    bench, corner, mismatch, body = heading.groups()
    if (bench, corner) != (run.bench, run.corner):
        raise RunError(f"{where}: '{bench} {corner}' in the log of {run.bench} at {run.corner}")

    # A figure list starts with name=value, anything else is signoff's account of a failed run.
    if not re.match(r"^\w+=", body):
        if mismatch:
            run.sample_failure = body
        else:
            run.failure = body
        return
    # A long list ends in "and N more", which signoff leaves out of its console line.
    body = SIM_MORE.sub("", body)
    for entry in body.split(", "):
        if mismatch:
            spread = SIM_SPREAD.match(entry)
            if not spread:
                raise RunError(f"{where}: cannot read the mismatch figure '{entry}'")
            run.spreads[spread.group(1)] = (spread.group(2), spread.group(3))
        else:
            figure = SIM_FIGURE.match(entry)
            if not figure:
                raise RunError(f"{where}: cannot read the figure '{entry}'")
            run.figures[figure.group(1)] = figure.group(2)


def _sim_verdict(row, where):
    name, verdict, netlist, detail = row.groups()
    if verdict == "not measured":
        return Verdict(name, verdict, netlist or "", reason=detail)
    judged = SIM_JUDGED.match(detail)
    if not judged:
        raise RunError(f"{where}: cannot read the figure of row {name} in '{detail}'")
    value, unit, limit, _, _, samples = judged.groups()
    return Verdict(name, verdict, netlist or "", value, unit, limit, int(samples or 0))


# FILES

def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise RunError(f"{path}: not a text file") from None


def _optional(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return ""


def _json(path):
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON ({error})") from None
