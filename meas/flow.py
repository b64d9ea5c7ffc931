"""Routing violations and worst slacks of the stock OpenROAD flow, from its own reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .waveform import MeasurementError, report

STAGE = Path("ihp-sg13g2") / "qtrim_ctrl" / "base"

SECTION = re.compile(r"^finish report_checks -path_delay (min|max)$")
CORNER = re.compile(r"^Corner:\s+(\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def route_violations(path):
    """The detailed router's final violation count, from its metrics file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"{path}: missing or empty")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"{path}: no detailedroute__route__drc_errors count")
    return count


def worst_slacks(path):
    """{'setup': (ns, corner), 'hold': (ns, corner)}: the worst path slack in each of the final report's
    report_checks sections, whose paths cover both corners."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"{path}: missing or empty")
    found = {}
    section = corner = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("finish report"):
            match = SECTION.match(line.strip())
            section = {"max": "setup", "min": "hold"}[match[1]] if match else None
            corner = None
            if section:
                found.setdefault(section, [])
            continue
        if section is None:
            continue
        if line.startswith("Startpoint:"):
            corner = None
        elif match := CORNER.match(line.strip()):
            corner = match[1]
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise MeasurementError(f"{path}:{number}: unread slack line: {line.strip()[:60]}")
            if corner is None:
                raise MeasurementError(f"{path}:{number}: a path without its corner")
            slack = float(match[1])
            violated = match[2] == "VIOLATED"
            if match[1].startswith("-") != violated:
                raise MeasurementError(f"{path}:{number}: slack {match[1]} marked {match[2]}")
            # the report rounds, so a small violation printed as -0.00 is kept below zero
            if violated:
                slack = min(slack, -10.0 ** -len(match[1].partition(".")[2]))
            found[section].append((slack, corner))
    for check in ("setup", "hold"):
        if not found.get(check):
            raise MeasurementError(f"{path}: no {check} paths in the final report")
    return {check: min(paths) for check, paths in found.items()}


def figures(folder):
    folder = Path(folder)
    slacks = worst_slacks(folder / "reports" / STAGE / "6_finish.rpt")
    violations = route_violations(folder / "logs" / STAGE / "5_2_route.json")
    for check, (slack, corner) in slacks.items():
        print(f"flow: worst {check} path at the {corner} corner", file=sys.stderr)
        if not math.isfinite(slack):
            raise MeasurementError(f"{check} slack is not finite")
    return {
        "route_violations": violations,
        "setup_slack_ns": slacks["setup"][0],
        "hold_slack_ns": slacks["hold"][0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.flow")
    parser.add_argument("folder", help="the flow's work folder (WORK_HOME), such as build/flow")
    args = parser.parse_args(argv)
    return report("flow", lambda: figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
