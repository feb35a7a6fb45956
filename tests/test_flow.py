"""Tests of gtmeas.flow: known answers, setup against hold, missing and garbled reports."""

import json
import shutil
from pathlib import Path

import pytest

from gtmeas import flow

CASES = Path(__file__).parent / "cases" / "flow"
ROUTE = "logs/ihp-sg13g2/gigtick_logic/base/5_2_route.json"


def text(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    assert flow.worst_slack(text("sta_slow.log"), "max") == pytest.approx(-1.2345)
    assert flow.worst_slack(text("sta_slow.log"), "min") == pytest.approx(0.0820)


def test_slack_setup_and_hold_in_both_orders():
    # slow: setup fails, hold passes; fast: setup passes, hold fails
    assert flow.worst_slack(text("sta_fast.log"), "max") == pytest.approx(0.3)
    assert flow.worst_slack(text("sta_fast.log"), "min") == pytest.approx(-0.045)


def test_slack_refuses_inf_missing_and_repeated():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack(text("sta_inf.log"), "max")
    with pytest.raises(flow.FlowError, match="0 'worst slack min'"):
        flow.worst_slack(text("sta_no_hold.log"), "min")
    with pytest.raises(flow.FlowError, match="2 'worst slack max'"):
        flow.worst_slack(text("sta_two_setup.log"), "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text("sta_slow.log"), "setup")


def test_leakage_known_answer():
    # 2.16 uW at 1.08 V is 2000 nA; the Total row, not the Sequential one (1 uW)
    assert flow.leakage_w(text("sta_slow.log")) == pytest.approx(2.16e-6)
    assert flow.pd_leakage_na(text("sta_slow.log"), 1.08) == pytest.approx(2000.0)
    assert flow.pd_leakage_na(text("sta_typ.log"), 1.2) == pytest.approx(500.0)


def test_leakage_refuses_wrong_supply_and_garbled_tables():
    with pytest.raises(flow.FlowError, match="1.32 V expected"):
        flow.pd_leakage_na(text("sta_slow.log"), 1.32)
    with pytest.raises(flow.FlowError, match="not four powers"):
        flow.leakage_w(text("sta_power_short.log"))
    with pytest.raises(flow.FlowError, match="no report_power table"):
        flow.leakage_w(text("sta_no_power.log"))
    with pytest.raises(flow.FlowError, match="0 power-down headers"):
        flow.pd_leakage_na(text("sta_no_power.log"), 1.08)


def test_route_violations_final_count_not_first_iteration():
    assert flow.route_violations(flow.read_json(CASES / "route.json")) == 3


def test_route_violations_refuse_missing_and_garbled():
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.route_violations(flow.read_json(CASES / "route_missing.json"))
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_json(CASES / "route_garbled.json")
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations({"detailedroute__route__drc_errors": "3"})
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_json(CASES / "absent.json")


def test_area_known_answer_and_refusals():
    metrics = flow.read_json(CASES / "report.json")
    assert flow.area_um2(metrics, "finish__design__core__area") == pytest.approx(43000.0)
    assert flow.area_um2(metrics, "finish__design__instance__area") == pytest.approx(21500.5)
    with pytest.raises(flow.FlowError, match="not an area"):
        flow.area_um2({"finish__design__core__area": 0}, "finish__design__core__area")
    with pytest.raises(flow.FlowError, match="no finish__design__core__area"):
        flow.area_um2({}, "finish__design__core__area")


def test_figures_of_a_work_folder():
    values = flow.figures(CASES / "work")
    assert values["setup_slow_ns"] == pytest.approx(-1.2345)
    assert values["hold_slow_ns"] == pytest.approx(0.082)
    assert values["setup_fast_ns"] == pytest.approx(0.3)
    assert values["hold_fast_ns"] == pytest.approx(-0.045)
    assert values["leak_pd_slow_na"] == pytest.approx(2000.0)
    assert values["leak_pd_fast_na"] == pytest.approx(2000.0)
    assert values["leak_pd_typ_na"] == pytest.approx(500.0)
    assert values["route_violations"] == 3
    assert values["area_um2"] == pytest.approx(43000.0)
    assert values["cell_area_um2"] == pytest.approx(21500.5)


def test_figures_fail_on_a_missing_report(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASES / "work", work)
    (work / "sta_typ.log").unlink()
    with pytest.raises(flow.FlowError, match="sta_typ.log: cannot read"):
        flow.figures(work)


def test_figures_fail_on_a_garbled_route_report(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASES / "work", work)
    (work / ROUTE).write_text(json.dumps({"detailedroute__route__drc_errors": -1}))
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(work)


def test_command_line_exit_codes(capsys):
    assert flow.main([str(CASES / "work")]) == 0
    assert "route_violations = 3" in capsys.readouterr().out
    assert flow.main([str(CASES / "no_such_work")]) == 1
    assert flow.main([]) == 2
