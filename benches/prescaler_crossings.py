#!/usr/bin/env python3
"""Prescaler bench at the crossed corners."""

import glob
import os
import re
import resource
import subprocess
import sys

RECORD = "benches/prescaler_crossings.txt"
OUT = "build/prescaler-crossings"
FIGURES = ["ratio_errors", "f_in_ghz", "power_mw", "clk_pin_ff", "off_current_ua", "off_out_v"]
CASES = [
    ("ss, -40 C, 1.71 V", "ss-cold", ["--corner", "ss", "--at", "temp=-40"]),
    ("ff, 125 C, 1.71 V", "ff-hot", ["--corner", "ff", "--at", "temp=125", "--at", "vdd=1.71"]),
]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_figures(folder):
    logs = glob.glob(os.path.join(folder, "spec", "prescaler", "*", "run.log"))
    if len(logs) != 1:
        sys.exit(f"expected one run.log under {folder}, found {len(logs)}")
    figures = {}
    with open(logs[0]) as log:
        for line in log:
            match = re.match(r"^([a-z_]+) = (\S+)\s*$", line)
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        sys.exit(f"{logs[0]} lacks {', '.join(missing)}")
    return figures


def main():
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                              text=True, check=True).stdout.strip()
    rows = []
    commands = []

    # run each crossing, one thread
    for label, name, options in CASES:
        folder = os.path.join(OUT, name)
        command = ["signoff", "sim", "signoff/eurilo.toml", "prescaler", *options,
                   "--samples", "0", "-j", "1", "--out", folder]
        commands.append(" ".join(command))
        print(f"running the prescaler bench at {label}", flush=True)
        start = children_cpu()
        result = subprocess.run(command)
        cpu = children_cpu() - start
        if result.returncode != 0:
            sys.exit(f"signoff sim failed at {label} (exit {result.returncode})")
        figures = read_figures(folder)
        print(f"  ratio_errors {figures['ratio_errors']:g}, power {figures['power_mw']:.3f} mW, "
              f"CPU {cpu:.0f} s", flush=True)
        rows.append((label, figures, cpu))

    # write the record
    lines = [
        "Prescaler bench at the crossed corners",
        "",
        "Written by benches/prescaler_crossings.py (make prescaler-crossings), do not edit by hand.",
        f"Schematic with estimated wire loads, working tree {revision}. Commands:",
        "",
        *[f"    {command}" for command in commands],
        "",
        "| Case | " + " | ".join(FIGURES) + " | CPU (s) |",
        "|---|" + "---|" * len(FIGURES) + "---|",
    ]
    for label, figures, cpu in rows:
        values = " | ".join(f"{figures[name]:.4g}" for name in FIGURES)
        lines.append(f"| {label} | {values} | {cpu:.0f} |")
    missed = [label for label, figures, _ in rows if figures["ratio_errors"] != 0]
    lines += ["", "Row prescaler_ratio (ratio_errors at most 0): "
              + (f"missed at {', '.join(missed)}." if missed else "met at both crossings.")]
    with open(RECORD, "w") as record:
        record.write("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
