# ----------------------------------------------------------------------
# test_logic.py  Known answers for the logic bench and flow parsers
# ----------------------------------------------------------------------
import json
import pathlib
import shutil

import pytest

from guessrace import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Testbench logs
# ----------------------------------------------------------------------

def test_clean_logs_give_zero():
    figures = logic.testbench_figures(case("logic_tb_clean.txt"), case("logic_reset_clean.txt"))
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_failures_of_both_benches_add_up():
    figures = logic.testbench_figures(case("logic_tb_failing.txt"), case("logic_reset_unknowns.txt"))
    assert figures == {"failures": 131280, "reset_unknowns": 7168}


def test_reset_figures_are_not_swapped():
    figures = logic.testbench_figures(case("logic_tb_clean.txt"), case("logic_reset_unknowns.txt"))
    assert figures["failures"] == 2
    assert figures["reset_unknowns"] == 7168


@pytest.mark.parametrize("name", ["logic_tb_garbled.txt", "logic_tb_negative.txt",
                                  "logic_tb_truncated.txt", "logic_tb_twice.txt", "empty.txt"])
def test_bad_main_log_fails(name):
    with pytest.raises(logic.LogicError):
        logic.testbench_figures(case(name), case("logic_reset_clean.txt"))


def test_main_log_in_place_of_reset_log_fails():
    with pytest.raises(logic.LogicError):
        logic.testbench_figures(case("logic_tb_clean.txt"), case("logic_tb_clean.txt"))


def test_missing_tool_fails():
    with pytest.raises(logic.LogicError):
        logic.tool("nokit-iverilog")


# ----------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_finish_hold_first.rpt", "flow_finish_hold_second.rpt"])
def test_worst_hold_in_either_order(name):
    sections = logic.report_sections(case(name))
    assert logic.hold_slack(sections) == pytest.approx(-0.07)


def test_setup_slack_keeps_its_sign():
    assert logic.setup_slack(logic.report_sections(case("flow_finish_hold_second.rpt"))) == 12.34
    assert logic.setup_slack(logic.report_sections(case("flow_finish_hold_first.rpt"))) == -1.5


def test_setup_is_not_read_from_the_max_paths():
    sections = logic.report_sections(case("flow_finish_hold_second.rpt"))
    assert logic.setup_slack(sections) != pytest.approx(34.11)


def test_garbled_report_fails():
    sections = logic.report_sections(case("flow_finish_garbled.rpt"))
    with pytest.raises(logic.LogicError):
        logic.setup_slack(sections)
    with pytest.raises(logic.LogicError):
        logic.hold_slack(sections)


def test_report_without_hold_paths_fails():
    with pytest.raises(logic.LogicError):
        logic.hold_slack(logic.report_sections(case("flow_finish_no_hold.rpt")))


def test_empty_report_fails():
    sections = logic.report_sections(case("empty.txt"))
    with pytest.raises(logic.LogicError):
        logic.setup_slack(sections)


def test_route_violations_count_markers_and_antennas():
    metrics = json.loads(case("flow_route_two.json"))
    assert logic.route_violations(case("flow_route_drc_two.rpt"), metrics) == 3


def test_clean_route():
    metrics = json.loads(case("flow_route_clean.json"))
    assert logic.route_violations(case("flow_route_drc_clean.rpt"), metrics) == 0


def test_route_report_against_other_metrics_fails():
    with pytest.raises(logic.LogicError):
        logic.route_violations(case("flow_route_drc_clean.rpt"), json.loads(case("flow_route_two.json")))


def test_route_metrics_without_counts_fail():
    with pytest.raises(logic.LogicError):
        logic.route_violations(case("flow_route_drc_clean.rpt"), {"detailedroute__route__drc_errors": 0})


# ----------------------------------------------------------------------
# Flow folder
# ----------------------------------------------------------------------

def flow_folder(root, finish="flow_finish_hold_second.rpt"):
    reports = root.joinpath(*logic.FLOW_STAGES)
    logs = root.joinpath(*logic.LOG_STAGES)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_two.json", logs / "5_2_route.json")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 223,
        "finish__design__instance__area__stdcell": 2402.3,
        "finish__design__die__area": 6456.93,
    }))
    return root


def test_flow_folder_figures(tmp_path):
    figures = logic.flow_figures(flow_folder(tmp_path))
    assert figures == {"setup_slack_ns": 12.34, "hold_slack_ns": -0.07, "route_violations": 3,
                       "cells": 223, "area_um2": 2402.3, "die_area_um2": 6456.93}


@pytest.mark.parametrize("missing", ["reports/sky130hd/gr_seq/base/6_finish.rpt",
                                     "reports/sky130hd/gr_seq/base/5_route_drc.rpt",
                                     "logs/sky130hd/gr_seq/base/5_2_route.json",
                                     "logs/sky130hd/gr_seq/base/6_report.json"])
def test_flow_folder_missing_file_fails(tmp_path, missing):
    (flow_folder(tmp_path) / missing).unlink()
    with pytest.raises(logic.LogicError):
        logic.flow_figures(tmp_path)


def test_flow_folder_garbled_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    folder.joinpath(*logic.LOG_STAGES, "6_report.json").write_text("{\"finish__design")
    with pytest.raises(logic.LogicError):
        logic.flow_figures(folder)
