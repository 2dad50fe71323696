"""Figures of the logic's routed design from the stock flow's metrics and reports."""

import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/vibfa_logic/base"


def fail(message):
    print(f"figures.py: {message}", file=sys.stderr)
    sys.exit(1)


def metric(metrics, key, source):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{key} is missing from {source} or not a number ({value!r})")
    return float(value)


def load(path):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} does not parse: {error}")


def corner_power(report):
    # One "Corner: NAME" block of report_power for each corner, each with its Total row
    if not report.is_file():
        fail(f"{report} is missing")
    power = {}
    corner = None
    for line in report.read_text().splitlines():
        match = re.match(r"Corner: (\S+)$", line)
        if match:
            corner = match.group(1)
            continue
        fields = line.split()
        if corner and fields and fields[0] == "Total" and len(fields) >= 5:
            power[corner] = float(fields[4])
            corner = None
    if set(power) != {"slow", "fast"}:
        fail(f"{report} gives the power of {sorted(power)} rather than slow and fast")
    return power


def main():
    work = Path(sys.argv[1])
    logs = work / "logs" / DESIGN
    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    finish = load(final)
    routing = load(route)

    # Worst slack over every loaded corner, recovery and removal included
    setup = metric(finish, "finish__timing__setup__ws", final)
    hold = metric(finish, "finish__timing__hold__ws", final)
    violations = metric(routing, "detailedroute__route__drc_errors", route)
    cell_area = metric(finish, "finish__design__instance__area", final)
    die_area = metric(finish, "finish__design__die__area", final)
    power = corner_power(work / "reports" / DESIGN / "6_finish.rpt")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations:.0f}")
    print(f"logic_power_uw = {max(power.values()) * 1e6:.1f}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")


if __name__ == "__main__":
    main()
