"""Figures of the OpenROAD flow's own reports for cal_fsm."""

import json
import math
import re
from pathlib import Path


class ReportError(RuntimeError):
    pass


def metrics(path):
    """The metric table of one step of the flow (its log folder's STEP.json)."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"the flow wrote no report {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not readable JSON ({error})") from None
    if not isinstance(table, dict):
        raise ReportError(f"{path} holds no metric table")
    return table


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} has no number for {key} (found {value!r})")
    return float(value)


def corners_read(log_path, libraries):
    """Fail unless the final report's log read each corner's Liberty, {corner: file name}."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise ReportError(f"the flow wrote no log {log_path}")
    text = log_path.read_text(errors="replace")
    for corner, library in libraries.items():
        if not re.search(rf"(?m)^read_liberty -corner {re.escape(corner)} \S*{re.escape(library)}\s*$", text):
            raise ReportError(f"{log_path} shows no {library} read for corner {corner}")


def figures(log_folder, libraries):
    """route_violations, setup_slack_ns and hold_slack_ns from a finished run's log folder.

    The final step times every corner that the flow defines, and its worst slacks are the worst over them.
    """
    log_folder = Path(log_folder)
    corners_read(log_folder / "6_report.log", libraries)
    final, route = log_folder / "6_report.json", log_folder / "5_2_route.json"
    table = metrics(final)
    violations = number(metrics(route), "detailedroute__route__drc_errors", route)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route}: violation count {violations} is not a count")
    return {
        "route_violations": int(violations),
        "setup_slack_ns": number(table, "finish__timing__setup__ws", final),
        "hold_slack_ns": number(table, "finish__timing__hold__ws", final),
    }
