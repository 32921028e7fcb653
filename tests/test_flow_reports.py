import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
import reports  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING

def test_route_violations_read_the_last_iteration():
    assert reports.route_violations(case("route_known.log")) == 0


def test_route_violations_left():
    assert reports.route_violations(case("route_left.log")) == 17


def test_antenna_counts():
    assert reports.antenna_violations(case("route_known.log")) == (0, 0)
    assert reports.antenna_violations(case("route_left.log")) == (2, 3)


def test_unfinished_route_fails():
    text = case("route_known.log")
    cut = text[:text.index("Complete detail routing")]
    with pytest.raises(reports.ReportError):
        reports.route_violations(cut)


def test_route_log_without_counts_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


# TIMING

def test_known_timing_report():
    text = case("sta_known.log")
    assert reports.worst_slack(text, "max") == pytest.approx(0.8125)
    assert reports.worst_slack(text, "min") == pytest.approx(0.0731)
    assert reports.smallest_period(text) == pytest.approx(4.0)
    assert reports.clock_periods(text)["clk"] == pytest.approx(8.0)
    assert reports.cell_count(text) == 48213
    assert reports.cell_area(text) == pytest.approx(512345.6)


@pytest.mark.parametrize("order", [(-0.2125, 0.3), (0.3, -0.2125)])
def test_worst_slack_is_the_lowest_in_either_order(order):
    text = "".join(f"worst slack max {value}\nworst slack min {value + 1}\n" for value in order)
    assert reports.worst_slack(text, "max") == pytest.approx(-0.2125)
    assert reports.worst_slack(text, "min") == pytest.approx(0.7875)


@pytest.mark.parametrize("order", [("8.0", "4.0"), ("4.0", "8.0")])
def test_smallest_period_in_either_order(order):
    text = "".join(f"clock c{index} period {period}\n" for index, period in enumerate(order))
    assert reports.smallest_period(text) == pytest.approx(4.0)


def test_garbled_timing_report_fails():
    text = case("sta_garbled.log")
    for read in (lambda: reports.worst_slack(text, "max"), lambda: reports.worst_slack(text, "min"),
                 lambda: reports.cell_count(text), lambda: reports.cell_area(text)):
        with pytest.raises(reports.ReportError):
            read()


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        run_flow.read(tmp_path / "6_final.sta.log")


# DERATE

def test_derate_as_written():
    assert reports.derate_percent(case("applied_known.sdc")) == pytest.approx(5.0)


def test_derate_is_the_smallest_of_cells_and_nets():
    assert reports.derate_percent(case("applied_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["applied_cells_only.sdc", "applied_data_only.sdc"])
def test_derate_missing_on_some_delays_fails(name):
    with pytest.raises(reports.ReportError):
        reports.derate_percent(case(name))


def test_no_derate_fails():
    with pytest.raises(reports.ReportError):
        reports.derate_percent("create_clock -name clk -period 8.0000 [get_ports {clk}]\n")
