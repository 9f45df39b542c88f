#!/usr/bin/env python3
"""OpenROAD flow of the Eurilo logic"""

import argparse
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
THREADS = 4
CORNERS = ["slow", "fast"]
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60", "fast": "sky130_fd_sc_hd__ff_n40C_1v95"}

# The fast library at 1.95 V gives the higher power of the two corners
POWER_CORNER = "fast"


class FlowError(RuntimeError):
    """A stage that failed or a report that could not be read."""


def log(text):
    print(text, flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def run_stages(config, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # Start from an empty work folder, so no stage is taken from an old run
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"NUM_CORES={THREADS}"]
    for stage in STAGES:
        log(f"running {stage}")
        started = time.time()
        cpu_before = cpu_seconds()
        with open(work / f"{stage}.log", "w") as output:
            result = subprocess.run(command + [stage], cwd=work, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = (work / f"{stage}.log").read_text().splitlines()[-30:]
            log("\n".join(tail))
            raise FlowError(f"stage {stage} exited {result.returncode}")
        log(f"  {stage} done in {time.time() - started:.0f} s, {cpu_seconds() - cpu_before:.0f} s of CPU")


def read(path):
    if not path.exists():
        raise FlowError(f"{path.name} was not written")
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

    # The last antenna check follows the antenna repair. Its report is empty
    # when the check is clean, so it must agree with the log's count.
    antenna_report = read(reports / "drt_antennas.log")
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", route_log, re.M)
    if not nets:
        raise FlowError("5_2_route.log has no antenna check")
    antenna_count = int(nets[-1])
    if (antenna_count == 0) != (antenna_report.strip() == ""):
        raise FlowError(f"the antenna check counts {antenna_count} nets, drt_antennas.log disagrees")
    return drc_count, antenna_count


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


def die_area_um2(logs):
    text = read(logs / "2_1_floorplan.log")
    box = re.findall(r"^\[INFO IFP-0100\] Die BBox:\s+\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\)\s+\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\) um$",
                     text, re.M)
    if len(box) != 1:
        raise FlowError(f"2_1_floorplan.log: expected one die box, found {len(box)}")
    left, bottom, right, top = (float(value) for value in box[0])
    return (right - left) * (top - bottom)


def cell_count(logs):
    # Standard cells of the cell type report, without the fill and tap cells
    text = read(logs / "6_report.log")
    table = re.search(r"^Cell type report:\s+Count\s+Area\n(.*?)^\s*Total\s+(\d+)\s", text, re.M | re.S)
    if not table:
        raise FlowError("6_report.log has no cell type report")
    counts = dict(re.findall(r"^\s+(\S.*?\S)\s+(\d+)\s+[\d.]+$", table[1], re.M))
    for kind in ["Fill cell", "Tap cell"]:
        if kind not in counts:
            raise FlowError(f"6_report.log: no {kind.lower()} row in the cell type report")
    return int(table[2]) - int(counts["Fill cell"]) - int(counts["Tap cell"])


def figures(reports, logs):
    drc, antenna = route_violations(reports, logs)
    setup, hold = worst_slacks(reports)
    return {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "route_violations": drc + antenna,
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns": hold["slow"],
        "hold_slack_fast_ns": hold["fast"],
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "cells": cell_count(logs),
        "area_um2": area_um2(logs),
        "die_area_um2": die_area_um2(logs),
        "power_mw": power_mw(reports),
    }


def print_figures(values):
    log(f"power at the {POWER_CORNER} corner ({LIBRARIES[POWER_CORNER]})")
    formats = {"area_um2": "{:.0f}", "die_area_um2": "{:.0f}", "power_mw": "{:.3f}"}
    for name, value in values.items():
        if isinstance(value, int):
            log(f"{name} = {value}")
        else:
            log(f"{name} = " + formats.get(name, "{:.3f}").format(value))


def main():
    parser = argparse.ArgumentParser(description="Run the logic through the OpenROAD flow and print its figures")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG, help="flow configuration")
    parser.add_argument("--work", type=pathlib.Path, default=WORK, help="work folder, emptied first")
    arguments = parser.parse_args()

    started = time.time()
    run_stages(arguments.config.resolve(), arguments.work.resolve())

    design = pathlib.Path("sky130hd") / "eurilo_logic" / "base"
    work = arguments.work.resolve()
    print_figures(figures(work / "reports" / design, work / "logs" / design))
    log(f"cpu_seconds = {cpu_seconds():.0f}")
    log(f"wall_seconds = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
