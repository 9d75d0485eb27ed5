import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


def table(runs, cases=()):
    return subprocess.run(
        [sys.executable, str(ROOT / "crossings" / "table.py"),
         "--config", "config.toml", "--runs", runs, "--benches", "loop"]
        + (["--cases", *cases] if cases else []),
        cwd=CASES, capture_output=True, text=True)


def lines_of(text, label):
    """The cells of a list-table line that starts with label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_every_row_met():
    result = table("met")
    assert result.returncode == 0, result.stderr
    assert lines_of(result.stdout, "phase_margin_dm_schematic (deg, at least 60)") == [
        "89.91318 met", "70.5 met"]
    assert lines_of(result.stdout, "pm_cm_deg") == ["85.307", "80.1"]
    assert "2 of 2 runs finished. signoff reported 0 row verdicts other than met." in result.stdout
    assert "- Schematic of bias, buffer, cmfb, demod, ota" in result.stdout
    assert "**" not in result.stdout.split("Summary")[1]


def test_missed_row_is_shown_as_missed():
    result = table("missed")
    assert result.returncode == 0, result.stderr
    assert lines_of(result.stdout, "phase_margin_dm_schematic (deg, at least 60)") == [
        "89.91318 met", "**58.4 missed**"]
    assert lines_of(result.stdout, "phase_margin_dm (deg, at least 55)") == ["89.91318 met", "58.4 met"]
    assert "- **phase_margin_dm_schematic missed** at hot: 58.4 deg (at least 60)" in result.stdout


def test_figure_missing_from_one_run():
    result = table("missed")
    assert lines_of(result.stdout, "fc_cm_hz") == ["9.4169e+05", "**missing**"]


def test_missing_run_log_fails():
    result = table("missing")
    assert result.returncode != 0
    assert "missing/hot/loop.log: missing" in result.stderr
    assert result.stdout == ""


def test_garbled_figure_fails():
    result = table("garbled")
    assert result.returncode != 0
    assert "cannot read the figure 'pm_dm_deg=7O.5'" in result.stderr


def test_simulator_error_is_a_failed_run():
    result = table("crashed")
    assert result.returncode == 0, result.stderr
    assert lines_of(result.stdout, "phase_margin_dm (deg, at least 55)") == ["89.91318 met", "**run failed**"]
    assert lines_of(result.stdout, "pm_dm_deg") == ["89.913", "**run failed**"]
    assert "- **loop at hot did not finish:** ngspice: Error: unknown subckt: xcore" in result.stdout
    assert "- **phase_margin_dm not measured** at hot" in result.stdout


def test_signoff_stopping_is_a_failed_run():
    result = table("stopped")
    assert result.returncode == 0, result.stderr
    assert "- **loop at hot did not finish:** signoff exited with 2: KeyError: corner hot" in result.stdout
    assert lines_of(result.stdout, "phase_margin_cm (deg, at least 55)") == ["85.307 met", "**run failed**"]


def test_failed_mismatch_sample_is_shown():
    result = table("samples")
    assert result.returncode == 0, result.stderr
    assert lines_of(result.stdout, "pm_dm_deg") == ["89.913", "70.5"]
    assert lines_of(result.stdout, "pm_dm_deg, samples") == ["80.1 to 92.3", "**samples failed**"]
    assert "- **loop at hot, mismatch samples:** 1 of 30 runs failed: ngspice: doAnalyses" in result.stdout


def test_named_cases_keep_their_order():
    result = table("missed", ["hot", "cold"])
    assert result.returncode == 0, result.stderr
    assert lines_of(result.stdout, "phase_margin_dm_schematic (deg, at least 60)") == [
        "**58.4 missed**", "89.91318 met"]


def test_unknown_case_fails():
    result = table("met", ["hot", "lukewarm"])
    assert result.returncode != 0
    assert "no corner named lukewarm" in result.stderr
