import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from measure import MeasureError, post

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
VDDL = 1.2                  # V, typical library
SDC = ROOT / "flow/finder/constraint.sdc"
RESULTS = "results/ihp-sg13g2/finder/base"
LOGS = "logs/ihp-sg13g2/finder/base"
REPORTS = "reports/ihp-sg13g2/finder/base"
LEAST_ANNOTATED = 0.95      # of the pins, from the gate-level run's VCD
LONGEST_SLACK = 1000.0      # ns, beyond which the timer found no path


# PARSERS

def figures(text, where):
    """Every 'name = number' line of a tool's output, other lines ignored; a name given twice is refused."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if name in found:
            raise MeasureError(f"{where}: {name} is given twice")
        if not math.isfinite(number):
            raise MeasureError(f"{where}: {name} is {value}")
        found[name] = number
    return found


def need(found, names, where):
    """The named figures of a tool's output, each of which must be there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


def route_violations(report, log):
    """Violations in the detailed router's final report, which must agree with the last count in its log."""
    if not report.is_file():
        raise MeasureError(f"{report}: the detailed router left no report")
    violations = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise MeasureError(f"{log}: no count of violations")
    if int(counts[-1]) != violations:
        raise MeasureError(f"{report} lists {violations} violations, its log counts {counts[-1]}")
    return violations


def power(text, where):
    """Total power in W and the annotated share of the pins from an OpenSTA power report, which must
    come from the VCD for nearly every pin rather than from default activities."""
    annotated = re.search(r"^Annotated (\d+) pin activities\.", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, re.M)
    if not (annotated and unannotated and total):
        raise MeasureError(f"{where}: no annotation count or total power")
    pins = int(annotated.group(1)) + int(unannotated.group(1))
    share = int(annotated.group(1)) / pins if pins else 0.0
    if share < LEAST_ANNOTATED:
        raise MeasureError(f"{where}: the VCD annotates only {100 * share:.1f} % of the pins")
    watts = float(total.group(4))
    if not (math.isfinite(watts) and watts > 0):
        raise MeasureError(f"{where}: total power {total.group(4)}")
    return watts, share


# TOOLS

def run(command, log, environment=None, cwd=ROOT):
    """Run a tool with its output in log, and refuse a non-zero exit."""
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})}).returncode
    if status != 0:
        raise MeasureError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text()


def openroad(script, log, **variables):
    return run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / script)], log, variables)


def slack(folder, results, corner):
    log = folder / f"slack_{corner}.log"
    text = openroad("slack.tcl", log, FINDER_LIBERTY=str(KIT_LIB / LIBRARIES[corner]),
                    FINDER_ODB=str(results / "6_final.odb"), FINDER_SPEF=str(results / "6_final.spef"),
                    FINDER_SDC=str(SDC))
    worst = min(need(figures(text, log), ["setup_slack_ns", "hold_slack_ns"], log))
    if not -LONGEST_SLACK < worst < LONGEST_SLACK:
        raise MeasureError(f"{log}: worst slack {worst} ns, so no path was timed")
    return worst


def gate_failures(folder, netlist):
    """Failures of the finder_rtl bench with the flow's netlist in place of the RTL."""
    log = folder / "finder_rtl.out"
    text = run(["sh", "benches/rtl.sh", "finder_rtl", "--netlist", str(netlist)], log,
               {"SIGNOFF_DIR": str(folder / "finder_rtl")})
    finds, failures = need(figures(text, log), ["finds", "failures"], log)
    if finds < 1:
        raise MeasureError(f"{log}: the bench ran no find")
    return failures


def activity_program(folder, netlist):
    """The gate-level activity bench compiled against the netlist and the kit's cell models."""
    cells = folder / "cells"
    run(["sh", "benches/cells.sh", str(cells), "--netlist"], folder / "cells.log")
    models = cells / "sg13g2_stdcell.v"
    program = folder / "finder_idle.vvp"
    run(["iverilog", "-g2012", "-s", "finder_idle", "-o", str(program), str(netlist), "benches/finder_idle.sv",
         str(cells / "sg13g2_udp.v"), str(models)], folder / "compile.log")
    return program


def activity_power(folder, program, results, mode):
    """Power at the typical library over the stretch of one mode that the gate-level bench dumps."""
    vcd = folder / f"{mode}.vcd"
    log = folder / f"{mode}.log"
    text = run(["vvp", "-n", str(program), f"+mode={mode}", f"+vcd={vcd}"], log, cwd=folder)
    (failures,) = need(figures(text, log), ["failures"], log)
    if failures != 0:
        raise MeasureError(f"{log}: the bench failed {failures:.0f} checks")
    log = folder / f"power_{mode}.log"
    text = openroad("power.tcl", log, FINDER_LIBERTY=str(KIT_LIB / LIBRARIES["typical"]),
                    FINDER_ODB=str(results / "6_final.odb"), FINDER_SPEF=str(results / "6_final.spef"),
                    FINDER_SDC=str(SDC), FINDER_VCD=str(vcd), FINDER_SCOPE="finder_idle/dut")
    return power(text, log)


def main():
    parser = post.parser("The finder logic through the stock ORFS flow: slack, routing, area, gate-level "
                         "finds and power.")
    parser.add_argument("--work", type=Path, help="folder of the run (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args()
    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    work = work.resolve()
    flow = work / "flow"
    for library in LIBRARIES.values():
        if not (KIT_LIB / library).is_file():
            raise MeasureError(f"{KIT_LIB / library}: no such library")

    # FLOW
    # run.sh empties the flow's own folder, and the gate-level folders are emptied here.
    started = time.monotonic()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("gates", "activity"):
        shutil.rmtree(work / folder, ignore_errors=True)
    run(["sh", "flow/run.sh", str(flow)], work / "flow.log")
    flow_minutes = (time.monotonic() - started) / 60
    results = flow / RESULTS
    for name in ["6_final.odb", "6_final.spef", "6_final.v"]:
        if not (results / name).is_file():
            raise MeasureError(f"{results / name}: the flow left no such file")

    metrics = json.loads((flow / LOGS / "6_report.json").read_text())
    own = [metrics.get(f"finish__timing__{check}__ws") for check in ("setup", "hold")]
    if None in own:
        raise MeasureError(f"{flow / LOGS / '6_report.json'}: no worst setup or hold slack")

    # ROUTING AND AREA
    violations = route_violations(flow / REPORTS / "5_route_drc.rpt", flow / LOGS / "5_2_route.log")
    log = work / "area.log"
    cells, cell_area, core_area = need(figures(openroad("area.tcl", log, FINDER_ODB=str(results / "6_final.odb")),
                                               log), ["cells", "cell_area_um2", "core_area_um2"], log)

    # TIMING
    slack_slow = slack(work, results, "slow")
    slack_fast = slack(work, results, "fast")

    # GATE LEVEL
    gates = work / "gates"
    gates.mkdir(exist_ok=True)
    failures = gate_failures(gates, results / "6_final.v")
    activity = work / "activity"
    activity.mkdir(exist_ok=True)
    program = activity_program(activity, results / "6_final.v")
    idle, idle_share = activity_power(activity, program, results, "idle")
    find, find_share = activity_power(activity, program, results, "find")

    post.report({
        "slack_slow_ns": slack_slow,
        "slack_fast_ns": slack_fast,
        "route_violations": violations,
        "cells": cells,
        "area_um2": core_area,
        "cell_area_um2": cell_area,
        "utilisation_pct": 100 * cell_area / core_area,
        "gate_failures": failures,
        "idle_uw": idle * 1e6,
        "idle_ua": idle * 1e6 / VDDL,
        "find_uw": find * 1e6,
        "find_ua": find * 1e6 / VDDL,
    }, notes=[f"flow {flow_minutes:.1f} min, its own worst slack {own[0]:.3f} ns setup, {own[1]:.3f} ns hold",
              f"pins annotated from the VCD: {100 * idle_share:.1f} % idle, {100 * find_share:.1f} % find"])


if __name__ == "__main__":
    post.guard(main)
