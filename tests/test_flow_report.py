import pathlib

import pytest

from flow import report

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_slack_and_derate_of_one_corner():
    timing = report.parse_timing(case("timing_slow.txt"))
    assert timing["setup"] == pytest.approx(1.2345)
    assert timing["hold"] == pytest.approx(0.0812)
    assert timing["derate_pct"] == pytest.approx(5.0)
    assert timing["antenna"] == 0
    assert timing["cells"] == 2311
    assert timing["area"] == pytest.approx(23456.7)


@pytest.mark.parametrize("name", ["timing_setup_twice.txt", "timing_setup_twice_reversed.txt"])
def test_worst_setup_slack_in_either_order(name):
    assert report.worst_slack(case(name), "max") == pytest.approx(-0.3)
    assert report.worst_slack(case(name), "min") == pytest.approx(0.2)


def test_missing_hold_fails():
    with pytest.raises(report.ReportError, match="worst slack min"):
        report.parse_timing(case("timing_no_hold.txt"))


@pytest.mark.parametrize("name", ["timing_garbled.txt", "timing_inf.txt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(report.ReportError):
        report.worst_slack(case(name), "max")


# DERATE
def test_derate_takes_the_smaller_side():
    assert report.derate_pct(case("derate_four.txt")) == pytest.approx(4.0)


def test_derate_without_register_path_fails():
    with pytest.raises(report.ReportError, match="early"):
        report.derate_pct(case("derate_no_path.txt"))


# VIOLATIONS
def test_route_violations_after_the_last_iteration():
    assert report.route_violations(case("route_clean.log")) == 0
    assert report.route_violations(case("route_dirty.log")) == 7


def test_unfinished_route_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_unfinished.log"))


def test_garbled_route_count_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_garbled.log"))


def test_antenna_counts():
    assert report.antenna_violations(case("antenna_found.txt")) == 3
    assert report.antenna_violations(case("timing_slow.txt")) == 0


def test_missing_antenna_count_fails():
    with pytest.raises(report.ReportError):
        report.antenna_violations(case("antenna_missing.txt"))
