import math
import re
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
PASS_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^violation type: ", re.MULTILINE)


class FlowReportError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{what} {path}: {error.strerror}") from None


def worst_slacks(path):
    """Setup and hold slack in ns, as report_worst_slack -max and -min print them."""
    text = read_text(path, "timing report")
    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise FlowReportError(f"{path}: worst {check} slack is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"{path}: worst {check} slack '{value}' is not a number") from None
        # OpenSTA prints INF where no path of that check was timed
        if not math.isfinite(number):
            raise FlowReportError(f"{path}: worst {check} slack is {value}, so no path was timed")
        found[check] = number
    for check in ("max", "min"):
        if check not in found:
            raise FlowReportError(f"{path}: no worst {check} slack")
    return found["max"], found["min"]


def route_violations(report_path, log_path):
    """Markers in the detailed router's report, which must match the count of its last pass."""
    log = read_text(log_path, "route log")
    counts = PASS_COUNT.findall(log)
    if not counts:
        raise FlowReportError(f"{log_path}: the detailed router printed no violation count")
    last_pass = int(counts[-1])

    report = read_text(report_path, "router report")
    markers = len(MARKER.findall(report))
    if markers == 0 and report.strip():
        raise FlowReportError(f"{report_path}: text but no violation markers")
    if markers != last_pass:
        raise FlowReportError(
            f"{report_path}: {markers} violations, but the last pass in {log_path} counted {last_pass}"
        )
    return markers
