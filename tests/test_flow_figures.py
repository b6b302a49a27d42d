from pathlib import Path

import pytest

from cerslope.flow_figures import FigureError, figures, main, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def clean_route():
    return case("flow_route_clean.json"), ""


# slack

def test_known_slack():
    text = case("flow_sta_slow.txt")
    assert worst_slack(text, "max") == pytest.approx(44.2174)
    assert worst_slack(text, "min") == pytest.approx(0.2785)


def test_negative_slack():
    text = case("flow_sta_negative.txt")
    assert worst_slack(text, "max") == pytest.approx(-1.25)
    assert worst_slack(text, "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("slow, fast", [("flow_sta_slow.txt", "flow_sta_fast.txt"),
                                        ("flow_sta_fast.txt", "flow_sta_slow.txt")])
def test_worst_of_two_corners(slow, fast):
    values = figures({"slow": case(slow), "fast": case(fast)}, *clean_route())
    assert values["setup_slack_ns"] == pytest.approx(44.2174)
    assert values["hold_slack_ns"] == pytest.approx(0.1178)


@pytest.mark.parametrize("slow, fast", [("flow_sta_slow.txt", "flow_sta_negative.txt"),
                                        ("flow_sta_negative.txt", "flow_sta_slow.txt")])
def test_negative_corner_wins_in_either_place(slow, fast):
    values = figures({"slow": case(slow), "fast": case(fast)}, *clean_route())
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.042)


def test_corner_figures_are_kept_apart():
    values = figures({"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_fast.txt")}, *clean_route())
    assert values["setup_slack_slow_ns"] == pytest.approx(44.2174)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1178)
    assert list(values)[-3:] == ["setup_slack_ns", "hold_slack_ns", "route_violations"]


def test_garbled_slack_fails():
    with pytest.raises(FigureError, match="max"):
        worst_slack(case("flow_sta_garbled.txt"), "max")
    with pytest.raises(FigureError, match="min"):
        worst_slack(case("flow_sta_garbled.txt"), "min")


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1.0\nworst slack max 2.0\n"])
def test_empty_untimed_or_doubled_slack_fails(text):
    with pytest.raises(FigureError):
        worst_slack(text, "max")


def test_garbled_corner_is_named():
    with pytest.raises(FigureError, match="fast corner"):
        figures({"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_garbled.txt")}, *clean_route())


# route

def test_clean_route():
    assert route_violations(*clean_route()) == 0


def test_route_with_violations():
    assert route_violations(case("flow_route_violations.json"), case("flow_route_violations.rpt")) == 2


def test_route_stopped_before_its_count_fails():
    with pytest.raises(FigureError, match="no count"):
        route_violations(case("flow_route_stopped.json"), "")


@pytest.mark.parametrize("metrics", ["", "{not json", "[]", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": true}'])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(FigureError):
        route_violations(metrics, "")


def test_report_that_disagrees_with_metrics_fails():
    with pytest.raises(FigureError, match="lists 2"):
        route_violations(case("flow_route_clean.json"), case("flow_route_violations.rpt"))


# command

def test_command_prints_figures(capsys):
    status = main(["--slow", str(CASES / "flow_sta_slow.txt"), "--fast", str(CASES / "flow_sta_fast.txt"),
                   "--route", str(CASES / "flow_route_violations.json"),
                   "--drc", str(CASES / "flow_route_violations.rpt")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 44.2174" in lines
    assert "hold_slack_ns = 0.1178" in lines
    assert "route_violations = 2" in lines
    assert len(lines) == 7


def test_missing_report_fails(capsys, tmp_path):
    status = main(["--slow", str(CASES / "flow_sta_slow.txt"), "--fast", str(tmp_path / "absent.log"),
                   "--route", str(CASES / "flow_route_clean.json"), "--drc", str(tmp_path / "absent.rpt")])
    assert status == 1
    assert capsys.readouterr().out == ""
