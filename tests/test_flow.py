# ------------------------------------------------------------------------------
# test_flow.py: report parsing of the flow bench
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from pllbench.flow import (FlowBenchError, cell_area, clock_periods, derate_percent, liberty_list, path_delay,
                           read_report, route_violations, time_corner, time_unit_ns, total_power_w,
                           unconstrained_endpoints, worst, worst_slack)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Units and slack
# ------------------------------------------------------------------------------

def test_time_unit():
    assert time_unit_ns(case("flow_units.rpt")) == pytest.approx(1e-3)
    assert time_unit_ns(" time 1ns\n") == pytest.approx(1.0)
    assert time_unit_ns(" time 10ps\n") == pytest.approx(1e-2)


def test_time_unit_missing_fails():
    with pytest.raises(FlowBenchError, match="time lines"):
        time_unit_ns(" capacitance 1fF\n resistance 1kohm\n")


def test_worst_slack():
    assert worst_slack("worst slack max 16.8044\n", "max") == pytest.approx(16.8044)
    assert worst_slack("worst slack min -3.5000\n", "min") == pytest.approx(-3.5)


@pytest.mark.parametrize("text", ["", "worst slack max abc", "worst slack 16.8", "worst slack max 1.0\nworst slack max 2.0"])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowBenchError):
        worst_slack(text, "max")


def test_slack_of_the_other_kind_fails():
    with pytest.raises(FlowBenchError, match="unparsed"):
        worst_slack("worst slack min 12.0", "max")


def test_slack_without_paths_fails():
    with pytest.raises(FlowBenchError, match="no constrained path"):
        worst_slack("worst slack max 1e+30", "max")


# ------------------------------------------------------------------------------
# Unconstrained endpoints
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [("flow_unconstrained_none.rpt", 0), ("flow_unconstrained_one.rpt", 1),
                                         ("flow_unconstrained_three.rpt", 3)])
def test_unconstrained_count(name, count):
    assert unconstrained_endpoints(case(name)) == count


@pytest.mark.parametrize("name, message", [("flow_unconstrained_cut.rpt", "no end line"),
                                           ("flow_unconstrained_short_list.rpt", "lists 2"),
                                           ("flow_unconstrained_other.rpt", "unparsed")])
def test_broken_unconstrained_report_fails(name, message):
    with pytest.raises(FlowBenchError, match=message):
        unconstrained_endpoints(case(name))


def test_empty_unconstrained_report_fails():
    with pytest.raises(FlowBenchError, match="no begin line"):
        unconstrained_endpoints("")


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_path_delay_counts_from_the_launch_edge():
    start, end, delay = path_delay(case("flow_derate_early_on.rpt"))
    assert (start, end) == ("gray_stage1[2]$_DFF_NN0_", "gray_stage2[2]$_DFF_NN0_")
    assert delay == pytest.approx(190.0)


def test_late_derate():
    assert derate_percent(case("flow_derate_late_on.rpt"), case("flow_derate_late_off.rpt"), "late") \
        == pytest.approx(5.0, abs=1e-9)


def test_early_derate_on_a_falling_edge_path():
    assert derate_percent(case("flow_derate_early_on.rpt"), case("flow_derate_early_off.rpt"), "early") \
        == pytest.approx(5.0, abs=1e-9)


def test_derate_sign():
    assert derate_percent(case("flow_derate_early_on.rpt"), case("flow_derate_early_off.rpt"), "late") \
        == pytest.approx(-5.0, abs=1e-9)
    assert derate_percent(case("flow_derate_late_off.rpt"), case("flow_derate_late_on.rpt"), "late") < 0


def test_derate_on_different_paths_fails():
    with pytest.raises(FlowBenchError, match="different paths"):
        derate_percent(case("flow_derate_late_on.rpt"), case("flow_derate_early_off.rpt"), "late")


def test_path_report_with_a_lost_line_fails():
    text = case("flow_derate_late_on.rpt").replace(" 105.0000  183.7500 v", " 105.0000  183.7500v")
    with pytest.raises(FlowBenchError, match="unparsed"):
        path_delay(text)
    text = case("flow_derate_late_on.rpt").replace(" 105.0000  183.7500 v", "   5.0000  183.7500 v")
    with pytest.raises(FlowBenchError, match="add up"):
        path_delay(text)


def test_path_report_without_arrival_fails():
    text = case("flow_derate_late_on.rpt").replace("data arrival time", "data time")
    with pytest.raises(FlowBenchError, match="no data arrival"):
        path_delay(text)


# ------------------------------------------------------------------------------
# Power, clocks and area
# ------------------------------------------------------------------------------

def test_total_power():
    assert total_power_w(case("flow_power.rpt")) == pytest.approx(1.651139e-04)


def test_power_without_total_fails():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowBenchError, match="0 Total rows"):
        total_power_w(text)


def test_power_in_other_units_fails():
    with pytest.raises(FlowBenchError, match="watts"):
        total_power_w(case("flow_power.rpt").replace("(Watts)", "(mW)"))


def test_power_total_that_does_not_add_up_fails():
    with pytest.raises(FlowBenchError, match="add up"):
        total_power_w(case("flow_power.rpt").replace("1.651139e-04", "3.302278e-04"))


def test_clock_periods():
    assert clock_periods(case("flow_clocks.rpt")) == {"REF": pytest.approx(4000.0), "FB": pytest.approx(4000.0)}


def test_cell_area():
    assert cell_area(case("flow_area.rpt")) == (2915, pytest.approx(375.8724))


@pytest.mark.parametrize("text", ["", "cells 10\n", "cells 0\ncell_area_um2 0.0\n", "cells ten\ncell_area_um2 1.0\n"])
def test_garbled_area_fails(text):
    with pytest.raises(FlowBenchError):
        cell_area(text)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_clean_route():
    assert route_violations(case("flow_route_clean.log"), case("flow_route_clean.json")) == 0


def test_route_with_violations():
    assert route_violations(case("flow_route_three.log"), case("flow_route_three.json")) == 3


def test_unfinished_route_fails():
    with pytest.raises(FlowBenchError, match="completed"):
        route_violations(case("flow_route_unfinished.log"), case("flow_route_clean.json"))


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowBenchError, match="JSON"):
        route_violations(case("flow_route_clean.log"), case("flow_route_garbled.json"))


def test_route_log_against_other_metrics_fails():
    with pytest.raises(FlowBenchError, match="metrics record 3"):
        route_violations(case("flow_route_clean.log"), case("flow_route_three.json"))


# ------------------------------------------------------------------------------
# Worse corner and whole corners
# ------------------------------------------------------------------------------

def test_worse_corner_in_both_orders():
    assert worst({"slow": -0.010, "fast": 0.020}, min) == ("slow", -0.010)
    assert worst({"fast": 0.020, "slow": -0.010}, min) == ("slow", -0.010)
    assert worst({"slow": 0.030, "fast": 0.010}, min) == ("fast", 0.010)
    assert worst({"fast": 0.010, "slow": 0.030}, min) == ("fast", 0.010)
    assert worst({"slow": 0, "fast": 2}, max) == ("fast", 2)
    assert worst({"fast": 2, "slow": 0}, max) == ("fast", 2)


def test_no_corner_fails():
    with pytest.raises(FlowBenchError):
        worst({}, min)


def test_liberty_list():
    text = "SLOW_LIB_FILES: /kit/a.lib.gz /kit/b.lib\n"
    assert liberty_list(text, "SLOW_LIB_FILES") == ["/kit/a.lib.gz", "/kit/b.lib"]
    with pytest.raises(FlowBenchError):
        liberty_list("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")


def corner_folder(folder):
    for name in ("units", "unconstrained_three", "area", "derate_late_on", "derate_late_off", "derate_early_on",
                 "derate_early_off"):
        shutil.copy(CASES / f"flow_{name}.rpt", folder / f"{name.replace('_three', '')}.rpt")
    (folder / "setup.rpt").write_text("worst slack max 16.8044\n")
    (folder / "hold.rpt").write_text("worst slack min 56.7238\n")


def test_corner_in_nanoseconds(tmp_path):
    corner_folder(tmp_path)
    figures = time_corner(tmp_path)
    assert figures["setup"] == pytest.approx(0.0168044)
    assert figures["hold"] == pytest.approx(0.0567238)
    assert figures["unconstrained"] == 3
    assert figures["derate_late"] == pytest.approx(5.0) and figures["derate_early"] == pytest.approx(5.0)
    assert figures["cells"] == 2915


def test_corner_with_a_missing_report_fails(tmp_path):
    corner_folder(tmp_path)
    (tmp_path / "hold.rpt").unlink()
    with pytest.raises(FlowBenchError, match="hold.rpt is missing"):
        time_corner(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowBenchError, match="missing"):
        read_report(tmp_path / "power.rpt")
