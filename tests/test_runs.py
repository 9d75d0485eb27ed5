import json
import shutil
from pathlib import Path

import pytest

from measure import MeasureError, runs

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "runs"


# CONFIGURATION

def test_includes_come_first(monkeypatch):
    monkeypatch.chdir(CASES / "crossings")
    config = runs.configuration("config.toml")
    assert [corner["name"] for corner in config.own] == ["cold", "hot"]
    assert [corner["name"] for corner in config.corners] == ["typical", "cold", "hot"]
    assert [row["name"] for row in config.rows] == ["phase_margin_dm", "phase_margin_cm", "phase_margin_dm_schematic"]


def test_a_missing_configuration_fails(tmp_path):
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(MeasureError, match="absent.toml: missing"):
        runs.configuration(tmp_path / "top.toml")


@pytest.mark.parametrize("row, text", [
    ({"min": 1.6, "max": 4.0}, "1.6 to 4"), ({"min": -30, "max": 30}, "within 30"), ({"min": 55}, "at least 55"),
    ({"max": 0}, "at most 0"), ({}, "none"),
])
def test_limits(row, text):
    assert runs.limit_text(row) == text


# LOGS

def test_a_deck_and_its_post_script():
    figures = runs.figures(RUN, "frontend", "typical")
    assert (figures["gain_mv_per_ff"], figures["noise_zf"]) == (2.60019, 157.771)
    with pytest.raises(MeasureError, match="rhigh_noise_ratio is printed 2 times"):
        figures["rhigh_noise_ratio"]


def test_ngspice_measures_keep_their_value():
    figures = runs.figures(RUN, "loop", "typical")
    assert (figures["pm_dm_deg"], figures["idd_ua"]) == (91.8665, 18.89699)


def test_a_command_log_with_notes_and_tool_lines():
    assert runs.figures(RUN, "finder_rtl", "typical")["failures"] == 0
    assert runs.figures(RUN, "model", "typical")["gm_us"] == 86.4463


def test_a_figure_that_was_not_printed_fails():
    with pytest.raises(MeasureError, match="empty/typical: vos_mv missing"):
        runs.figures(RUN, "empty", "typical")["vos_mv"]


@pytest.mark.parametrize("line, message", [
    ("pm_dm_deg = 7O.5", "line 1: '7O.5' is not a number"),
    ("pm_dm_deg = inf", "line 1: inf is not a finite number"),
    ("pm_dm_deg = 70.5 deg", "line 1: cannot read 'pm_dm_deg = 70.5 deg'"),
])
def test_an_unreadable_figure_fails(tmp_path, line, message):
    (tmp_path / "run.log").write_text(line + "\n")
    with pytest.raises(MeasureError, match=message):
        runs.log_figures(tmp_path / "run.log")


def test_a_bench_that_did_not_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="spec/loop/slow: missing, so loop did not run at slow"):
        runs.figures(RUN, "loop", "slow")
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "typical" / "run.log").unlink()
    with pytest.raises(MeasureError, match="holds neither command.log nor run.log"):
        runs.figures(tmp_path / "run", "loop", "typical")


# REPORT

def report(tmp_path, data):
    (tmp_path / "report.json").write_text(json.dumps(data) if isinstance(data, dict) else data)
    return runs.read_report(tmp_path)


def test_a_report_and_its_items(tmp_path):
    drc = {"items": [{"name": "core", "text": "no violation"}]}
    found = report(tmp_path, {"verdict": "PASS", "figures": {"core.area_um2": 21101.964}, "inputs": {},
                              "checks": {"spec": {"items": []}, "drc": drc}})
    assert (found.verdict, found.figures["core.area_um2"]) == ("PASS", 21101.964)
    assert runs.item(found, "drc", "core")["text"] == "no violation"
    with pytest.raises(MeasureError, match="report.json: no lvs item core"):
        runs.item(found, "lvs", "core")
    with pytest.raises(MeasureError, match="report.json: core.wiring_fF missing"):
        found.figures["core.wiring_fF"]


@pytest.mark.parametrize("data, message", [
    ("{", "not JSON"),
    ({"verdict": "PASS", "figures": {}, "inputs": {}}, "no checks"),
    ({"verdict": "PASS", "figures": {}, "inputs": {}, "checks": {}}, "no spec check"),
    ({"verdict": "PASS", "figures": {"spec.gain": None}, "inputs": {}, "checks": {"spec": {"items": []}}},
     "figure spec.gain is None, not a finite number"),
])
def test_a_broken_report_fails(tmp_path, data, message):
    with pytest.raises(MeasureError, match=message):
        report(tmp_path, data)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="report.json: missing"):
        runs.read_report(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ngain,typical,2.6,mV/fF\n", "the header must be"),
    ("row,where,value,unit,netlist\ngain,typical,2.6.1,mV/fF,schematic\n", "line 2: '2.6.1' is not a number"),
    ("row,where,value,unit,netlist\ngain,typical,nan,mV/fF,schematic\n", "line 2: nan is not a finite number"),
    ("row,where,value,unit,netlist\ngain,typical,2.6\n", "line 2: 3 fields, not 5"),
    ("", "the header must be"),
])
def test_values_csv_rejects(tmp_path, text, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        runs.read_values(tmp_path)
    with pytest.raises(MeasureError, match="values.csv: missing"):
        runs.read_values(tmp_path / "absent")


def test_values_by_corner():
    values = runs.read_values(CASES / "datasheet" / "run")
    assert [(value.corner, value.value) for value in values["offset"]] == [("typical", -8.2451), ("typical", 7.4882)]
    assert values["psrr"][1].where == "typical sample 2"
