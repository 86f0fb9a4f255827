from pathlib import Path

import pytest

from anotherm.cli import main
from anotherm.flowreport import FlowReportError, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def test_slack_known_answer():
    assert worst_slacks(CASES / "slack_slow.rpt") == (5.6589, 0.2718)
    assert worst_slacks(CASES / "slack_fast.rpt") == (6.4537, 0.1147)


def test_negative_slack_is_read(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("worst slack min -0.0312\nworst slack max -1.25\n")
    assert worst_slacks(report) == (-1.25, -0.0312)


@pytest.mark.parametrize(
    "name, message",
    [
        ("slack_no_paths.rpt", "is INF, so no path was timed"),
        ("slack_cut.rpt", "no worst min slack"),
        ("absent.rpt", "No such file"),
    ],
)
def test_slack_unreadable(name, message):
    with pytest.raises(FlowReportError, match=message):
        worst_slacks(CASES / name)


def test_slack_garbled(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("worst slack max 5.66ns\nworst slack min 0.27\n")
    with pytest.raises(FlowReportError, match="'5.66ns' is not a number"):
        worst_slacks(report)
    report.write_text("worst slack max 5.66\nworst slack min 0.27\nworst slack max 4.1\n")
    with pytest.raises(FlowReportError, match="reported twice"):
        worst_slacks(report)


def test_route_known_answer():
    assert route_violations(CASES / "route_drc_3.rpt", CASES / "route_3.log") == 3
    assert route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize(
    "report, log, message",
    [
        ("route_drc_3.rpt", "route_clean.log", "3 violations, but the last pass"),
        ("route_drc_clean.rpt", "route_3.log", "0 violations, but the last pass"),
        ("route_drc_garbled.rpt", "route_clean.log", "text but no violation markers"),
        ("absent.rpt", "route_clean.log", "router report .*No such file"),
        ("route_drc_clean.rpt", "slack_slow.rpt", "printed no violation count"),
    ],
)
def test_route_unreadable(report, log, message):
    with pytest.raises(FlowReportError, match=message):
        route_violations(CASES / report, CASES / log)


def test_cli_names_each_corner(capsys):
    status = main(
        [
            "flow",
            "--slow", str(CASES / "slack_slow.rpt"),
            "--fast", str(CASES / "slack_fast.rpt"),
            "--drc", str(CASES / "route_drc_3.rpt"),
            "--route-log", str(CASES / "route_3.log"),
        ]
    )
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 5.6589",
        "hold_slack_slow_ns = 0.2718",
        "setup_slack_fast_ns = 6.4537",
        "hold_slack_fast_ns = 0.1147",
        "route_violations = 3",
    ]


def test_cli_fails_on_missing_report(capsys):
    status = main(
        [
            "flow",
            "--slow", str(CASES / "slack_slow.rpt"),
            "--fast", str(CASES / "absent.rpt"),
            "--drc", str(CASES / "route_drc_clean.rpt"),
            "--route-log", str(CASES / "route_clean.log"),
        ]
    )
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "absent.rpt" in captured.err and "No such file" in captured.err
