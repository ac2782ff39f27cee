from pathlib import Path

import pytest

from flow.run import design_size, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_route_violations_after_last_iteration():
    assert route_violations(read("flow_route.log")) == 0


def test_route_violations_takes_last_count_in_either_order():
    falling = "Number of violations = 1004.\nNumber of violations = 3.\n"
    rising = "Number of violations = 3.\nNumber of violations = 1004.\n"
    assert route_violations(falling) == 3
    assert route_violations(rising) == 1004


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        route_violations(read("flow_route_cut.log"))


def test_route_count_garbled_fails():
    with pytest.raises(ValueError):
        route_violations(read("flow_route_garbled.log"))


def test_worst_slacks_keep_sign_and_check():
    slacks = worst_slacks(read("flow_sta.rpt"))
    assert slacks == {"setup": 0.150, "hold": -0.076}


def test_worst_slacks_not_swapped():
    report = "worst slack min 2.5\nworst slack max -1.25\n"
    assert worst_slacks(report) == {"setup": -1.25, "hold": 2.5}


def test_report_without_hold_fails():
    with pytest.raises(ValueError):
        worst_slacks(read("flow_sta_no_hold.rpt"))


def test_report_with_two_setup_lines_fails():
    report = read("flow_sta.rpt") + "worst slack max 0.300\n"
    with pytest.raises(ValueError):
        worst_slacks(report)


def test_slack_garbled_fails():
    with pytest.raises(ValueError):
        worst_slacks(read("flow_sta_garbled.rpt"))


def test_slack_without_paths_fails():
    report = read("flow_sta.rpt").replace("worst slack min -0.076", "worst slack min INF")
    with pytest.raises(ValueError):
        worst_slacks(report)


def test_design_size_leaves_out_taps():
    cells, area = design_size(read("flow_report.log"))
    assert cells == 3472 - 680
    assert area == 26784


def test_design_size_without_table_fails():
    text = read("flow_report.log")
    with pytest.raises(ValueError):
        design_size(text[:text.index("Cell type report")])


def test_design_size_garbled_row_fails():
    with pytest.raises(ValueError):
        design_size(read("flow_report_garbled.log"))
