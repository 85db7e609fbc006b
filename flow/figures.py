# ---------------------------------------------------------------------------
# figures.py  slack and violations from the flow's reports
# ---------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
VIOLATIONS_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a JSON object")
    return report


def number(report, key, path):
    if key not in report:
        raise ReportError(f"{path}: no {key}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value}")
    return value


def figures(directory):
    directory = Path(directory)
    final = directory / "6_report.json"
    route = directory / "5_2_route.json"
    final_report = read_report(final)
    route_report = read_report(route)

    violations = number(route_report, VIOLATIONS_KEY, route)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route}: {VIOLATIONS_KEY} is {violations}")

    return {
        "setup_slack_ns": number(final_report, SETUP_KEY, final),
        "hold_slack_ns": number(final_report, HOLD_KEY, final),
        "route_violations": int(violations),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py REPORT_DIRECTORY", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
