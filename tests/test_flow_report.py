# Stock flow report reader tests

import json
import shutil
from pathlib import Path

import pytest

from herlume.flow_report import (
    ReportError,
    check_finish_metrics,
    corner_slacks,
    drc_violations,
    flow_figures,
    main,
    route_violations,
    worst_slacks,
)

CASES = Path(__file__).parent / "cases" / "flow"
ROUTED = CASES / "routed"


def corner_report(values):
    """A per-corner report with one path group per (corner, check) value."""
    lines = []
    for (corner, check), slack in values.items():
        lines += [
            f"corner {corner} {check}",
            "Group                                   Slack",
            "---------------------------------------------",
            f"sck                                    {slack:.3f}",
            "upd                                    99.000",
            "",
        ]
    return "\n".join(lines)


def route_metrics(count):
    return json.dumps({"detailedroute__route__drc_errors": count})


def finish_metrics(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


@pytest.fixture
def routed(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for name in ("6_finish_corners.rpt", "5_route_drc.rpt"):
        shutil.copy(ROUTED / name, reports / name)
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(ROUTED / name, logs / name)
    return reports, logs


# known answer from a routed run

def test_routed_run_gives_its_figures(routed):
    violations, slacks, worst = flow_figures(*routed)
    assert violations == 0
    assert slacks["slow", "setup"] == pytest.approx(3.973, abs=1e-9)
    assert slacks["slow", "hold"] == pytest.approx(0.287, abs=1e-9)
    assert slacks["fast", "setup"] == pytest.approx(4.551, abs=1e-9)
    assert slacks["fast", "hold"] == pytest.approx(0.120, abs=1e-9)
    assert worst == pytest.approx({"setup": 3.973, "hold": 0.120}, abs=1e-9)


def test_main_prints_the_three_figures(routed, capsys):
    assert main([str(path) for path in routed]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "setup_slack_ns = 3.973" in printed
    assert "hold_slack_ns = 0.120" in printed


def test_negative_slack_keeps_its_sign():
    text = corner_report({
        ("slow", "setup"): -1.25, ("slow", "hold"): 0.3,
        ("fast", "setup"): 2.5, ("fast", "hold"): -0.04,
    })
    assert worst_slacks(corner_slacks(text)) == {"setup": -1.25, "hold": -0.04}


def test_setup_and_hold_are_not_swapped():
    text = corner_report({
        ("slow", "hold"): 0.5, ("slow", "setup"): 40.0,
        ("fast", "hold"): 0.7, ("fast", "setup"): 45.0,
    })
    assert worst_slacks(corner_slacks(text)) == {"setup": 40.0, "hold": 0.5}


def test_worst_group_of_a_table_is_taken():
    text = (
        "corner slow setup\nGroup Slack\n----\nasynchronous 19.5\npath delay 23.9\nsck 3.9\n"
        "corner slow hold\nGroup Slack\n----\nsck 0.29\npath delay 0.92\n"
        "corner fast setup\nGroup Slack\n----\nsck 4.5\n"
        "corner fast hold\nGroup Slack\n----\ngated clock 0.12\n"
    )
    slacks = corner_slacks(text)
    assert slacks["slow", "setup"] == 3.9
    assert slacks["slow", "hold"] == 0.29
    assert slacks["fast", "hold"] == 0.12


# worst over the corners, in both orders

@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_of_unequal_corners(check, slow, fast):
    other = "hold" if check == "setup" else "setup"
    text = corner_report({
        ("slow", check): slow, ("slow", other): 9.0,
        ("fast", check): fast, ("fast", other): 9.0,
    })
    assert worst_slacks(corner_slacks(text))[check] == 1.5


# missing or garbled reports fail

@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(routed, name):
    (routed[0] / name).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        flow_figures(*routed)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_metrics_fail(routed, name):
    (routed[1] / name).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        flow_figures(*routed)


def test_missing_report_prints_no_figure(routed, capsys):
    (routed[0] / "6_finish_corners.rpt").unlink()
    assert main([str(path) for path in routed]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_corner_fails():
    text = corner_report({("slow", "setup"): 3.0, ("slow", "hold"): 0.2})
    with pytest.raises(ReportError, match="corner fast"):
        corner_slacks(text)


def test_missing_check_fails():
    text = corner_report({("slow", "setup"): 3.0, ("slow", "hold"): 0.2, ("fast", "setup"): 4.0})
    with pytest.raises(ReportError, match="no hold slack for corner fast"):
        corner_slacks(text)


ALL_CORNERS = {
    ("slow", "setup"): 3.0, ("slow", "hold"): 0.2,
    ("fast", "setup"): 4.0, ("fast", "hold"): 0.1,
}
FAST_HOLD_ROWS = (
    "sck                                    0.100\n"
    "upd                                    99.000\n"
)


def test_empty_table_fails():
    text = corner_report(ALL_CORNERS).replace(FAST_HOLD_ROWS, "No paths found.\n")
    with pytest.raises(ReportError, match="garbled"):
        corner_slacks(text)


@pytest.mark.parametrize("row", ["sck    abc", "sck", "12.5", "sck 1.0 ns"])
def test_garbled_row_fails(row):
    text = corner_report(ALL_CORNERS).replace("upd" + " " * 36 + "99.000", row, 1)
    with pytest.raises(ReportError, match="garbled"):
        corner_slacks(text)


def test_garbled_corner_line_fails():
    text = corner_report(ALL_CORNERS).replace("corner fast hold", "corner fast recovery")
    with pytest.raises(ReportError, match="garbled"):
        corner_slacks(text)


def test_repeated_table_fails():
    text = corner_report(ALL_CORNERS) + corner_report({("slow", "setup"): 9.0})
    with pytest.raises(ReportError, match="repeats"):
        corner_slacks(text)


def test_empty_corner_report_fails():
    with pytest.raises(ReportError, match="no setup slack"):
        corner_slacks("")


def test_flow_metrics_must_match_the_tables():
    check_finish_metrics({"setup": 3.973, "hold": 0.120}, finish_metrics(3.97266, 0.120169))
    with pytest.raises(ReportError, match="setup"):
        check_finish_metrics({"setup": 3.973, "hold": 0.120}, finish_metrics(-3.973, 0.120))
    with pytest.raises(ReportError, match="hold"):
        check_finish_metrics({"setup": 3.973, "hold": 0.120}, finish_metrics(3.973, 3.973))


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[1, 2]",
    '{"finish__timing__setup__ws": 3.97}',
    '{"finish__timing__setup__ws": "3.97", "finish__timing__hold__ws": 0.12}',
    '{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.12}',
])
def test_garbled_flow_metrics_fail(metrics):
    with pytest.raises(ReportError):
        check_finish_metrics({"setup": 3.97, "hold": 0.12}, metrics)


# route violations

def test_drc_report_counts_each_violation():
    text = (CASES / "drc_two_violations.rpt").read_text()
    assert drc_violations(text) == 2
    assert route_violations(text, route_metrics(2)) == 2


def test_clean_route_has_no_violation():
    assert route_violations("", route_metrics(0)) == 0


def test_drc_report_and_metric_must_agree():
    text = (CASES / "drc_two_violations.rpt").read_text()
    with pytest.raises(ReportError, match="2 violations"):
        route_violations(text, route_metrics(0))
    with pytest.raises(ReportError, match="0 violations"):
        route_violations("", route_metrics(3))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="line 2"):
        drc_violations("violation type: Short\nrouting aborted\n")


@pytest.mark.parametrize("metrics", ["", "{}", '{"detailedroute__route__drc_errors": null}',
                                     '{"detailedroute__route__drc_errors": true}'])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(ReportError):
        route_violations("", metrics)
