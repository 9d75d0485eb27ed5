import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from datasheet.build import (DatasheetError, check_fresh, load_config, load_values_csv, read_model_sweep,
                             results)

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "datasheet"


def judged(folder=REPORT):
    config = load_config(REPORT / "config.toml")
    report = json.loads((folder / "report.json").read_text())
    values = load_values_csv(folder / "values.csv")
    return results(config, report, values, folder / "report.json")


def copy(tmp_path):
    for name in ("report.json", "values.csv"):
        shutil.copy(REPORT / name, tmp_path / name)
    return tmp_path


# RESULTS TABLE

def test_every_row_gets_its_corners():
    corners, rows = judged()
    assert corners == ["typical", "slow"]
    table = {row["name"]: row for row in rows}
    assert table["gain"]["cells"] == {"typical": "2.60", "slow": "3.77"}
    assert table["gain"]["limit"] == "1.6 to 4"
    assert table["supply_current"]["cells"] == {"typical": "18.9"}
    assert table["offset"]["cells"] == {"typical": "-8.2 to 7.5 (3 sigma of 3)"}
    assert table["offset"]["limit"] == "within 30"
    assert table["psrr"]["cells"] == {"typical": "68.6 (worst of 3)"}
    assert table["psrr"]["verdict"] == "met"


def test_rows_not_measured_say_why():
    _, rows = judged()
    table = {row["name"]: row for row in rows}
    assert table["model_agreement"]["verdict"] == "not measured"
    assert table["model_agreement"]["reason"] == "the channel model is not built yet"
    assert table["model_agreement"]["cells"] == {}
    assert table["dynamic_range"]["verdict"] == "not measured"


def test_a_row_with_no_limit_is_recorded(tmp_path):
    copy(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    notes = report["checks"]["spec"]["notes"]
    notes[:] = [note for note in notes if "dynamic_range" not in note]
    notes.append("stretch row dynamic_range, measured on the schematic: 116.547 dB (no limit) at typical")
    report["figures"]["spec.dynamic_range"] = 116.547
    (tmp_path / "report.json").write_text(json.dumps(report))
    with open(tmp_path / "values.csv", "a") as values:
        values.write("dynamic_range,typical,116.547,dB,schematic\n")
    _, rows = judged(tmp_path)
    row = {row["name"]: row for row in rows}["dynamic_range"]
    assert row["verdict"] == "recorded"
    assert row["cells"] == {"typical": "116.5"}


@pytest.mark.parametrize("order", [[77.3667, 68.6459, 75.7636], [68.6459, 77.3667, 75.7636]])
def test_worst_sample_is_the_lowest_of_a_lower_limit(tmp_path, order):
    copy(tmp_path)
    lines = [line for line in (tmp_path / "values.csv").read_text().splitlines() if not line.startswith("psrr")]
    lines += [f"psrr,typical sample {index},{value},dB,schematic" for index, value in enumerate(order, 1)]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    _, rows = judged(tmp_path)
    assert {row["name"]: row for row in rows}["psrr"]["cells"] == {"typical": "68.6 (worst of 3)"}


@pytest.mark.parametrize("drop, message", [
    ("gain,slow", "row gain has no figures at slow"),
    ("supply_current,typical", "row supply_current has no figures at typical"),
    ("psrr,typical sample 3", "row psrr at typical has 2 of 3 samples"),
    ('offset,"typical, 3sigma of 3 samples",7.4882', "row offset at typical needs the two 3 sigma bounds"),
])
def test_a_missing_figure_fails(tmp_path, drop, message):
    copy(tmp_path)
    lines = (tmp_path / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    with pytest.raises(DatasheetError, match=message):
        judged(tmp_path)


def test_a_report_from_another_run_fails(tmp_path):
    copy(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    report["figures"]["spec.gain"] = 1.70204
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="spec.gain = 1.70204 is none of the values"):
        judged(tmp_path)
    del report["figures"]["spec.gain"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="figure spec.gain missing"):
        judged(tmp_path)


def test_a_row_that_the_report_leaves_out_fails(tmp_path):
    copy(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["spec"]["notes"] = report["checks"]["spec"]["notes"][:1]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="row dynamic_range is neither judged nor noted"):
        judged(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ngain,typical,2.6,mV/fF\n", "the header must be"),
    ("row,where,value,unit,netlist\ngain,typical,2.6.1,mV/fF,schematic\n", "line 2: '2.6.1' is not a number"),
    ("row,where,value,unit,netlist\ngain,typical,nan,mV/fF,schematic\n", "line 2: nan is not a finite number"),
    ("row,where,value,unit,netlist\ngain,typical,2.6\n", "line 2: 3 fields, not 5"),
    ("", "the header must be"),
])
def test_values_csv_rejects(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        load_values_csv(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="missing"):
        load_values_csv(tmp_path / "absent.csv")


# FRESH RUNS

def test_a_changed_input_fails(tmp_path):
    deck = tmp_path / "frontend.sp"
    deck.write_text("Rhimex front end\n.end\n")
    report = {"inputs": {str(deck): hashlib.sha256(deck.read_bytes()).hexdigest()}}
    check_fresh(report, "report.json")
    deck.write_text("Rhimex front end, edited\n.end\n")
    with pytest.raises(DatasheetError, match="frontend.sp changed since the run"):
        check_fresh(report, "report.json")
    deck.unlink()
    with pytest.raises(DatasheetError, match="frontend.sp changed since the run"):
        check_fresh(report, "report.json")
    with pytest.raises(DatasheetError, match="lists no inputs"):
        check_fresh({"inputs": {}}, "report.json")


# MODEL SWEEP

def test_model_sweep():
    table = read_model_sweep(CASES / "sweep.csv")
    assert table["demod_mv"][-1] == pytest.approx(695)
    assert np.isnan(table["transistor_mv"][1])


def test_a_missing_model_sweep_names_its_make_target(tmp_path):
    with pytest.raises(DatasheetError, match="make model-sweep CORNER=typical"):
        read_model_sweep(tmp_path / "sweep.csv")


@pytest.mark.parametrize("case, message", [
    ("garbled.csv", "'6.9.5' is not a number"),
    ("header.csv", "the header must be"),
    ("blank.csv", "demod_mv is blank"),
])
def test_model_sweep_rejects(case, message):
    with pytest.raises(DatasheetError, match=message):
        read_model_sweep(CASES / case)


def test_model_sweep_must_rise(tmp_path):
    lines = (CASES / "sweep.csv").read_text().splitlines()
    (tmp_path / "sweep.csv").write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n")
    with pytest.raises(DatasheetError, match="delta_c_ff must rise from above zero"):
        read_model_sweep(tmp_path / "sweep.csv")


def test_a_figure_given_twice_or_in_another_unit_fails(tmp_path):
    copy(tmp_path)
    original = (tmp_path / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(original + "gain,slow,3.9,mV/fF,schematic\n")
    with pytest.raises(DatasheetError, match="row gain has 2 figures at slow in spec/values.csv, where one"):
        judged(tmp_path)
    (tmp_path / "values.csv").write_text(original.replace("gain,slow,3.77481,mV/fF", "gain,slow,3.77481,V/fF"))
    with pytest.raises(DatasheetError, match="row gain is in mV/fF"):
        judged(tmp_path)
