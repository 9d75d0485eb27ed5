import pytest

from measure import MeasureError
from measure.flow import figures, need, power, route_violations
from test_measure import CASES

FLOW = CASES / "flow"


# FIGURES

def test_figures_skip_other_lines():
    found = figures((FLOW / "slack_fast.log").read_text(), "slack_fast.log")
    assert found == {"setup_slack_ns": 18.9058, "hold_slack_ns": 0.0493}


def test_figures_refuse_a_name_twice():
    with pytest.raises(MeasureError, match="twice"):
        figures("failures = 0\nfailures = 1\n", "bench")


def test_figures_refuse_nan():
    with pytest.raises(MeasureError, match="nan"):
        figures("idle_uw = nan\n", "bench")


def test_need_names_what_is_missing():
    found = figures((FLOW / "slack_unheld.log").read_text(), "slack_unheld.log")
    with pytest.raises(MeasureError, match="no hold_slack_ns"):
        need(found, ["setup_slack_ns", "hold_slack_ns"], "slack_unheld.log")


# ROUTING

def test_clean_route():
    assert route_violations(FLOW / "route_clean.rpt", FLOW / "route_clean.log") == 0


def test_route_with_violations():
    assert route_violations(FLOW / "route_two.rpt", FLOW / "route_two.log") == 2


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no report"):
        route_violations(tmp_path / "5_route_drc.rpt", FLOW / "route_clean.log")


def test_report_and_log_must_agree():
    with pytest.raises(MeasureError, match="its log counts 0"):
        route_violations(FLOW / "route_two.rpt", FLOW / "route_clean.log")


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError, match="no count"):
        route_violations(FLOW / "route_clean.rpt", FLOW / "route_uncounted.log")


# POWER

def test_power_total_and_annotation():
    watts, share = power((FLOW / "power_idle.log").read_text(), "power_idle.log")
    assert watts == pytest.approx(4.399012e-6)
    assert share == 1.0


def test_power_from_default_activity_fails():
    with pytest.raises(MeasureError, match="annotates only 0.8 %"):
        power((FLOW / "power_ports.log").read_text(), "power_ports.log")


def test_power_without_a_total_fails():
    with pytest.raises(MeasureError, match="no annotation count or total power"):
        power((FLOW / "power_untotalled.log").read_text(), "power_untotalled.log")
