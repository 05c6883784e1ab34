"""Logic flow bench parser."""

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", RUNNER)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNER_REPORT = (CASES / "corner_slack.rpt").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()
DRC_REPORT = (CASES / "route_drc.rpt").read_text()
APPLIED_SDC = (CASES / "applied.sdc").read_text()


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# slack

def test_slack_is_read_at_each_corner():
    slack = flow.parse_slack(CORNER_REPORT)
    assert slack["slow", "setup"] == pytest.approx(-3.25)
    assert slack["slow", "hold"] == pytest.approx(0.12)
    assert slack["fast", "setup"] == pytest.approx(11.4)
    assert slack["fast", "hold"] == pytest.approx(0.04)


@pytest.mark.parametrize("text, setup_corner, hold_corner", [
    (CORNER_REPORT, "slow", "fast"),
    (swap_corners(CORNER_REPORT), "fast", "slow"),
])
def test_worst_corner_in_either_order(text, setup_corner, hold_corner):
    slack = flow.parse_slack(text)
    assert flow.worst(slack, "setup") == (setup_corner, pytest.approx(-3.25))
    assert flow.worst(slack, "hold") == (hold_corner, pytest.approx(0.04))


def test_worst_path_is_the_corners_least_slack():
    start, end = flow.worst_path(CORNER_REPORT, "setup", "slow", -3.25)
    assert start.startswith("search.count_fine_low[2]")
    assert end.startswith("search.divider.remainder[25]")
    start, end = flow.worst_path(CORNER_REPORT, "hold", "fast", 0.04)
    assert start == "count[3] (input port clocked by refc)"


def test_worst_path_that_disagrees_with_the_slack_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_path(CORNER_REPORT, "setup", "slow", 13.36)
    with pytest.raises(flow.BenchError):
        flow.worst_path(CORNER_REPORT, "setup", "slow", 3.25)


@pytest.mark.parametrize("text", [
    "",
    CORNER_REPORT.replace("corner fast hold worst slack 0.0400\n", ""),
    CORNER_REPORT.replace("slack -3.2500", "slack INF"),
    CORNER_REPORT.replace("slack 0.1200", "slack"),
    CORNER_REPORT.replace("corner slow setup", "corner slow  setup"),
    CORNER_REPORT + "corner fast hold worst slack 1.0000\n",
    CORNER_REPORT + "corner typical hold worst slack 1.0000\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(text)


def test_missing_worst_path_fails():
    text = CORNER_REPORT.split("worst hold path at the fast corner")[0]
    with pytest.raises(flow.BenchError):
        flow.worst_path(text, "hold", "fast", 0.04)


# route violations

def test_violations_are_the_last_count():
    assert flow.parse_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route_reads_zero():
    clean = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_violations(clean, "") == 0


@pytest.mark.parametrize("log, report", [
    ("", DRC_REPORT),
    (ROUTE_LOG.replace("Complete detail routing.", ""), DRC_REPORT),
    (ROUTE_LOG, DRC_REPORT.split("violation type: Short")[0]),
    (ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0."), DRC_REPORT),
])
def test_garbled_route_reports_fail(log, report):
    with pytest.raises(flow.BenchError):
        flow.parse_violations(log, report)


# derate

def test_derate_is_read():
    assert flow.parse_derate(APPLIED_SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, least", [("0.9500", "1.0800", 5.0), ("0.9200", "1.0500", 5.0),
                                               ("0.9000", "1.0200", 2.0), ("0.9800", "1.1000", 2.0),
                                               ("1.0500", "0.9500", -5.0)])
def test_derate_takes_the_least_side(early, late, least):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.parse_derate(text) == pytest.approx(least)


def test_derate_split_by_kind():
    text = ("set_timing_derate -cell_delay -early 0.9000\nset_timing_derate -cell_delay -late 1.1000\n"
            "set_timing_derate -net_delay -early 0.9700\nset_timing_derate -net_delay -late 1.0600\n")
    assert flow.parse_derate(text) == pytest.approx(3.0)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
    "set_timing_derate -early -data 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early\nset_timing_derate -late 1.0500\n",
])
def test_incomplete_derate_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_derate(text)


# files

def flow_work(root):
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(CORNER_REPORT)
    (reports / "5_route_drc.rpt").write_text(DRC_REPORT)
    (reports / "6_applied.sdc").write_text(APPLIED_SDC)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    return reports


def test_figures_from_a_whole_work_folder(tmp_path):
    flow_work(tmp_path)
    figures = flow.measure(tmp_path)
    assert figures == {"setup_slack_ns": pytest.approx(-3.25), "hold_slack_ns": pytest.approx(0.04),
                       "route_violations": 2, "derate_pct": pytest.approx(5.0)}


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_applied.sdc"])
def test_missing_report_fails(tmp_path, name):
    reports = flow_work(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.BenchError):
        flow.measure(tmp_path)


def test_missing_route_log_fails(tmp_path):
    flow_work(tmp_path)
    (tmp_path / "logs" / flow.STAGE / "5_2_route.log").unlink()
    with pytest.raises(flow.BenchError):
        flow.measure(tmp_path)


def test_flow_that_stops_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo 'flow: synth'\nexit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.BenchError, match="exited with 3"):
        flow.run_flow(tmp_path / "flow")
