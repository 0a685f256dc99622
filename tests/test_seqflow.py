import shutil
from pathlib import Path

import pytest

from measure import seqflow
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING REPORTS

def test_slow_corner_slacks():
    assert seqflow.worst_slacks(case("seqflow_sta_slow.rpt")) == pytest.approx((14.8697, 0.6088), abs=1e-4)


def test_fast_corner_slacks():
    assert seqflow.worst_slacks(case("seqflow_sta_fast.rpt")) == pytest.approx((15.1989, 0.1490), abs=1e-4)


def test_negative_slacks_keep_their_sign():
    assert seqflow.worst_slacks(case("seqflow_sta_negative.rpt")) == pytest.approx((-0.412, -0.031), abs=1e-4)


def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasureError, match="check_setup"):
        seqflow.worst_slacks(case("seqflow_sta_unclocked.rpt"))


def test_no_timed_path_fails():
    text = case("seqflow_sta_unclocked.rpt").split("== max paths")[1]
    with pytest.raises(MeasureError, match="INF"):
        seqflow.worst_slacks("== check_setup\n== max paths" + text)


def test_missing_worst_section_fails():
    text = case("seqflow_sta_slow.rpt").split("== worst")[0]
    with pytest.raises(MeasureError, match="no section"):
        seqflow.worst_slacks(text)


def test_garbled_slack_fails():
    text = case("seqflow_sta_fast.rpt").replace("max 15.1989", "max 15.19.89")
    with pytest.raises(MeasureError, match="not a number"):
        seqflow.worst_slacks(text)


def test_slack_given_twice_fails():
    text = case("seqflow_sta_fast.rpt") + "worst slack min 0.2000\n"
    with pytest.raises(MeasureError, match="2 worst min"):
        seqflow.worst_slacks(text)


# ROUTE

def test_clean_route():
    assert seqflow.route_violations(case("seqflow_route.json"), "") == 0


def test_route_with_two_violations():
    assert seqflow.route_violations(case("seqflow_route_two.json"), case("seqflow_route_drc_two.rpt")) == 2


def test_route_count_and_report_must_agree():
    with pytest.raises(MeasureError, match="counts 0"):
        seqflow.route_violations(case("seqflow_route.json"), case("seqflow_route_drc_two.rpt"))


def test_route_metrics_without_count_fail():
    with pytest.raises(MeasureError, match="no count"):
        seqflow.route_violations('{"detailedroute__route__wirelength": 983}', "")


def test_truncated_route_metrics_fail():
    with pytest.raises(MeasureError, match="not JSON"):
        seqflow.route_violations(case("seqflow_route.json")[:200], "")


# KIT CELLS

def test_kit_cells_found():
    seqflow.check_kit_cells(case("seqflow_final.v"))


def test_missing_clock_gate_fails():
    text = case("seqflow_final.v").replace("sky130_fd_sc_hd__dlclkp_1 clock_gate", "sky130_fd_sc_hd__and2_1 clock_gate")
    with pytest.raises(MeasureError, match="clock_gate"):
        seqflow.check_kit_cells(text)


# WHOLE RUN

def write_run(folder, fast_report):
    results, logs, reports = (folder / name for name in ("results", "logs", "reports"))
    for path in (results, logs, reports):
        path.mkdir()
    for netlist in ("1_2_yosys.v", "6_final.v"):
        shutil.copy(CASES / "seqflow_final.v", results / netlist)
    shutil.copy(CASES / "seqflow_route.json", logs / "5_2_route.json")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "seqflow_sta_slow.rpt", folder / "sta_slow.rpt")
    shutil.copy(CASES / fast_report, folder / "sta_fast.rpt")
    return folder, results, logs, reports


def test_run_prints_the_worse_corner(tmp_path, capsys):
    seqflow.main(*write_run(tmp_path, "seqflow_sta_fast.rpt"))
    printed = capsys.readouterr().out
    assert "route_violations = 0\n" in printed
    assert "setup_slack_ns = 14.8697\n" in printed
    assert "hold_slack_ns = 0.149\n" in printed


def test_run_without_a_corner_fails(tmp_path):
    folder = write_run(tmp_path, "seqflow_sta_fast.rpt")
    (tmp_path / "sta_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="sta_fast.rpt"):
        seqflow.main(*folder)
