#!/usr/bin/env python3
# Controller flow figures

"""Run the controller through the flow, then read slack, routing violations and power from its reports."""

import argparse
import os
import re
import subprocess
import sys

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class FlowError(Exception):
    pass


def read_text(path):
    """The whole file; fails on a missing file."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


# Path reports

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(text, check, corner, name="report"):
    """Worst slack in ns over the paths of one report_checks report at one corner.

    Every path must name the expected path type and corner and end in one slack line whose
    sign agrees with MET or VIOLATED.
    """
    if check not in CHECKS:
        raise FlowError(f"unknown check {check}")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    paths = [block for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise FlowError(f"{name}: no timed path")
    if blocks[0].strip():
        raise FlowError(f"{name}: text before the first path")
    slacks = []
    for number, path in enumerate(paths, 1):
        where = f"{name}, path {number}"
        # path type and corner
        kind = re.findall(r"^Path Type: (\S+)\s*$", path, flags=re.M)
        if kind != [CHECKS[check]]:
            raise FlowError(f"{where}: path type {kind}, expected {CHECKS[check]}")
        scene = re.findall(r"^Corner: (\S+)\s*$", path, flags=re.M)
        if scene != [corner]:
            raise FlowError(f"{where}: corner {scene}, expected {corner}")
        # one slack line
        found = [SLACK.match(line) for line in path.splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise FlowError(f"{where}: {len(found)} slack lines")
        try:
            slack = float(found[0].group(1))
        except ValueError:
            raise FlowError(f"{where}: slack {found[0].group(1)!r} is not a number") from None
        # sign against the verdict
        if (slack < 0) != (found[0].group(2) == "VIOLATED"):
            raise FlowError(f"{where}: slack {slack} disagrees with {found[0].group(2)}")
        slacks.append(slack)
    return min(slacks)


# Detailed routing

def route_violations(log_text, drc_text, name="route"):
    """Violations after the last detailed-routing pass; the DRC report must list as many."""
    if "DRT-0198" not in log_text:
        raise FlowError(f"{name}: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError(f"{name}: no violation count in the log")
    count = int(counts[-1])
    # Each violation in the report opens with its type.
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if drc_text.strip() and not listed:
        raise FlowError(f"{name}: DRC report lists no violation in a known form")
    if listed != count:
        raise FlowError(f"{name}: log counts {count} violations, DRC report lists {listed}")
    return count


# Power

def total_power_uw(text, name="power"):
    """Total power in uW from an OpenSTA report_power table; the parts must add up."""
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError(f"{name}: no report_power table")
    totals = [line for line in text.splitlines() if re.match(r"^Total\s", line)]
    if len(totals) != 1:
        raise FlowError(f"{name}: {len(totals)} total lines")
    words = totals[0].split()[1:]
    try:
        internal, switching, leakage, total = (float(word) for word in words[:4])
    except ValueError:
        raise FlowError(f"{name}: garbled total line") from None
    if len(words) != 5 or words[4] != "100.0%":
        raise FlowError(f"{name}: garbled total line")
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"{name}: parts do not add up to the total {total}")
    return total * 1e6


# Figures

def figures(work):
    """All figures from a finished flow under work."""
    reports = os.path.join(work, "reports")
    logs = os.path.join(work, "logs")
    found = {}
    for check in CHECKS:
        worst = None
        for corner in CORNERS:
            name = f"6_{corner}_{check}.rpt"
            slack = worst_slack(read_text(os.path.join(reports, name)), check, corner, name)
            print(f"flow: {check} slack at {corner}: {slack:.4f} ns ({name})")
            worst = slack if worst is None else min(worst, slack)
        found[f"{check}_slack_ns"] = worst
    found["route_violations"] = route_violations(read_text(os.path.join(logs, "5_2_route.log")),
                                                 read_text(os.path.join(reports, "5_route_drc.rpt")))
    found["power_uw"] = total_power_uw(read_text(os.path.join(reports, "6_power_tt.rpt")))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="the flow's folder")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run, run nothing")
    args = parser.parse_args(argv)
    try:
        # Run the flow
        if not args.reports_only:
            print("flow: running flow/run.sh", flush=True)
            if subprocess.run(["bash", "flow/run.sh", args.work]).returncode != 0:
                raise FlowError("flow/run.sh failed")
        found = figures(args.work)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    # Print the figures
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"power_uw = {found['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
