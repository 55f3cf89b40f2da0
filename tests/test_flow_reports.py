import importlib.util
import os
import subprocess

import pytest

from measure import flow_reports
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# detailed router

def test_route_drc_counts_each_violation_once():
    assert flow_reports.route_drc_count(case("flow_route_drc.rpt")) == 3


def test_empty_route_drc_report_is_clean():
    assert flow_reports.route_drc_count("") == 0


@pytest.mark.parametrize("text", [
    case("flow_route_drc.rpt").rsplit("\tbbox", 1)[0],
    "\tsrcs: net:_01_\n",
    "[ERROR DRT-0073] No access point.\n",
    case("flow_route_drc.rpt").replace("violation type: Recheck", "Recheck"),
])
def test_garbled_route_drc_report_fails(text):
    with pytest.raises(MeasureError):
        flow_reports.route_drc_count(text)


# antennas

def test_antenna_count_is_the_last_check():
    assert flow_reports.antenna_count(case("flow_route.log")) == 2


def test_log_without_antenna_check_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(MeasureError):
        flow_reports.antenna_count(text)


# KLayout DRC

def test_klayout_items_are_counted():
    assert flow_reports.klayout_drc_count(case("flow_drc.lyrdb")) == 3


def test_klayout_clean_report():
    text = case("flow_drc.lyrdb")
    clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert flow_reports.klayout_drc_count(clean) == 0


@pytest.mark.parametrize("text", [
    "",
    case("flow_drc.lyrdb")[:-40],
    case("flow_drc.lyrdb").replace("<items>", "").replace("</items>", ""),
    "<report-database><categories/><items/></report-database>",
])
def test_garbled_klayout_report_fails(text):
    with pytest.raises(MeasureError):
        flow_reports.klayout_drc_count(text)


# metrics

def test_metric_counts():
    text = case("flow_report.json")
    assert flow_reports.count_metric(text, "finish__timing__drv__max_slew") == 4
    assert flow_reports.count_metric(text, "finish__timing__drv__max_fanout") == 1


@pytest.mark.parametrize("text, key", [
    (case("flow_report.json"), "finish__timing__drv__max_transition"),
    (case("flow_report.json"), "finish__timing__drv__max_slew_limit"),
    (case("flow_report.json")[:-3], "finish__timing__drv__max_slew"),
    ('{"finish__timing__drv__max_cap": "0"}', "finish__timing__drv__max_cap"),
    ('{"finish__timing__drv__max_cap": -1}', "finish__timing__drv__max_cap"),
])
def test_missing_or_garbled_metric_fails(text, key):
    with pytest.raises(MeasureError):
        flow_reports.count_metric(text, key)


# OpenSTA sessions

def test_sta_figures():
    figures = flow_reports.sta_figures(case("flow_sta.log"))
    assert figures["setup"] == pytest.approx(59.854)
    assert figures["hold"] == pytest.approx(-0.0312)
    assert figures["cells"] == 50
    assert figures["area"] == pytest.approx(618.0928)


def test_slack_lines_in_either_order():
    text = case("flow_sta.log")
    swapped = text.replace("worst slack max 59.8540\nworst slack min -0.0312",
                           "worst slack min -0.0312\nworst slack max 59.8540")
    assert swapped != text
    figures = flow_reports.sta_figures(swapped)
    assert (figures["setup"], figures["hold"]) == (pytest.approx(59.854), pytest.approx(-0.0312))


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),
    ("worst slack min -0.0312\n", ""),
    ("worst slack min -0.0312", "worst slack min INF"),
    ("worst slack max 59.8540", "worst slack max 59.8540\nworst slack max 60.1"),
    ("worst slack max 59.8540", "wns max 59.8540"),
    ("== floating\nclkload0/X\n", "== floating\n"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n _41_/X"),
    ("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
    ("== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n"),
    ("50 618.0927999999999", "50"),
    ("50 618.0927999999999", "0 0.0"),
])
def test_garbled_sta_log_fails(old, new):
    text = case("flow_sta.log")
    assert old in text
    with pytest.raises(MeasureError):
        flow_reports.sta_figures(text.replace(old, new))


def test_empty_sta_log_fails():
    with pytest.raises(MeasureError):
        flow_reports.sta_figures("")


# worst of the corners

def test_worst_slack_in_both_orders():
    slacks = {"setup_slack_slow_ns": 59.854, "hold_slack_fast_ns": 0.0888, "hold_slack_slow_ns": 0.4201}
    assert flow_reports.worst(slacks) == ("hold_slack_fast_ns", 0.0888)
    assert flow_reports.worst(dict(reversed(list(slacks.items())))) == ("hold_slack_fast_ns", 0.0888)


def test_worst_slack_is_the_negative_one():
    assert flow_reports.worst({"setup_slack_fast_ns": -0.5, "hold_slack_fast_ns": 0.25})[1] == -0.5
    assert flow_reports.worst({"hold_slack_fast_ns": 0.25, "setup_slack_fast_ns": -0.5})[1] == -0.5


def test_no_slacks_fails():
    with pytest.raises(MeasureError):
        flow_reports.worst({})


# the bench's own STA section of outputs that drive nothing

def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(ROOT, "benches", "flow.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_floating_outputs_are_those_without_a_net_or_a_load(tmp_path):
    liberty = os.path.join(os.environ["PDK_ROOT"], flow_bench().LIBERTY.format("tt_025C_1v80"))
    script = tmp_path / "floating.tcl"
    script.write_text(f"read_liberty {liberty}\nread_verilog {os.path.join(CASES, 'flow_floating.v')}\n"
                      f"link_design floating\n{flow_bench().FLOATING_SCRIPT}puts \"== end\"\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    floating = [line.strip() for line in flow_reports.sections(result.stdout)["floating"] if line.strip()]
    assert sorted(floating) == ["drives_nothing/Y", "unconnected/Y"]
