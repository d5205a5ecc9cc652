# ----------------------------------------------------------------------------
# test_figures.py
# Tests of the control register's flow figures
# ----------------------------------------------------------------------------
"""Tests of the control register's flow figures (flow/figures.py)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent
while not (ROOT / "flow" / "figures.py").is_file() and ROOT != ROOT.parent:
    ROOT = ROOT.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 7 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.S
\tsrcs: net3
violation type: Cut spacing
\tsrcs: net4
"""


def sta_log(setup, hold):
    return f"Startpoint: sen\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


# Layout counts

def test_drc_counts_report_entries_against_last_log_count():
    assert figures.drc_violations(DRC_REPORT, ROUTE_LOG) == 3


def test_drc_clean_report_is_empty():
    assert figures.drc_violations("", "Number of violations = 9.\nNumber of violations = 0.\n") == 0


def test_drc_report_and_log_disagree():
    with pytest.raises(FigureError, match="says 3"):
        figures.drc_violations("violation type: Short\n", ROUTE_LOG)


def test_drc_log_without_count_fails():
    with pytest.raises(FigureError):
        figures.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_takes_the_last_check():
    assert figures.antenna_violations(ROUTE_LOG) == 2


def test_antenna_missing_check_fails():
    with pytest.raises(FigureError):
        figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_unrouted_count():
    assert figures.unrouted_nets("unrouted net: n1\nunrouted nets = 4\n") == 4


@pytest.mark.parametrize("text", ["", "unrouted nets = 1\nunrouted nets = 1\n",
                                  "unrouted nets = four\n"])
def test_unrouted_missing_twice_or_garbled_fails(text):
    with pytest.raises(FigureError):
        figures.unrouted_nets(text)


def test_design_metrics():
    text = json.dumps({"finish__design__core__area": 3374.78,
                       "finish__design__instance__count__stdcell": 30})
    assert figures.design_metrics(text) == (pytest.approx(3374.78), 30)


@pytest.mark.parametrize("text", ["{", json.dumps({"finish__design__core__area": 1.0}),
                                  json.dumps({"finish__design__core__area": "big",
                                              "finish__design__instance__count__stdcell": 3})])
def test_design_metrics_garbled_or_missing_fails(text):
    with pytest.raises(FigureError):
        figures.design_metrics(text)


# Slack

def test_corner_slacks_keep_sign():
    assert figures.corner_slacks(sta_log("1.5897", "-0.0210"), "slow") == (1.5897, -0.021)


@pytest.mark.parametrize("text", [sta_log("abc", "0.1"), sta_log("nan", "0.1"),
                                  "setup_slack_ns = 0.1\n", sta_log("0.1", "0.2") * 2])
def test_corner_slacks_garbled_missing_or_twice_fails(text):
    with pytest.raises(FigureError):
        figures.corner_slacks(text, "fast")


def test_worst_slacks_in_both_orders():
    slow, fast = (1.0, 0.3), (2.0, -0.1)
    assert figures.worst_slacks({"slow": slow, "fast": fast}) == (1.0, -0.1)
    assert figures.worst_slacks({"fast": fast, "slow": slow}) == (1.0, -0.1)
    assert figures.worst_slacks({"slow": fast, "fast": slow}) == (1.0, -0.1)


def test_worst_slacks_without_corner_fails():
    with pytest.raises(FigureError):
        figures.worst_slacks({})


# Gate-level bench

def test_gate_level():
    text = "logic bench: 6207 checks\nfailures = 3\nreset_unknowns = 5\n"
    assert figures.gate_level(text) == (3, 5)


def test_gate_level_missing_figure_fails():
    with pytest.raises(FigureError):
        figures.gate_level("failures = 0\n")


# Command line

def work_tree(tmp_path):
    base = Path("ihp-sg13g2", "ctrl", "base")
    reports = tmp_path / "work" / "reports" / base
    logs = tmp_path / "work" / "logs" / base
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(DRC_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_report.log").write_text("unrouted nets = 4\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__core__area": 3374.78,
        "finish__design__instance__count__stdcell": 30}))
    (tmp_path / "slow.log").write_text(sta_log("1.25", "0.40"))
    (tmp_path / "fast.log").write_text(sta_log("2.00", "0.13"))
    (tmp_path / "gl.log").write_text("failures = 0\nreset_unknowns = 0\n")
    return [
        "--work", str(tmp_path / "work"),
        "--sta", f"slow={tmp_path / 'slow.log'}",
        "--sta", f"fast={tmp_path / 'fast.log'}",
        "--gl", str(tmp_path / "gl.log"),
        "--wall", "41",
    ]


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_main_prints_every_figure(tmp_path, capsys):
    assert figures.main(work_tree(tmp_path)) == 0
    values = printed(capsys)
    assert values["drc_violations"] == "3"
    assert values["antenna_violations"] == "2"
    assert values["unrouted_nets"] == "4"
    assert values["violations"] == "9"
    assert values["setup_slack_ns"] == "1.2500"
    assert values["hold_slack_ns"] == "0.1300"
    assert values["core_area_um2"] == "3374.8"
    assert values["cell_count"] == "30"
    assert values["gl_failures"] == "0"
    assert values["gl_reset_unknowns"] == "0"
    assert values["flow_wall_s"] == "41"


@pytest.mark.parametrize("missing", ["reports/ihp-sg13g2/ctrl/base/5_route_drc.rpt",
                                     "logs/ihp-sg13g2/ctrl/base/6_report.log",
                                     "logs/ihp-sg13g2/ctrl/base/6_report.json"])
def test_main_missing_report_fails(tmp_path, capsys, missing):
    argv = work_tree(tmp_path)
    (tmp_path / "work" / missing).unlink()
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""


def test_main_missing_sta_log_fails(tmp_path):
    argv = work_tree(tmp_path)
    (tmp_path / "fast.log").unlink()
    assert figures.main(argv) == 1


def test_main_same_corner_twice_fails(tmp_path):
    argv = work_tree(tmp_path)
    argv[argv.index("--sta") + 3] = argv[argv.index("--sta") + 1]
    with pytest.raises(SystemExit):
        figures.main(argv)
