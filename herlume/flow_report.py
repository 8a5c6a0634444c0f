# Stock flow report reader

from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# report_checks -format slack_only prints 2 or 3 decimals, the metrics full precision
METRIC_TOLERANCE_NS = 0.006

DRC_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
CORNER_REPORT = "6_finish_corners.rpt"
FINISH_METRICS = "6_report.json"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_GROUP_ROW = re.compile(rf"^(\S.*?)\s+({_NUMBER})$")


class ReportError(ValueError):
    """A flow report that is missing, empty or not in the expected form."""


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def _metrics(text: str, where: str) -> dict:
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{where} holds no metrics table")
    return metrics


def _metric(metrics: dict, key: str, where: str) -> float:
    if key not in metrics:
        raise ReportError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def drc_violations(text: str) -> int:
    """Violations in a detailed router's DRC report, one block each."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if line.startswith("violation type:"):
            count += 1
        else:
            raise ReportError(f"DRC report line {number} is not a violation: {line.strip()!r}")
    return count


def route_violations(drc_text: str, metrics_text: str) -> int:
    """Violations left by detailed routing, which its report and its metric must agree on."""
    counted = drc_violations(drc_text)
    metric = _metric(_metrics(metrics_text, ROUTE_METRICS), "detailedroute__route__drc_errors",
                     ROUTE_METRICS)
    if metric != counted:
        raise ReportError(
            f"the DRC report lists {counted} violations but the route metrics give {metric:g}"
        )
    return counted


def corner_slacks(text: str) -> dict[tuple[str, str], float]:
    """Worst slack for each (corner, check) from the per-corner slack tables.

    Each table starts with a line `corner NAME setup|hold`, followed by the
    `report_checks -format slack_only` table of that corner, whose rows are
    path groups with their worst slack. The worst row is the table's figure.
    """
    tables: dict[tuple[str, str], list[float]] = {}
    current = None
    in_rows = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("corner "):
            words = line.split()
            if len(words) != 3 or words[2] not in CHECKS:
                raise ReportError(f"corner report line {number} is garbled: {line!r}")
            current = (words[1], words[2])
            if current in tables:
                raise ReportError(f"corner report repeats {' '.join(current)} at line {number}")
            tables[current] = []
            in_rows = False
            continue
        if current is None:
            raise ReportError(f"corner report line {number} comes before any corner: {line!r}")
        if re.fullmatch(r"Group\s+Slack", line):
            continue
        if set(line) == {"-"}:
            in_rows = True
            continue
        match = _GROUP_ROW.match(line)
        if not in_rows or not match:
            raise ReportError(f"corner report line {number} is garbled: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ReportError(f"corner report line {number} has no finite slack: {line!r}")
        tables[current].append(value)

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            rows = tables.get((corner, check))
            if not rows:
                raise ReportError(f"corner report has no {check} slack for corner {corner}")
            slacks[corner, check] = min(rows)
    return slacks


def worst_slacks(slacks: dict[tuple[str, str], float]) -> dict[str, float]:
    """Worst setup and hold slack over the corners."""
    worst = {}
    for check in CHECKS:
        values = [slacks[corner, check] for corner in CORNERS if (corner, check) in slacks]
        if len(values) != len(CORNERS):
            raise ReportError(f"{check} slack is missing at some corner")
        worst[check] = min(values)
    return worst


def check_finish_metrics(worst: dict[str, float], metrics_text: str) -> None:
    """The flow's own worst slacks must match the per-corner tables."""
    metrics = _metrics(metrics_text, FINISH_METRICS)
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        metric = _metric(metrics, key, FINISH_METRICS)
        if abs(metric - worst[check]) > METRIC_TOLERANCE_NS:
            raise ReportError(
                f"worst {check} slack {worst[check]:g} ns from the corner tables "
                f"differs from {key} = {metric:g} ns"
            )


def flow_figures(reports: Path, logs: Path):
    """Route violations, slack at each corner and worst slack from a flow's folders."""
    reports, logs = Path(reports), Path(logs)
    violations = route_violations(_read(reports / DRC_REPORT), _read(logs / ROUTE_METRICS))
    slacks = corner_slacks(_read(reports / CORNER_REPORT))
    worst = worst_slacks(slacks)
    check_finish_metrics(worst, _read(logs / FINISH_METRICS))
    return violations, slacks, worst


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m herlume.flow_report REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        violations, slacks, worst = flow_figures(*argv)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # each corner as progress, then the judged figures
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[corner, 'setup']:.3f} ns, "
              f"hold slack {slacks[corner, 'hold']:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
