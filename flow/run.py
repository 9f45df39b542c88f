#!/usr/bin/env python3
"""OpenROAD flow of the Eurilo logic"""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow" / "eurilo_logic"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = 2
CORNERS = ["slow", "fast"]

# Corner whose power the table takes: the fast library at 1.95 V gives the
# highest figure of the two
POWER_CORNER = "fast"


class FlowError(RuntimeError):
    """A stage that failed or a report that could not be read."""


def log(text):
    print(text, flush=True)


def run_stages():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # Start from an empty work folder, so no stage is taken from an old run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={THREADS}"]
    for stage in STAGES:
        log(f"running {stage}")
        started = time.time()
        with open(WORK / f"{stage}.log", "w") as output:
            result = subprocess.run(command + [stage], cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = (WORK / f"{stage}.log").read_text().splitlines()[-30:]
            log("\n".join(tail))
            raise FlowError(f"stage {stage} exited {result.returncode}")
        log(f"  {stage} done in {time.time() - started:.0f} s")


def read(path):
    if not path.exists():
        raise FlowError(f"{path.relative_to(ROOT)} was not written")
    return path.read_text()


def one_number(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one match of {pattern!r}, found {len(found)}")
    return float(found[0])


# Reports

def route_violations(reports, logs):
    # The router's last DRC report lists one block per violation and is
    # empty when the route is clean
    drc = read(reports / "5_route_drc.rpt")
    drc_count = len(re.findall(r"^\s*violation type:", drc, re.M))
    route_log = read(logs / "5_2_route.log")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log, re.M)
    if not counts:
        raise FlowError("5_2_route.log has no violation count")
    if int(counts[-1]) != drc_count:
        raise FlowError(f"the router counts {counts[-1]} violations, its report lists {drc_count}")

    # The last antenna check follows the antenna repair
    read(reports / "drt_antennas.log")
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", route_log, re.M)
    if not nets:
        raise FlowError("5_2_route.log has no antenna check")
    return drc_count, int(nets[-1])


def worst_slacks(reports):
    # Written by final_report.tcl after the final extraction
    text = read(reports / "6_corner_slack.rpt")
    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner] = one_number(rf"^{corner} setup worst slack (-?[\d.]+)$", text, "6_corner_slack.rpt")
        hold[corner] = one_number(rf"^{corner} hold worst slack (-?[\d.]+)$", text, "6_corner_slack.rpt")
    for value in list(setup.values()) + list(hold.values()):
        if abs(value) > 100:
            raise FlowError(f"6_corner_slack.rpt: slack {value} ns, so no path was timed")
    return setup, hold


def power_mw(reports):
    text = read(reports / "6_finish.rpt")
    parts = re.split(r"^finish report_power$", text, flags=re.M)
    if len(parts) != 2:
        raise FlowError("6_finish.rpt has no power section")
    corners = re.split(r"^Corner: (\w+)$", parts[1], flags=re.M)
    tables = dict(zip(corners[1::2], corners[2::2]))
    if POWER_CORNER not in tables:
        raise FlowError(f"6_finish.rpt has no power report at {POWER_CORNER}")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", tables[POWER_CORNER], re.M)
    if not total:
        raise FlowError(f"6_finish.rpt: no total power at {POWER_CORNER}")
    return float(total[1]) * 1e3


def area_um2(logs):
    text = read(logs / "6_report.log")
    return one_number(r"^Design area ([\d.]+) um\^2", text, "6_report.log")


def main():
    started = time.time()
    run_stages()

    base = pathlib.Path("sky130hd") / "eurilo_logic" / "base"
    reports = WORK / "reports" / base
    logs = WORK / "logs" / base

    drc, antenna = route_violations(reports, logs)
    setup, hold = worst_slacks(reports)
    power = power_mw(reports)
    area = area_um2(logs)

    log(f"router violations {drc}, antenna violations {antenna}")
    for corner in CORNERS:
        log(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    log(f"power at the {POWER_CORNER} corner {power:.3f} mW")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    log(f"route_violations = {drc + antenna}")
    log(f"setup_slack_ns = {min(setup.values()):.3f}")
    log(f"hold_slack_ns = {min(hold.values()):.3f}")
    log(f"area_um2 = {area:.0f}")
    log(f"power_mw = {power:.3f}")
    log(f"cpu_seconds = {cpu:.1f}")
    log(f"wall_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
