#!/usr/bin/env python3
"""Delquar flow bench: the logic through the stock OpenROAD flow.

Runs flow/run.sh, which takes logic/*.sv through the flow scripts at $FLOW_HOME on
ihp-sg13g2 with the slow and fast corners and a 5% derate, then reads the flow's own
reports and prints flow.violations (the detailed router's DRC, the antenna check and the
platform's KLayout DRC), flow.slow_slack_ns and flow.fast_slack_ns (the worse of setup
and hold at each corner). Every report is parsed strictly: a missing report or a line
that no rule reads fails the bench.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "delquar_logic" / "base"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 110              # inside the bench entry's 120 minutes

# Detailed router's DRC report, one violation a block
ROUTE_VIOLATION = re.compile(r"^violation type: (\S.*)$")
ROUTE_DETAIL = re.compile(r"^\s+(srcs:|comment:|congestion information:|bbox = \(.*\) on Layer \S+$)")

# Antenna report: a net, then its pins, layers and ratios indented
ANTENNA_NET = re.compile(r"^Net (\S+)(\s.*)?$")
ANTENNA_DETAIL = re.compile(r"^\s+\S")
ANTENNA_SUMMARY = re.compile(r"^Found (\d+) (net|pin) violations?\.?$")

# Corner slack report written by flow/corner_slack.tcl
UNIT_LINE = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance) (\S+)$")
SECTION_LINE = re.compile(r"^corner (\S+) path delay (max|min)$")
GROUP_HEADING = re.compile(r"^Group\s+Slack$")
RULE_LINE = re.compile(r"^-+$")
GROUP_LINE = re.compile(r"^(\S+)\s+(\S+)$")


class FlowError(RuntimeError):
    """A flow run or report that gives no figure."""


def say(text):
    print(f"flow: {text}", flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(text, name="route DRC report"):
    """Count the detailed router's DRC violations; an empty report holds none."""
    count = 0
    open_block = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ROUTE_VIOLATION.match(line):
            count += 1
            open_block = True
        elif open_block and ROUTE_DETAIL.match(line):
            continue
        else:
            raise FlowError(f"{name}, line {number}: unread line {line.strip()!r}")
    return count


def antenna_violations(text, name="antenna report"):
    """Count the nets that break the antenna rule."""
    nets = 0
    open_net = False
    summaries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = ANTENNA_SUMMARY.match(line.strip())
        if found:
            summaries[found.group(2)] = int(found.group(1))
        elif ANTENNA_NET.match(line):
            nets += 1
            open_net = True
        elif open_net and ANTENNA_DETAIL.match(line):
            continue
        else:
            raise FlowError(f"{name}, line {number}: unread line {line.strip()!r}")
    if "net" in summaries and summaries["net"] != nets:
        raise FlowError(f"{name}: {nets} nets listed against a summary of {summaries['net']}")
    return nets


def klayout_violations(text, name="KLayout DRC report"):
    """Count the items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{name}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"{name}: root element {root.tag!r}, not report-database")
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise FlowError(f"{name}: no categories or items section")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise FlowError(f"{name}: an item without its category")
        count += 1
    return count


def corner_slacks(text, name="corner slack report"):
    """{corner: (setup slack, hold slack)} in ns from flow/corner_slack.tcl's report.

    Each corner has a max section (setup and recovery) and a min section (hold and
    removal), each a table of path groups; a section's slack is its worst group's.
    """
    units = {}
    sections = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        unit = UNIT_LINE.match(line)
        heading = SECTION_LINE.match(line)
        row = GROUP_LINE.match(line)
        if unit and section is None:
            units[unit.group(1)] = unit.group(2)
        elif heading:
            section = (heading.group(1), heading.group(2))
            if section in sections:
                raise FlowError(f"{name}, line {number}: {section[0]} {section[1]} a second time")
            sections[section] = {}
        elif section is not None and (GROUP_HEADING.match(line) or RULE_LINE.match(line)):
            continue
        elif section is not None and row:
            try:
                value = float(row.group(2))
            except ValueError:
                raise FlowError(f"{name}, line {number}: unreadable slack {row.group(2)!r}") from None
            if value != value or row.group(1) in sections[section]:
                raise FlowError(f"{name}, line {number}: slack {row.group(2)} of {row.group(1)}")
            sections[section][row.group(1)] = value
        else:
            raise FlowError(f"{name}, line {number}: unread line {line.strip()!r}")
    if units.get("time") != "1ns":
        raise FlowError(f"{name}: time unit {units.get('time')!r}, not 1ns")
    result = {}
    groups = None
    for corner in CORNERS:
        slacks = []
        for delay in ("max", "min"):
            values = sections.get((corner, delay))
            if not values:
                raise FlowError(f"{name}: no {delay} slack for the {corner} corner")
            # Every section lists the same path groups, or one was cut short
            if groups is None:
                groups = set(values)
            elif set(values) != groups:
                raise FlowError(f"{name}: the {corner} {delay} groups {sorted(values)} "
                                f"differ from {sorted(groups)}")
            slacks.append(min(values.values()))
        result[corner] = tuple(slacks)
    return result


def worst_slack(setup, hold):
    """The worse of a corner's setup and hold slack."""
    return min(setup, hold)


def figures(work):
    """Read the flow's reports under a work folder into the bench's figures and notes."""
    reports = Path(work) / "reports" / DESIGN
    route = route_violations(read_report(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(read_report(reports / "drt_antennas.log"))
    klayout = klayout_violations(read_report(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read_report(reports / "6_corner_slack.rpt"))
    notes = [f"router DRC {route}, antenna {antenna}, KLayout DRC {klayout}"]
    for corner, (setup, hold) in slacks.items():
        notes.append(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    result = {"violations": route + antenna + klayout,
              "slow_slack_ns": worst_slack(*slacks["slow"]),
              "fast_slack_ns": worst_slack(*slacks["fast"])}
    return result, notes


def run_flow(work, log_path):
    """Run flow/run.sh into work, its output in log_path; a failure or a time-out raises."""
    say(f"running {SCRIPT.relative_to(ROOT)} into {work}, its log in {log_path}")
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(SCRIPT), str(work)], cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            status = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes") from None
    if status != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow/run.sh exited with {status}; its log ends:\n" + "\n".join(tail))
    # Show each step's time from the flow's own table
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith(("flow: make", "Log ")) or re.match(r"^\d_\d?_?\S+\s+\d+\s+\d+", line):
            say(line.strip())


def cpu_seconds():
    """CPU seconds of this bench and every child, the flow's tools included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"),
                        help="run folder (signoff's SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder, for work on the parser")
    arguments = parser.parse_args(argv)
    started = time.time()
    out = Path(arguments.out).resolve()
    work = out / "flow_work"
    try:
        if not arguments.reports_only:
            out.mkdir(parents=True, exist_ok=True)
            run_flow(work, out / "flow.log")
        result, notes = figures(work)
    except FlowError as error:
        say(f"FAILED: {error}")
        print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
        return 1
    for note in notes:
        say(note)
    print(f"violations = {result['violations']}", flush=True)
    print(f"slow_slack_ns = {result['slow_slack_ns']:.4f}", flush=True)
    print(f"fast_slack_ns = {result['fast_slack_ns']:.4f}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    say(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
