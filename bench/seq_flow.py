#!/usr/bin/env python3
"""Routed menca_seq: runs flow/run.sh and prints the figures of the flow's reports.

Usage: python3 bench/seq_flow.py [FOLDER]        flow into FOLDER (default $SIGNOFF_DIR), then read it
       python3 bench/seq_flow.py --read FOLDER   read a finished run
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2") / "menca_seq" / "base"
CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.002


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree
    with the last count in its log."""
    entries = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise ReportError(f"DRC report: unexpected line '{line.strip()}'")
        entries += 1
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    final = number(counts[-1], "route log")
    if final != entries:
        raise ReportError(f"route log ends on {final:g} violations, the DRC report lists {entries}")
    return entries


def corner_slack(text):
    """{(corner, 'setup' or 'hold'): slack in ns} from lines 'slow setup 3.2303'."""
    slack = {}
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in ("setup", "hold"):
            raise ReportError(f"slack report line {number_}: '{line.strip()}'")
        slack[(words[0], words[1])] = number(words[2], f"slack report line {number_}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"slack report has no {', '.join(missing)}")
    if any(abs(value) > 1e6 for value in slack.values()):
        raise ReportError("slack report holds an unconstrained corner")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def flow_worst(metrics, check):
    """The flow's own worst slack over every corner, from its final metrics."""
    key = f"finish__timing__{check}__ws"
    if key not in metrics:
        raise ReportError(f"final metrics have no {key}")
    return number(str(metrics[key]), key)


def decap_cells(def_text):
    """sg13g2_decap_* instances among the placed components of the routed DEF."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not section:
        raise ReportError("routed DEF has no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", section[2], re.M)
    if len(masters) != int(section[1]):
        raise ReportError(f"routed DEF declares {section[1]} components and lists {len(masters)}")
    return sum(1 for master in masters if master.startswith("sg13g2_decap_"))


def figures(folder):
    folder = Path(folder)
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    results = folder / "results" / STAGE

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"6_report.json: {error}") from None
    for check in ("setup", "hold"):
        if abs(worst(slack, check) - flow_worst(metrics, check)) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack of the corners, {worst(slack, check)}, differs "
                              f"from the flow's {flow_worst(metrics, check)}")

    values = {
        "route_violations": violations,
        "setup_slack_ns": worst(slack, "setup"),
        "hold_slack_ns": worst(slack, "hold"),
        "decap_cells": decap_cells(read(results / "6_final.def")),
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        values[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]
    return values


def main(argv):
    if argv[:1] == ["--read"] and len(argv) == 2:
        folder = Path(argv[1])
    elif len(argv) <= 1:
        folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder) or str(folder) == ".":
            print("seq_flow: no folder and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        flow = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder / "flow")])
        if flow.returncode != 0:
            print("seq_flow: the flow failed", file=sys.stderr)
            return 1
        folder = folder / "flow"
    else:
        print(__doc__.strip(), file=sys.stderr)
        return 2

    try:
        values = figures(folder)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
