#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
REPORTS = WORK / "reports/sky130hd/sequencer/base"
LOGS = WORK / "logs/sky130hd/sequencer/base"
VIEWS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# OpenSTA gives a huge slack when no path is constrained
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_slack(path):
    """Worst setup and hold slack in ns from one view's report of flow/corners.tcl."""
    text = read(path)
    slack = []
    for check in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {check} ({NUMBER})\s*$", text)
        if len(found) != 1:
            raise ReportError(f"{path} gives {len(found)} worst {check} slacks, not one")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path} times no {check} path (slack {found[0]})")
        slack.append(value)
    return tuple(slack)


def worst_slack(reports):
    """The least setup and the least hold slack over several views' reports."""
    if not reports:
        raise ReportError("no timing report given")
    slacks = [read_slack(path) for path in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(path):
    """Violations left by the detailed router in its report, which is empty when clean."""
    text = read(path)
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise ReportError(f"{path} holds no violation records but is not empty")
    return count


def drc_violations(path):
    """Items in a KLayout report database."""
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None or not len(categories):
        raise ReportError(f"{path} holds no rule categories or no item list")
    return len(items.findall("item"))


def antenna_violations(path):
    """Nets that break the antenna rule at the router's last check."""
    found = re.findall(r"Found (\d+) net violations", read(path))
    if not found:
        raise ReportError(f"{path} reports no antenna check")
    return int(found[-1])


def run_flow(log):
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise ReportError("the flow failed (exit {}), log {}:\n{}".format(done.returncode, log, "\n".join(tail)))


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer's flow and print its slack and violations.")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run in build/flow")
    arguments = parser.parse_args()

    try:
        if not arguments.reports_only:
            WORK.mkdir(parents=True, exist_ok=True)
            run_flow(WORK / "flow.log")

        timing = {view: REPORTS / f"7_timing_{view}.rpt" for view in VIEWS}
        for view, path in timing.items():
            setup, hold = read_slack(path)
            print(f"{view}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        setup, hold = worst_slack(timing.values())

        violations = {
            "routing": route_violations(REPORTS / "5_route_drc.rpt"),
            "drc": drc_violations(REPORTS / "6_drc.lyrdb"),
            "antenna": antenna_violations(LOGS / "5_2_route.log"),
        }
        print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in violations.items()))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(violations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
