import argparse
import sys
from pathlib import Path

from measure import MeasureError
from measure.runs import RunError, configuration, read_sim_log


def read_pending(path):
    """Reasons of signoff/pending by key, one row a line: the key, then its reason."""
    reasons = {}
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: missing") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise RunError(f"{path} line {number}: a key with no reason")
        reasons[words[0]] = words[1].strip()
    return reasons


def why(row, corner, pending, name):
    """Why a row of the configuration missed at corner, every reason that applies."""
    if row is None:
        return "a row that the configuration does not hold"
    reasons = []
    key = f"{name}:spec:{row['name']}"
    if key in pending:
        reasons.append(f"open in signoff/pending: {pending[key]}")
    if row.get("stretch"):
        reasons.append("a stretch row, which gates nothing")
    corners = row.get("corners")
    if corners and corner not in corners:
        reasons.append(f"judged here only because --corner applies every row of the bench at {corner}; the "
                       f"configuration judges it at {', '.join(corners)}")
    return "; ".join(reasons) or f"missed at {corner}, where the configuration judges it"


def account(config, pending, runs, corner, bench):
    """Lines that tell what a user's run at corner showed, and whether it failed."""
    run = read_sim_log(runs, corner, bench)
    if not run.finished:
        return [f"{bench} at {corner} failed: {run.failure}"], True
    unmeasured = [verdict for verdict in run.rows if verdict.verdict == "not measured"]
    if unmeasured:
        return [f"{bench} at {corner}: row {verdict.name} was not measured: {verdict.reason}"
                for verdict in unmeasured], True

    rows = {row.get("name"): row for row in configuration(config).rows}
    name = Path(config).stem
    missed = [verdict for verdict in run.rows if verdict.verdict == "missed"]
    lines = [f"{bench} at {corner} printed its figures; {len(run.rows) - len(missed)} of {len(run.rows)} rows met"]
    for verdict in missed:
        lines.append(f"- {verdict.name} missed with {verdict.value} {verdict.unit} ({verdict.limit}): "
                     f"{why(rows.get(verdict.name), corner, pending, name)}")
    return lines, False


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.user",
                                     description="Tell what a user's signoff sim run showed: its missed rows with "
                                                 "their reasons, and exit 1 only where the run itself failed.")
    parser.add_argument("--config", type=Path, required=True, help="the configuration that the run used")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="the open items")
    parser.add_argument("--runs", type=Path, required=True, help="folder of CORNER/BENCH.log, .err and .status")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench", required=True)
    options = parser.parse_args()
    lines, failed = account(options.config, read_pending(options.pending), options.runs, options.corner,
                            options.bench)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"measure.user: {error}")
