import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <cells><cell><name>stage_sequencer</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
DRC_ITEM = "  <item><category>'m1.2'</category><cell>stage_sequencer</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value><value>0.1</value></values></item>"


def write(path, text):
    path.write_text(text)
    return path


def slack_report(path, corner, setup, hold, endpoints=49):
    return write(path, f"corner {corner}\nendpoints {endpoints}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n")


# MAKE VARIABLES

def test_make_variables_are_read():
    text = "RESULTS_DIR: ./results/sky130hd/stage_sequencer/base\nSLOW_LIB_FILES: /a/ss.lib /a/extra.lib\n"
    values = flow_reports.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": "./results/sky130hd/stage_sequencer/base",
                      "SLOW_LIB_FILES": "/a/ss.lib /a/extra.lib"}


@pytest.mark.parametrize("text", ["", "FAST_LIB_FILES: /a/ff.lib\n", "SLOW_LIB_FILES: \n",
                                  "SLOW_LIB_FILES: /a\nSLOW_LIB_FILES: /b\n"])
def test_missing_or_empty_make_variable_fails(text):
    with pytest.raises(ReportError):
        flow_reports.make_variables(text, ["SLOW_LIB_FILES"])


# VIOLATIONS

def test_route_and_antenna_violations_add_up(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 8, "detailedroute__route__drc_errors": 3,
               "detailedroute__antenna__violating__nets": 2}
    assert flow_reports.route_violations(write(tmp_path / "route.json", json.dumps(metrics))) == 5


def test_clean_route_gives_zero(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow_reports.route_violations(write(tmp_path / "route.json", json.dumps(metrics))) == 0


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(ReportError):
        flow_reports.route_violations(write(tmp_path / "route.json", text))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(ReportError):
        flow_reports.route_violations(tmp_path / "absent.json")


def test_drc_items_are_counted(tmp_path):
    assert flow_reports.drc_items(write(tmp_path / "drc.lyrdb", DRC_REPORT.format(items=""))) == 0
    three = "\n".join([DRC_ITEM] * 3)
    assert flow_reports.drc_items(write(tmp_path / "drc.lyrdb", DRC_REPORT.format(items=three))) == 3


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", "<report-database></report-database>",
                                  DRC_REPORT.format(items=DRC_ITEM)[:200]])
def test_garbled_drc_report_fails(tmp_path, text):
    with pytest.raises(ReportError):
        flow_reports.drc_items(write(tmp_path / "drc.lyrdb", text))


# SLACK

def test_corner_slack_is_read(tmp_path):
    slack = flow_reports.corner_slack(slack_report(tmp_path / "slow.txt", "slow", "95.0115", "-0.2751"))
    assert slack == {"corner": "slow", "endpoints": 49, "setup_slack_ns": 95.0115, "hold_slack_ns": -0.2751}


@pytest.mark.parametrize("setup, hold, endpoints", [("INF", "0.1", 49), ("95.0", "-inf", 49), ("95.0", "nan", 49),
                                                    ("95.0", "0.1", 0), ("95.0", "", 49), ("9x", "0.1", 49)])
def test_unconstrained_or_garbled_corner_fails(tmp_path, setup, hold, endpoints):
    with pytest.raises(ReportError):
        flow_reports.corner_slack(slack_report(tmp_path / "slow.txt", "slow", setup, hold, endpoints))


def test_truncated_or_missing_corner_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_reports.corner_slack(write(tmp_path / "slow.txt", "corner slow\nendpoints 49\nsetup_slack_ns 95.0\n"))
    with pytest.raises(ReportError):
        flow_reports.corner_slack(tmp_path / "absent.txt")


def test_worst_slack_in_either_order():
    slow = {"corner": "slow", "setup_slack_ns": 95.01, "hold_slack_ns": 0.28}
    fast = {"corner": "fast", "setup_slack_ns": 96.30, "hold_slack_ns": 0.14}
    for corners in ([slow, fast], [fast, slow]):
        assert flow_reports.worst_slack(corners) == (95.01, 0.14)


def test_worst_slack_keeps_the_sign():
    slow = {"corner": "slow", "setup_slack_ns": -0.5, "hold_slack_ns": 0.2}
    fast = {"corner": "fast", "setup_slack_ns": 1.5, "hold_slack_ns": -0.05}
    assert flow_reports.worst_slack([slow, fast]) == (-0.5, -0.05)


@pytest.mark.parametrize("names", [[], ["slow"], ["slow", "slow"], ["slow", "fast", "typical"]])
def test_wrong_corner_set_fails(names):
    corners = [{"corner": name, "setup_slack_ns": 1.0, "hold_slack_ns": 1.0} for name in names]
    with pytest.raises(ReportError):
        flow_reports.worst_slack(corners)
