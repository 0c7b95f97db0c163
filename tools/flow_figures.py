#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2", "gd_ctrl", "base")
SDC = ROOT / "flow" / "gd_ctrl.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group \S.*$")
ENDPOINT = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER = re.compile(r"^ +(\S+)$")
UNCONNECTED = re.compile(r"^Unconnected output (\S+)$")
TABLE_LINES = re.compile(r"^(\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")


class FlowError(Exception):
    pass


# ROUTING VIOLATIONS
def violations(report, metrics):
    """Count the detailed router's final violations and check them against its metrics."""
    count = 0
    bbox = True
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"^violation type: \S", line):
            if not bbox:
                raise FlowError(f"DRC report line {number}: violation without a bbox")
            count += 1
            bbox = False
        elif count and re.match(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$", line):
            bbox = True
        elif not (count and re.match(r"^\s+[a-z][a-z ]*: ", line)):
            raise FlowError(f"DRC report line {number} cannot be parsed: {line!r}")
    if not bbox:
        raise FlowError("DRC report ends in a violation without a bbox")

    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"detailed route metrics unreadable: {error}")
    if recorded != count:
        raise FlowError(f"DRC report lists {count} violations, the router's metrics {recorded}")
    return count


# SLACK AT ONE CORNER
def corner_slacks(text):
    """Worst setup and hold slack from OpenSTA's endpoint tables, checked against its worst slack."""
    worst = {"max_delay/setup": math.inf, "min_delay/hold": math.inf}
    reported = {}
    annotated = set()
    unannotated = []
    unconnected = set()
    listed = 0
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        if listed:
            match = DRIVER.match(line)
            if not match:
                raise FlowError(f"STA line {number}: expected an unannotated driver, found {line!r}")
            unannotated.append(match.group(1))
            listed -= 1
            continue
        stripped = line.strip()
        if not stripped or TABLE_LINES.match(line):
            continue
        match = SECTION.match(stripped)
        if match:
            section = match.group(1)
            continue
        match = UNCONNECTED.match(stripped)
        if match:
            unconnected.add(match.group(1))
            section = None
            continue
        match = ANNOTATION.match(stripped)
        if match:
            if match.group(2) == "partially unannotated" and int(match.group(1)):
                raise FlowError(f"parasitics: {stripped}")
            listed = int(match.group(1))
            annotated.add(match.group(2))
            section = None
            continue
        match = WORST.match(stripped)
        if match:
            reported["max_delay/setup" if match.group(1) == "max" else "min_delay/hold"] = float(match.group(2))
            section = None
            continue
        match = ENDPOINT.match(stripped)
        if match and section:
            slack = float(match.group(4))
            if (slack < 0) != (match.group(5) == "VIOLATED"):
                raise FlowError(f"STA line {number}: slack and verdict disagree: {stripped!r}")
            worst[section] = min(worst[section], slack)
            continue
        raise FlowError(f"STA line {number} cannot be parsed: {stripped!r}")

    if listed:
        raise FlowError("STA output ends inside the list of unannotated drivers")
    if annotated != {"unannotated", "partially unannotated"}:
        raise FlowError("STA output lacks the parasitic annotation report")

    # The clock tree's dummy loads are inverters whose outputs drive no net, and OpenSTA counts
    # each of them as an unannotated driver. Only a driver of a net can lack parasitics.
    missing = [pin for pin in unannotated if pin not in unconnected]
    if missing:
        raise FlowError(f"parasitics: {len(missing)} driven nets unannotated, first {missing[0]}")
    for key, value in worst.items():
        if key not in reported or math.isinf(value):
            raise FlowError(f"STA output lacks {key} slack")
        if abs(reported[key] - value) > 1e-3:
            raise FlowError(f"{key}: worst endpoint {value} differs from worst slack {reported[key]}")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def sta_script(corner, results):
    library = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "lib", LIBERTY[corner])
    return "\n".join([
        f"read_liberty {library}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        "set_cmd_units -time ns",
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  foreach iterm [$inst getITerms] {",
        "    if {[$iterm isOutputSignal] && [$iterm getNet] eq \"NULL\"} {",
        "      puts \"Unconnected output [$inst getName]/[[$iterm getMTerm] getName]\"",
        "    }",
        "  }",
        "}",
        "report_parasitic_annotation -report_unannotated",
        "check_setup -verbose",
        "report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4",
        "report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def run_sta(corner, results):
    """One OpenSTA session at one corner on the routed database and the flow's parasitics."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write(sta_script(corner, results))
        script.flush()
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script.name],
                                capture_output=True, text=True, timeout=300)
    log = results / f"figures_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"OpenSTA at {corner} exited with {result.returncode}, see {log}")
    warnings = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith(("Warning", "Error", "[ERROR", "[WARNING"))]
    if warnings:
        raise FlowError(f"OpenSTA at {corner}: {warnings[0]} (see {log})")
    return result.stdout


# FIGURES
def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def figures(work, sta=run_sta):
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    try:
        errors = json.loads(read(logs / "6_report.json"))["finish__flow__errors__count"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final report metrics unreadable: {error}")
    if errors:
        raise FlowError(f"the flow recorded {errors} errors")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    found = [("violations", violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json")))]
    for corner in ("slow", "fast"):
        setup, hold = corner_slacks(sta(corner, results))
        found += [(f"setup_{corner}_ns", setup), (f"hold_{corner}_ns", hold)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing violations and worst slacks of the controller's flow run.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work.resolve())
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
