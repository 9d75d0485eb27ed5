import hashlib
import json
import shutil
from pathlib import Path

import pytest

from datasheet.build import agree, cells_of, device_area, finder_rtl, instances, pins, plot_model, subcircuits
from measure import MeasureError, runs

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "datasheet"
CONFIG = CASE / "config.toml"


def judged(folder=CASE / "run"):
    config = runs.configuration(CONFIG)
    corners = [corner["name"] for corner in config.corners]
    return {row.name: (row, cells_of(row, corners)) for row in runs.rows(folder, config)}


def copy(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def edit_report(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))


# RESULTS TABLE

def test_every_row_gets_its_corners():
    table = judged()
    assert table["gain"][1] == {"typical": "2.60", "slow": "3.77"}
    assert table["gain"][0].limit == "1.6 to 4"
    assert table["supply_current"][1] == {"typical": "18.9"}
    assert table["offset"][1] == {"typical": "-8.2 to 7.5 (3 sigma of 3)"}
    assert table["offset"][0].limit == "within 30"
    assert table["psrr"][1] == {"typical": "68.6 (worst of 3)"}
    assert table["psrr"][0].verdict == "met"


def test_rows_not_measured_say_why():
    table = judged()
    row, cells = table["model_agreement"]
    assert (row.verdict, row.reason, row.pending, cells) == ("not measured", "the channel model is not built yet",
                                                             True, {})
    assert table["dynamic_range"][0].verdict == "not measured"


def test_a_row_with_no_limit_is_recorded(tmp_path):
    folder = copy(tmp_path)

    def record(report):
        notes = report["checks"]["spec"]["notes"]
        notes[:] = [note for note in notes if "dynamic_range" not in note]
        notes.append("stretch row dynamic_range, measured on the schematic: 116.547 dB (no limit) at typical")
        report["figures"]["spec.dynamic_range"] = 116.547

    edit_report(folder, record)
    with open(folder / "spec" / "values.csv", "a") as values:
        values.write("dynamic_range,typical,116.547,dB,schematic\n")
    row, cells = judged(folder)["dynamic_range"]
    assert (row.verdict, row.limit, cells) == ("recorded", "none", {"typical": "116.5"})


@pytest.mark.parametrize("order", [[77.3667, 68.6459, 75.7636], [68.6459, 77.3667, 75.7636]])
def test_worst_sample_is_the_lowest_of_a_lower_limit(tmp_path, order):
    folder = copy(tmp_path)
    values = folder / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("psrr")]
    lines += [f"psrr,typical sample {index},{value},dB,schematic" for index, value in enumerate(order, 1)]
    values.write_text("\n".join(lines) + "\n")
    assert judged(folder)["psrr"][1] == {"typical": "68.6 (worst of 3)"}


@pytest.mark.parametrize("drop, message", [
    ("gain,slow", "row gain has no figures at slow"),
    ("supply_current,typical", "row supply_current is met with no figure in spec/values.csv"),
    ("psrr,typical sample 3", "row psrr at typical has 2 of 3 samples"),
    ('offset,"typical, 3sigma of 3 samples",7.4882', "row offset at typical needs the two 3 sigma bounds"),
])
def test_a_missing_figure_fails(tmp_path, drop, message):
    folder = copy(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith(drop)) + "\n")
    with pytest.raises(MeasureError, match=message):
        judged(folder)


def test_a_report_from_another_run_fails(tmp_path):
    folder = copy(tmp_path)
    edit_report(folder, lambda report: report["figures"].update({"spec.gain": 1.70204}))
    with pytest.raises(MeasureError, match="spec.gain = 1.70204 is none of the values"):
        judged(folder)
    edit_report(folder, lambda report: report["figures"].pop("spec.gain"))
    with pytest.raises(MeasureError, match="figure spec.gain missing"):
        judged(folder)


def test_a_row_that_the_report_leaves_out_fails(tmp_path):
    folder = copy(tmp_path)
    edit_report(folder, lambda report: report["checks"]["spec"].update(notes=report["checks"]["spec"]["notes"][:1]))
    with pytest.raises(MeasureError, match="row dynamic_range is neither judged nor noted"):
        judged(folder)


def test_a_figure_given_twice_or_in_another_unit_fails(tmp_path):
    folder = copy(tmp_path)
    values = folder / "spec" / "values.csv"
    original = values.read_text()
    values.write_text(original + "gain,slow,3.9,mV/fF,schematic\n")
    with pytest.raises(MeasureError, match="gain at slow is given twice"):
        judged(folder)
    values.write_text(original.replace("gain,slow,3.77481,mV/fF", "gain,slow,3.77481,V/fF"))
    with pytest.raises(MeasureError, match="row gain is in mV/fF"):
        judged(folder)


def test_a_bench_figure_from_another_run_fails():
    rows = runs.rows(CASE / "run", runs.configuration(CONFIG))
    agree(rows, "frontend", "typical", {"gain_mv_per_ff": 2.59993, "noise_zf": 157.8})
    with pytest.raises(MeasureError, match="frontend.gain_mv_per_ff = 2.7 at typical, but row gain gives 2.59993"):
        agree(rows, "frontend", "typical", {"gain_mv_per_ff": 2.7})


# FRESH RUNS

def test_a_changed_input_fails(tmp_path):
    deck = tmp_path / "frontend.sp"
    deck.write_text("Rhimex front end\n.end\n")
    report = runs.Report(tmp_path / "report.json", "OPEN", {}, {"spec": {}}, [],
                         {str(deck): hashlib.sha256(deck.read_bytes()).hexdigest()})
    runs.check_fresh(report)
    deck.write_text("Rhimex front end, edited\n.end\n")
    with pytest.raises(MeasureError, match="frontend.sp changed since the run"):
        runs.check_fresh(report)
    deck.unlink()
    with pytest.raises(MeasureError, match="frontend.sp changed since the run"):
        runs.check_fresh(report)
    report.inputs.clear()
    with pytest.raises(MeasureError, match="lists no inputs"):
        runs.check_fresh(report)


# FINDER BENCHES

def test_finder_benches_are_read_by_name():
    flow = runs.figures(CASE / "run", "finder_flow", "typical")
    search = runs.figures(CASE / "run", "finder_search", "typical")
    assert (flow["area_um2"], flow["idle_ua"]) == (30000, 0.75)
    assert (search["worst_error_hz"], search["valid_noise_ms"]) == (-0.2, 60)


def test_a_finder_bench_that_did_not_run_fails(tmp_path):
    folder = copy(tmp_path)
    shutil.rmtree(folder / "spec" / "finder_search")
    with pytest.raises(MeasureError, match="finder_search/typical: missing, so finder_search did not run at typical"):
        runs.figures(folder, "finder_search", "typical")


@pytest.mark.parametrize("line, message", [
    ("", "slack_slow_ns missing"),
    ("slack_slow_ns = nan", "nan is not a finite number"),
    ("slack_slow_ns = 201.3 ns", "cannot read 'slack_slow_ns = 201.3 ns'"),
])
def test_a_finder_figure_that_is_missing_or_not_a_number_fails(tmp_path, line, message):
    folder = copy(tmp_path)
    log = folder / "spec" / "finder_flow" / "typical" / "command.log"
    log.write_text(log.read_text().replace("slack_slow_ns = 201.3", line))
    with pytest.raises(MeasureError, match=message):
        runs.figures(folder, "finder_flow", "typical")["slack_slow_ns"]


# DESIGN SOURCES

def test_device_area_of_the_blocks():
    cells = subcircuits()
    assert device_area(cells, "kick") == pytest.approx(4 * 0.3 * 2)
    counts = instances(cells, "readout", {"core", "bias", "buffer", "demod", "kick", "comparator", "level_up",
                                          "level_down"})
    assert counts == {"bias": 1, "core": 1, "buffer": 2, "demod": 1, "level_up": 6, "kick": 1, "comparator": 1,
                      "level_down": 1}


def test_an_unknown_device_has_no_area(tmp_path):
    (tmp_path / "sense.spice").write_text(".subckt sense a b\nxq1 a b 0 npn13G2 we=0.07u le=0.9u\n.ends sense\n")
    with pytest.raises(MeasureError, match="block sense: npn13G2 is no device whose area is known"):
        device_area(subcircuits(tmp_path), "sense")


def test_pins_follow_the_design():
    cells = subcircuits()
    ports, parameters, periods = finder_rtl()
    assert "period[23:0]" in ports and parameters == {"M": 256, "KICK": 4, "WAIT": 8}
    assert periods["NOMINAL"][1] == pytest.approx(28300, abs=0.01)
    pins(cells, ports)
    with pytest.raises(MeasureError, match="the finder pins .* differ from the design's"):
        pins(cells, ports[:-1])


# MODEL SWEEP

def test_model_sweep(tmp_path):
    assert plot_model(CASES / "sweep.csv", 1.44, tmp_path / "model.png", ["test"]) == (3, 500.0)


@pytest.mark.parametrize("case, message", [
    ("garbled.csv", "'6.9.5' is not a number"),
    ("header.csv", "the header must be"),
    ("blank.csv", "demod_mv is blank"),
    ("absent.csv", "absent.csv: missing"),
])
def test_model_sweep_rejects(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        plot_model(CASES / case, 1.44, tmp_path / "model.png", ["test"])


def test_model_sweep_must_rise(tmp_path):
    lines = (CASES / "sweep.csv").read_text().splitlines()
    (tmp_path / "sweep.csv").write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n")
    with pytest.raises(MeasureError, match="delta_c_ff must rise from above zero"):
        plot_model(tmp_path / "sweep.csv", 1.44, tmp_path / "model.png", ["test"])
