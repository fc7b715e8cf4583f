#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py             The search through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")

PLATFORM = "ihp-sg13g2"
DESIGN = "sar"
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"
PERIOD_NS = 30517.578
THREADS = 2

DRC_DECK = os.path.join("platforms", PLATFORM, "drc", "sg13g2_minimal.lydrc")

FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")

METRICS = {
    "area_um2":      "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "cells":         "finish__design__instance__count__stdcell",
}


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


# ==============================================================================
# Report reading
# ==============================================================================

# ---- endpoint slacks

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
ENDPOINT = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADING = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
CHECKS = {"max": "max_delay/setup", "min": "min_delay/hold"}


def endpoint_slacks(text, delay):
    """Slack of each endpoint in one corner's report_checks -format end."""
    slacks = {}
    groups = 0
    for line in text.splitlines():
        line = line.rstrip()
        if not line or HEADING.match(line):
            continue
        group = GROUP.match(line)
        if group:
            if group.group(1) != CHECKS[delay]:
                raise FlowError(f"{group.group(1)} group in a {delay} delay report")
            groups += 1
            continue
        endpoint = ENDPOINT.match(line)
        if not endpoint:
            raise FlowError(f"unread line in an endpoint report: {line!r}")
        name, _, _, slack, verdict = endpoint.groups()
        slack = float(slack)
        if slack > 0 and verdict == "VIOLATED" or slack < 0 and verdict == "MET":
            raise FlowError(f"slack {slack} of {name} disagrees with {verdict}")
        # A miss smaller than the last digit prints as -0.0000 and stays a miss.
        if verdict == "VIOLATED":
            slack = min(slack, -1e-4)
        slacks[name] = min(slack, slacks.get(name, slack))
    if not groups or not slacks:
        raise FlowError(f"the {delay} delay report times no endpoint")
    return slacks


def worst_slack(reports, delay, period_ns=PERIOD_NS):
    """Worst slack over corners, with its corner and the endpoints timed."""
    worst = None
    endpoints = None
    for corner, text in reports.items():
        slacks = endpoint_slacks(text, delay)
        if endpoints is not None and len(slacks) != endpoints:
            raise FlowError(f"{corner} times {len(slacks)} endpoints, another corner {endpoints}")
        endpoints = len(slacks)
        slack = min(slacks.values())
        if worst is None or slack < worst[0]:
            worst = (slack, corner)
        loose = max(slacks.values())
        if loose >= period_ns:
            raise FlowError(f"a {delay} slack of {loose} ns at {corner} is a whole period, so a check is unconstrained")
    if worst is None:
        raise FlowError(f"no corner reported {delay} delay")
    return worst[0], worst[1], endpoints


# ---- violations

def route_violations(log_text, report_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed route logged no violation count")
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"detailed route logged {counts[-1]} violations and listed {listed}")
    return listed


def antenna_violations(log_text):
    """Nets that break an antenna rule; every pin in violation is on one."""
    nets = re.findall(r"\[(?:INFO|WARNING) ANT-0002\] Found (\d+) net violations\.", log_text)
    pins = re.findall(r"\[(?:INFO|WARNING) ANT-0001\] Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise FlowError("the antenna check after detailed route left no count")
    if int(pins[-1]) and not int(nets[-1]):
        raise FlowError(f"{pins[-1]} antenna pin violations on no net")
    return int(nets[-1])


def finish_violations(text):
    total = 0
    for name in FINISH_COUNTS:
        found = re.findall(rf"^{name} violation count (\d+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the finish report holds {len(found)} '{name} violation count' lines")
        total += int(found[0])
    return total


def drc_errors(database_text, log_text):
    try:
        root = ElementTree.fromstring(database_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database: {error}") from None
    items = root.find("items")
    if items is None:
        raise FlowError("the DRC database has no items section")
    count = sum(int(item.findtext("multiplicity") or 1) for item in items.findall("item"))
    logged = re.findall(r"^Number of DRC errors: (\d+)$", log_text, re.M)
    if len(logged) != 1 or int(logged[0]) != count:
        raise FlowError(f"the DRC log does not confirm the {count} errors of its database")
    return count


# ---- power and area

POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)


def corner_power(text, corner):
    """Total power in watts of one corner in the finish report."""
    sections = re.findall(r"^\S+ report_power\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if len(sections) != 1:
        raise FlowError(f"the finish report has {len(sections)} report_power sections")
    parts = re.split(r"^Corner: (\S+)$", sections[0], flags=re.M)
    bodies = [body for name, body in zip(parts[1::2], parts[2::2]) if name == corner]
    if len(bodies) != 1:
        raise FlowError(f"the power report has {len(bodies)} sections for {corner}")
    total = POWER_TOTAL.search(bodies[0])
    if not total:
        raise FlowError(f"no total power at {corner}")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise FlowError(f"unreadable total power {total.group(4)!r} at {corner}") from None
    if not watts > 0:
        raise FlowError(f"total power {watts} W at {corner}")
    return watts


def design_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable flow metrics: {error}") from None
    found = {}
    for name, key in METRICS.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise FlowError(f"flow metric {key} is {value!r}")
        found[name] = value
    return found


# ==============================================================================
# Flow
# ==============================================================================

def run(command, log, cwd):
    """Run one tool to its log; wall and CPU seconds."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        with open(log) as handle:
            sys.stderr.writelines(handle.readlines()[-20:])
        raise FlowError(f"{os.path.basename(command[0])} stopped with {result.returncode}, see {log}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time.monotonic() - start, cpu


def read_figures(reports, logs, database, drc_log):
    """Figures of one finished run; the worst corner of each check."""
    timing = {}
    for delay in ("max", "min"):
        timing[delay] = worst_slack({corner: read(os.path.join(reports, f"6_endpoints_{corner}_{delay}.rpt"))
                                     for corner in CORNERS}, delay)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    finish = read(os.path.join(reports, "6_finish.rpt"))
    counts = {
        "route_violations":   route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt"))),
        "antenna_violations": antenna_violations(route_log),
        "finish_violations":  finish_violations(finish),
        "drc_errors":         drc_errors(read(database), read(drc_log)),
    }
    figures = {
        "setup_slack_ns":  timing["max"][0],
        "hold_slack_ns":   timing["min"][0],
        "setup_endpoints": timing["max"][2],
        "hold_endpoints":  timing["min"][2],
        "violations":      sum(counts.values()),
        **counts,
        **design_metrics(read(os.path.join(logs, "6_report.json"))),
        "power_uw":        corner_power(finish, POWER_CORNER) * 1e6,
    }
    return figures, {delay: timing[delay][1] for delay in timing}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


def main():
    home = os.environ.get("FLOW_HOME")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not run_dir:
        raise FlowError("SIGNOFF_DIR is not set")

    # ---- fresh work folder
    work = os.path.join(os.path.abspath(run_dir), "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    stage = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", stage)
    logs = os.path.join(work, "logs", stage)
    results = os.path.join(work, "results", stage)

    # ---- synthesis to finish
    make = ["make", "-f", os.path.join(home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    flow_wall, flow_cpu = run(make + ["finish"], os.path.join(work, "flow.log"), work)

    # ---- KLayout DRC of the final GDS
    # The density rules hold for the whole die, whose fill is placed at the
    # top level, so they are left out of this block's run.
    database = os.path.join(reports, "6_drc_block.lyrdb")
    drc_log = os.path.join(logs, "6_drc_block.log")
    drc_wall, drc_cpu = run(["klayout", "-b", "-rd", f"in_gds={os.path.join(results, '6_final.gds')}",
                             "-rd", f"report_file={database}", "-rd", "densityRules=false",
                             "-rd", "threads=1", "-r", os.path.join(home, DRC_DECK)],
                            drc_log, work)

    # ---- figures
    figures, worst = read_figures(reports, logs, database, drc_log)
    print_figures(figures)
    print(f"flow: worst setup at {worst['max']}, worst hold at {worst['min']}; "
          f"synthesis to finish {flow_wall:.0f} s wall, {flow_cpu:.0f} CPU-s; "
          f"KLayout DRC {drc_wall:.0f} s wall, {drc_cpu:.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
