# ==============================================================
# figures.py   Slack and violations of the routed sequencer
# ==============================================================

import json
import math
import sys
from pathlib import Path

# Routing errors and antenna nets are those left after detailed routing
# and its last antenna check. Slacks are the final report's, on the routed
# database with its extracted parasitics, over every corner loaded.
ROUTE = "5_2_route.json"
FINAL = "6_report.json"


class FlowError(Exception):
    pass


def metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}")
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return data


def number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is missing or not a number ({value!r})")
    return float(value)


def count(data, key, path):
    value = number(data, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is not a count ({value!r})")
    return int(value)


def figures(folder):
    """Worst setup and hold slack (ns) and routing plus antenna violations."""
    route_path = Path(folder) / ROUTE
    final_path = Path(folder) / FINAL
    route = metrics(route_path)
    final = metrics(final_path)
    return {
        "setup_slack_ns": number(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns":  number(final, "finish__timing__hold__ws", final_path),
        "violations":     count(route, "detailedroute__route__drc_errors", route_path)
                          + count(route, "detailedroute__antenna__violating__nets", route_path),
    }


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: figures.py LOG_FOLDER")
    try:
        values = figures(sys.argv[1])
    except FlowError as error:
        raise SystemExit(f"flow: {error}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    main()
