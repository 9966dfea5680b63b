# ------------------------------------------------------------------------------
# test_flow.py: reading the routed logic's reports
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from paprika.flow import (STAGE, FlowError, cell_usage, corner_slack, figures, lines,
                          route_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
SLOW  = (CASES / "flow_timing_slow.log").read_text()
FAST  = (CASES / "flow_timing_fast.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC   = (CASES / "flow_route_drc.rpt").read_text()
USAGE = (CASES / "flow_report.log").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_slow_corner_known_answer():
    assert corner_slack(SLOW, "slow") == {"setup": 1.3950, "hold": 0.2224}


def test_fast_corner_known_answer():
    assert corner_slack(FAST, "fast") == {"setup": 5.0299, "hold": 0.0654}


def test_negative_slack_keeps_its_sign():
    text = replaced(SLOW, "worst slack max 1.3950", "worst slack max -0.4100")
    assert corner_slack(text, "slow")["setup"] == -0.41


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_side_from_its_own_corner(order):
    slack = {"slow": {"setup": 1.395, "hold": 0.2224}, "fast": {"setup": 5.0299, "hold": 0.0654}}
    assert worst_slack({name: slack[name] for name in order}) == {"setup": 1.395, "hold": 0.0654}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_swapped_values(order):
    slack = {"slow": {"setup": 4.0, "hold": -0.02}, "fast": {"setup": -0.3, "hold": 0.5}}
    assert worst_slack({name: slack[name] for name in order}) == {"setup": -0.3, "hold": -0.02}


def test_worst_needs_a_corner():
    with pytest.raises(FlowError):
        worst_slack({})


@pytest.mark.parametrize("line", ["worst slack max 1.3950\n", "worst slack min 0.2224\n", "corner slow\n"])
def test_timing_refuses_a_missing_line(line):
    with pytest.raises(FlowError):
        corner_slack(replaced(SLOW, line, ""), "slow")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "1.39.5", "abc", ""])
def test_timing_refuses_a_garbled_slack(value):
    with pytest.raises(FlowError):
        corner_slack(replaced(SLOW, "worst slack max 1.3950", f"worst slack max {value}"), "slow")


def test_timing_refuses_a_second_worst():
    with pytest.raises(FlowError):
        corner_slack(SLOW + "worst slack min 0.9000\n", "slow")


def test_timing_refuses_another_corner():
    with pytest.raises(FlowError):
        corner_slack(SLOW, "fast")


@pytest.mark.parametrize("line", ["Warning: There is 1 input port missing set_input_delay.",
                                  "[WARNING STA-0366] port 'reg_stb' not found.",
                                  "[ERROR ORD-0007] no such file",
                                  "Error: timing.tcl, 3 invalid command name"])
def test_timing_refuses_a_warning_or_error(line):
    with pytest.raises(FlowError):
        corner_slack(replaced(SLOW, "corner slow\n", f"{line}\ncorner slow\n"), "slow")


def test_timing_refuses_an_empty_log():
    with pytest.raises(FlowError):
        corner_slack("", "slow")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_known_answer():
    assert route_violations(ROUTE, "") == {"drc": 0, "antenna": 0}


def test_route_takes_the_last_iteration():
    log = replaced(ROUTE, "Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(log, DRC) == {"drc": 2, "antenna": 0}


def test_route_reads_antenna_nets_after_routing():
    log = ROUTE[::-1].replace("Found 0 net violations."[::-1], "Found 3 net violations."[::-1], 1)[::-1]
    assert route_violations(log, "") == {"drc": 0, "antenna": 3}


@pytest.mark.parametrize("count, report", [("0", DRC), ("2", "")])
def test_route_refuses_a_report_that_differs_from_the_log(count, report):
    log = replaced(ROUTE, "Number of violations = 0.", f"Number of violations = {count}.")
    with pytest.raises(FlowError):
        route_violations(log, report)


@pytest.mark.parametrize("cut", ["[INFO DRT-0198] Complete detail routing.\n",
                                 "[INFO ANT-0002] Found 0 net violations.\n"])
def test_route_refuses_a_missing_line(cut):
    with pytest.raises(FlowError):
        route_violations(ROUTE.replace(cut, ""), "")


def test_route_refuses_a_log_without_counts():
    log = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        route_violations(log, "")


def test_route_refuses_a_garbled_count():
    log = replaced(ROUTE, "Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(FlowError):
        route_violations(log, "")


# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

def test_usage_known_answer():
    assert cell_usage(USAGE) == {"cells": 1886, "area": 31077.0, "utilisation": 38.0}


def test_usage_refuses_a_missing_total():
    with pytest.raises(FlowError):
        cell_usage(replaced(USAGE, "  Total                                 16044   81375.84\n", ""))


def test_usage_refuses_rows_that_miss_the_total():
    with pytest.raises(FlowError):
        cell_usage(replaced(USAGE, "1282   13907.38", "641   13907.38"))


def test_usage_refuses_an_area_that_misses_the_cells():
    with pytest.raises(FlowError):
        cell_usage(replaced(USAGE, "Design area 31077 um^2", "Design area 62154 um^2"))


@pytest.mark.parametrize("cut", ["Cell type report:", "Design area 31077 um^2 38% utilization."])
def test_usage_refuses_a_missing_section(cut):
    with pytest.raises(FlowError):
        cell_usage(replaced(USAGE, cut, ""))


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path):
    (tmp_path / "logs" / STAGE).mkdir(parents=True)
    (tmp_path / "reports" / STAGE).mkdir(parents=True)
    shutil.copy(CASES / "flow_timing_slow.log", tmp_path / "timing_slow.log")
    shutil.copy(CASES / "flow_timing_fast.log", tmp_path / "timing_fast.log")
    shutil.copy(CASES / "flow_route.log", tmp_path / "logs" / STAGE / "5_2_route.log")
    (tmp_path / "reports" / STAGE / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_report.log", tmp_path / "logs" / STAGE / "6_report.log")
    return tmp_path


def test_run_figures(work):
    values = figures(work)
    assert values["setup_slack_ns"] == 1.3950
    assert values["hold_slack_ns"] == 0.0654
    assert values["violations"] == 0
    assert values["hold_slack_slow_ns"] == 0.2224
    assert values["setup_slack_fast_ns"] == 5.0299
    assert values["cells"] == 1886
    assert list(values)[:3] == ["setup_slack_ns", "hold_slack_ns", "violations"]


def test_run_adds_route_and_antenna_violations(work):
    route = work / "logs" / STAGE / "5_2_route.log"
    text = replaced(route.read_text(), "Number of violations = 0.", "Number of violations = 2.")
    route.write_text(text[::-1].replace("Found 0 net violations."[::-1], "Found 1 net violations."[::-1], 1)[::-1])
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text(DRC)
    assert figures(work)["violations"] == 3


def test_run_lines_print_name_and_value(work):
    printed = lines(figures(work))
    assert printed[:3] == ["setup_slack_ns = 1.3950", "hold_slack_ns = 0.0654", "violations = 0"]


@pytest.mark.parametrize("name", ["timing_slow.log", "timing_fast.log",
                                  "logs/ihp-sg13g2/paprika_logic/base/5_2_route.log",
                                  "reports/ihp-sg13g2/paprika_logic/base/5_route_drc.rpt",
                                  "logs/ihp-sg13g2/paprika_logic/base/6_report.log"])
def test_run_refuses_a_missing_file(work, name):
    (work / name).unlink()
    with pytest.raises(FlowError):
        figures(work)
