"""Tests of the flow report reader on reports whose figures are known.

The OpenSTA logs come from flow/sta.tcl on one routed layout of march_c, with the flow's
constraints (flow_sta_slow.log, flow_sta_fast.log), with q's input delay moved to 6.2 ns
late and -0.4 ns early (flow_sta_late_q_*.log), and with no clock (flow_sta_no_clock.log).
flow_route.log is an excerpt of that layout's route log, and flow_route_violations.log the same
with its final counts raised to three DRC violations and one antenna net before repair.
"""
import shutil
from pathlib import Path

import pytest

from passram import flowreport

CASES = Path(__file__).resolve().parent / "cases"


def work_folder(tmp_path, route="flow_route.log", drc="", slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    logs = tmp_path / "logs" / flowreport.STAGE
    reports = tmp_path / "reports" / flowreport.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    if drc is not None:
        target = reports / "5_route_drc.rpt"
        if drc:
            shutil.copy(CASES / drc, target)
        else:
            target.write_text("")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(CASES / name, tmp_path / f"sta_{corner}.log")
    return tmp_path


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_clean_layout_gives_its_figures(tmp_path, capsys):
    assert flowreport.main(["--work", str(work_folder(tmp_path))]) == 0
    assert printed(capsys) == {
        "route_violations": "0",
        "antenna_violations": "0",
        "setup_slack_slow_ns": "0.8527",
        "hold_slack_slow_ns": "0.2648",
        "setup_slack_fast_ns": "1.9887",
        "hold_slack_fast_ns": "0.0835",
        "area_um2": "12312.5",
    }


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    folder = work_folder(tmp_path, slow="flow_sta_late_q_slow.log", fast="flow_sta_late_q_fast.log")
    assert flowreport.main(["--work", str(folder)]) == 0
    figures = printed(capsys)
    assert figures["setup_slack_slow_ns"] == "-0.3473"
    assert figures["hold_slack_slow_ns"] == "-0.0066"
    assert figures["setup_slack_fast_ns"] == "0.7887"
    assert figures["hold_slack_fast_ns"] == "-0.2621"


def test_route_violations_are_counted(tmp_path, capsys):
    folder = work_folder(tmp_path, route="flow_route_violations.log", drc="flow_route_drc.rpt")
    assert flowreport.main(["--work", str(folder)]) == 0
    figures = printed(capsys)
    assert figures["route_violations"] == "3"
    # the first antenna check found one net, which the repair after it fixed
    assert figures["antenna_violations"] == "0"


def test_drc_report_counts_where_the_log_says_less(tmp_path, capsys):
    folder = work_folder(tmp_path, drc="flow_route_drc.rpt")
    assert flowreport.main(["--work", str(folder)]) == 0
    assert printed(capsys)["route_violations"] == "3"


@pytest.mark.parametrize("missing", [
    {"route": ""},
    {"drc": None},
    {"slow": ""},
    {"fast": ""},
])
def test_missing_report_fails(tmp_path, capsys, missing):
    assert flowreport.main(["--work", str(work_folder(tmp_path, **missing))]) == 1
    assert "no report" in capsys.readouterr().err


@pytest.mark.parametrize("broken", [
    {"route": "flow_route_truncated.log"},
    {"slow": "flow_sta_truncated.log"},
    {"fast": "flow_sta_two_sessions.log"},
    {"slow": "flow_sta_no_clock.log"},
])
def test_garbled_report_fails(tmp_path, capsys, broken):
    assert flowreport.main(["--work", str(work_folder(tmp_path, **broken))]) == 1
    assert capsys.readouterr().out == ""


def test_unconstrained_slack_is_refused():
    text = (CASES / "flow_sta_slow.log").read_text()
    text = text.replace("setup_slack_ns = 0.8527", "setup_slack_ns = 1000000043329398871556523614962693701632.0000")
    with pytest.raises(flowreport.ReportError, match="constrained"):
        flowreport.sta_figures(text)


def test_value_that_is_not_a_number_is_refused():
    text = (CASES / "flow_sta_slow.log").read_text().replace("hold_slack_ns = 0.2648", "hold_slack_ns = 0.26.48")
    with pytest.raises(flowreport.ReportError, match="not a number"):
        flowreport.sta_figures(text)
