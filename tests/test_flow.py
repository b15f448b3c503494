import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

specification = importlib.util.spec_from_file_location("ardelt_flow", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# TIMING REPORTS

def test_slow_corner_slacks():
    assert flow.parse_slacks(case("flow_timing_slow.rpt")) == (780.8698, 0.2550)


def test_fast_corner_slacks():
    assert flow.parse_slacks(case("flow_timing_fast.rpt")) == (781.0958, 0.1075)


def test_worst_over_corners_in_both_orders():
    slow = flow.parse_slacks(case("flow_timing_slow.rpt"))
    fast = flow.parse_slacks(case("flow_timing_fast.rpt"))
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (780.8698, 0.1075)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (780.8698, 0.1075)


def test_negative_slack_is_the_worst():
    assert flow.worst_slacks({"slow": (-0.5, 0.3), "fast": (2.0, -0.01)}) == (-0.5, -0.01)


def test_no_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_figures():
    figures = flow.parse_figures(case("flow_timing_slow.rpt"), ["cell_count", "cell_area_um2", "core_area_um2"])
    assert figures == {"cell_count": 598, "cell_area_um2": 9672.6, "core_area_um2": 23442.0}


# ELECTRICAL RULES

def electrical_report(slew, capacitance, fanout):
    return (f"figure max_slew_violations {slew}\nfigure max_capacitance_violations {capacitance}\n"
            f"figure max_fanout_violations {fanout}\n")


def test_electrical_violations_of_the_routed_logic():
    reports = {"slow": case("flow_timing_slow.rpt"), "fast": case("flow_timing_fast.rpt")}
    assert flow.electrical_violations(reports)[0] == 0


def test_electrical_violations_take_the_worse_corner_in_both_orders():
    one = electrical_report(0, 0, 1)
    three = electrical_report(2, 1, 0)
    assert flow.electrical_violations({"slow": one, "fast": three}) == (3, {"slow": 1, "fast": 3})
    assert flow.electrical_violations({"slow": three, "fast": one}) == (3, {"slow": 3, "fast": 1})


@pytest.mark.parametrize("reports", [
    {},
    {"slow": "figure max_slew_violations 0\nfigure max_fanout_violations 1\n"},
    {"slow": electrical_report(0, 0, "x")},
    {"slow": electrical_report(0, 0, 1.5)},
    {"slow": electrical_report(0, -1, 0)},
])
def test_missing_or_garbled_electrical_counts_raise(reports):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(reports)


def test_dummy_loads_need_no_parasitics():
    assert flow.parse_annotation(case("flow_timing_slow.rpt")) == []


def test_driver_without_parasitics_is_named():
    text = case("flow_timing_slow.rpt").replace(" clkload3/Y", " _123_/X")
    assert flow.parse_annotation(text) == ["_123_/X"]


@pytest.mark.parametrize("change", [
    ("worst slack min 0.2550\n", ""),
    ("worst slack max 780.8698", "worst slack max nan"),
    ("worst slack max 780.8698", "worst slack max 7x0.8"),
    ("worst slack min 0.2550", "worst slack min 1e+30"),
    ("worst slack min 0.2550", "worst slack min 0.2550\nworst slack min 0.3"),
    (" time 1ns", " time 1ps"),
])
def test_garbled_timing_report_raises(change):
    text = case("flow_timing_slow.rpt").replace(*change)
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_garbled_annotation_raises():
    text = case("flow_timing_slow.rpt").replace(" clkload7/Y\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_annotation(text)


def test_missing_figure_raises():
    text = case("flow_timing_slow.rpt").replace("figure core_area_um2 23442.0", "")
    with pytest.raises(flow.FlowError):
        flow.parse_figures(text, ["cell_count", "core_area_um2"])


# DRC REPORTS

def test_route_drc_report():
    assert flow.parse_route_drc(case("flow_route_drc.rpt")) == 3


def test_empty_route_drc_report_is_clean():
    assert flow.parse_route_drc("") == 0


def test_garbled_route_drc_report_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc(case("flow_route_drc.rpt") + "Segmentation fault\n")
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc("    srcs: net:_101_\n")


def test_klayout_drc_report():
    assert flow.parse_klayout_drc(case("flow_klayout_drc.lyrdb")) == {"M1.b": 2, "V1.a": 1}


def test_clean_klayout_drc_report():
    text = case("flow_klayout_drc.lyrdb")
    clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert flow.parse_klayout_drc(clean) == {}


def test_garbled_klayout_drc_report_raises():
    text = case("flow_klayout_drc.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.parse_klayout_drc(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.parse_klayout_drc(text.replace("report-database", "database"))
    with pytest.raises(flow.FlowError):
        flow.parse_klayout_drc(text.replace("<items>", "<markers>").replace("</items>", "</markers>"))


def test_antenna_check_takes_the_last():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.parse_antennas(log) == 0


def test_missing_antenna_check_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_antennas("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")
