import subprocess
import sys
from pathlib import Path

import pytest

from measure.runs import RunError, read_sim_log
from measure.user import read_pending

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """
[[spec]]
name = "noise"
figure = "frontend.noise_zf"
max = 250

[[spec]]
name = "noise_typical"
figure = "frontend.noise_zf"
max = 160
stretch = true
corners = ["typical"]

[[spec]]
name = "gain_typical"
figure = "frontend.gain_mv_per_ff"
min = 2.5
corners = ["typical"]

[[spec]]
name = "noise_demod_held"
figure = "frontend.noise_demod_zf"
max = 237
"""
HELD = "unmet after three recorded attempts: best 246.4 zF/rtHz"
PENDING = f"bench:spec:noise_demod_held  {HELD}\ncrossings  not run yet\n"
HEADING = "frontend fast: gain_mv_per_ff=1.7, noise_zf=212.5, noise_demod_zf=246.2"
CLOSING = "Not a sign-off. Configured netlists; runs in build/signoff/bench.sim.frontend/spec"


def row(name, verdict, value, unit, limit):
    return f"row {name}, {verdict} on the schematic: {value} {unit} ({limit}) at fast"


def write_run(folder, lines, status=1, corner="fast", bench="frontend"):
    base = folder / "runs" / corner
    base.mkdir(parents=True, exist_ok=True)
    (base / f"{bench}.log").write_text("\n".join(lines) + "\n")
    (base / f"{bench}.status").write_text(f"{status}\n")
    (base / f"{bench}.err").write_text("")
    (folder / "bench.toml").write_text(CONFIG)
    (folder / "pending").write_text(PENDING)


def account(folder, corner="fast", bench="frontend"):
    return subprocess.run([sys.executable, "-m", "measure.user", "--config", str(folder / "bench.toml"),
                           "--pending", str(folder / "pending"), "--runs", str(folder / "runs"),
                           "--corner", corner, "--bench", bench], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def test_missed_rows_are_told_with_their_reasons(tmp_path):
    write_run(tmp_path, [
        HEADING,
        row("noise", "met", "212.5", "zF/rtHz", "at most 250"),
        row("noise_typical", "missed", "212.5", "zF/rtHz", "at most 160"),
        row("gain_typical", "missed", "1.7", "mV/fF", "at least 2.5"),
        row("noise_demod_held", "missed", "246.2", "zF/rtHz", "at most 237"),
        CLOSING])
    result = account(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "frontend at fast printed its figures; 1 of 4 rows met"
    assert lines[1] == ("- noise_typical missed with 212.5 zF/rtHz (at most 160): a stretch row, which gates nothing; "
                        "judged here only because --corner applies every row of the bench at fast; the configuration "
                        "judges it at typical")
    assert lines[2] == ("- gain_typical missed with 1.7 mV/fF (at least 2.5): judged here only because --corner "
                        "applies every row of the bench at fast; the configuration judges it at typical")
    assert lines[3] == ("- noise_demod_held missed with 246.2 zF/rtHz (at most 237): open in signoff/pending: "
                        "unmet after three recorded attempts: best 246.4 zF/rtHz")


def test_a_miss_where_the_row_applies_is_told_so(tmp_path):
    write_run(tmp_path, [HEADING, row("noise", "missed", "262.5", "zF/rtHz", "at most 250"), CLOSING])
    result = account(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == ("- noise missed with 262.5 zF/rtHz (at most 250): missed at fast, "
                                             "where the configuration judges it")


def test_a_failed_run_fails(tmp_path):
    write_run(tmp_path, ["frontend fast: the bench exited with 1; see build/x/run.log",
                         "row noise, not measured: the bench exited with 1", CLOSING])
    result = account(tmp_path)
    assert result.returncode == 1
    assert "frontend at fast failed: the bench exited with 1" in result.stdout


def test_a_row_without_its_figure_fails(tmp_path):
    write_run(tmp_path, [HEADING, "row noise, not measured: noise_zf was not printed", CLOSING])
    result = account(tmp_path)
    assert result.returncode == 1
    assert "row noise was not measured: noise_zf was not printed" in result.stdout


def test_a_log_that_ends_early_fails(tmp_path):
    write_run(tmp_path, [HEADING], status=0)
    result = account(tmp_path)
    assert result.returncode == 1
    assert "the log ends before signoff's closing line" in result.stdout


@pytest.mark.parametrize("damage, message", [
    ("status", "frontend.status: missing"),
    ("garbled", "cannot read 'noise went wrong'"),
    ("pending", "a key with no reason"),
])
def test_unreadable_inputs_fail(tmp_path, damage, message):
    write_run(tmp_path, [HEADING, CLOSING])
    if damage == "status":
        (tmp_path / "runs" / "fast" / "frontend.status").unlink()
    elif damage == "garbled":
        (tmp_path / "runs" / "fast" / "frontend.log").write_text(f"{HEADING}\nnoise went wrong\n{CLOSING}\n")
    else:
        (tmp_path / "pending").write_text("crossings\n")
    result = account(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_a_long_figure_list_is_read_up_to_its_cut(tmp_path):
    write_run(tmp_path, ["frontend fast: gain_mv_per_ff=1.7, noise_zf=212.5 and 5 more", CLOSING], status=0)
    run = read_sim_log(tmp_path / "runs", "fast", "frontend")
    assert run.finished
    assert run.figures == {"gain_mv_per_ff": "1.7", "noise_zf": "212.5"}


def test_pending_reasons_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    assert read_pending(path) == {"bench:spec:noise_demod_held": HELD, "crossings": "not run yet"}
    with pytest.raises(RunError, match="missing"):
        read_pending(tmp_path / "none")
