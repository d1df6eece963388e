from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "flow_route.json"


def test_known_final_report():
    found = figures.figures(ROUTE, CASES / "flow_finish.rpt")
    assert found["setup_slack_ns"] == pytest.approx(2.83)
    assert found["hold_slack_ns"] == pytest.approx(0.26)


def test_final_route_count_with_antenna_nets():
    assert figures.route_violations(ROUTE) == 4


@pytest.mark.parametrize("case", ["flow_slow_first.rpt", "flow_fast_first.rpt"])
def test_worst_corner_in_either_order(case):
    found = figures.figures(ROUTE, CASES / case)
    assert found["setup_slack_ns"] == pytest.approx(1.40)
    assert found["hold_slack_ns"] == pytest.approx(0.31)


def test_violations_stay_negative():
    found = figures.figures(ROUTE, CASES / "flow_violated.rpt")
    assert found["setup_slack_ns"] == pytest.approx(-0.01)
    assert found["hold_slack_ns"] == pytest.approx(-0.12)


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="no corner or slack"):
        figures.figures(ROUTE, CASES / "flow_garbled.rpt")


def test_missing_section_fails(tmp_path):
    text = (CASES / "flow_slow_first.rpt").read_text()
    report = tmp_path / "6_finish.rpt"
    report.write_text(text[:text.index("finish report_checks -path_delay max")])
    with pytest.raises(ValueError, match="no section report_checks -path_delay max"):
        figures.figures(ROUTE, report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.figures(ROUTE, tmp_path / "6_finish.rpt")
    with pytest.raises(FileNotFoundError):
        figures.figures(tmp_path / "5_2_route.json", CASES / "flow_finish.rpt")


def test_garbled_route_count_fails():
    with pytest.raises(ValueError, match="unreadable violation counts"):
        figures.route_violations(CASES / "flow_route_garbled.json")
