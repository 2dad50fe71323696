"""Figures of the logic's routed design from the stock flow's metrics and reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path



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


def port_delays(report, name):
    """Delay from the launching falling CLK edge to each of CODE[5:0] and VALID, in ns."""
    found = {}
    for check in report.get("checks", []):
        try:
            port = check["source_path"][-1]["pin"]
            edge = check["source_clock_edge"]
            delay = check["data_arrival_time"] - check["source_clock_path"][0]["arrival"]
        except (KeyError, IndexError, TypeError):
            fail(f"{name}.json holds a path without its port, edge or arrival")
        if edge != "fall":
            fail(f"{name}.json: {port} is launched on the {edge} edge, not the falling one")
        found[port] = delay * 1e9
    expected = {f"code[{bit}]" for bit in range(6)} | {"valid"}
    if set(found) != expected:
        fail(f"{name}.json covers {sorted(found)} rather than CODE[5:0] and VALID")
    return found


def output_delays(work, design, out):
    """Clock-to-output of CODE and VALID from the CLK pin's falling edge, in ns.

    Returns the latest (slow corner) and earliest (fast corner) over CODE[5:0]
    and over VALID, from OpenSTA on the routed design and its extraction. Its
    reports go to out.
    """
    results = work / "results" / design
    environment = dict(os.environ, RESULTS_DIR=str(results), OUTPUT_DIR=str(out),
                       PLATFORM_DIR=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"))
    script = Path(__file__).resolve().parent / "output_timing.tcl"
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=environment,
                         capture_output=True, text=True)
    (out / "output_timing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"the output timing run failed, see {out / 'output_timing.log'}")
    delays = {}
    for name, extreme in (("outputs_slow_max", max), ("outputs_fast_min", min)):
        found = port_delays(load(out / f"{name}.json"), name)
        delays[name] = (extreme(found[f"code[{bit}]"] for bit in range(6)), found["valid"])
    return delays


def main():
    if len(sys.argv) != 3:
        fail("usage: figures.py WORK DESIGN")
    work = Path(sys.argv[1])
    design = f"ihp-sg13g2/{sys.argv[2]}/base"
    logs = work / "logs" / design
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
    power = corner_power(work / "reports" / design / "6_finish.rpt")

    # A sign-off bench reads a routed design and writes only to its run folder.
    out = Path(os.environ.get("SIGNOFF_DIR") or work)
    delays = output_delays(work, design, out)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations:.0f}")
    print(f"logic_power_uw = {max(power.values()) * 1e6:.1f}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"code_clock_to_output_max_ns = {delays['outputs_slow_max'][0]:.4f}")
    print(f"code_clock_to_output_min_ns = {delays['outputs_fast_min'][0]:.4f}")
    print(f"valid_clock_to_output_max_ns = {delays['outputs_slow_max'][1]:.4f}")
    print(f"valid_clock_to_output_min_ns = {delays['outputs_fast_min'][1]:.4f}")


if __name__ == "__main__":
    main()
