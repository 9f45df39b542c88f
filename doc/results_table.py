#!/usr/bin/env python3
"""Results table of the datasheet"""

import argparse
import fnmatch
import json
import pathlib
import re
import shlex
import sys
import tomllib

# Where the figures of each bench come from; {layout} is the view of its cells
SOURCES = {
    "dco": "{layout}, bench dco",
    "dco_settle": "{layout}, bench dco_settle",
    "dtc": "{layout}, bench dtc",
    "tdc": "{layout}, bench tdc",
    "mmd": "{layout}, bench mmd",
    "buf": "{layout}, bench buf",
    "prescaler": "{layout}, bench prescaler",
    "loop": "whole loop on transistors ({layout}), bench loop",
    "settle": "DTC, PFD and TDC on transistors ({layout}) with a behavioural oscillator and dividers, bench settle",
    "model": "model fitted to block runs ({layout}), bench model",
    "logic": "logic bench around the model",
    "flow": "OpenROAD flow",
}
FIGURE_SOURCES = {
    "loop.step_error_pct": "model against transistors ({layout}), bench loop",
    "logic.reset_unknowns": "Icarus reset test, bench logic",
}

# Cells that a deck bench measures; command benches list their own
DECK_CELLS = {
    "dco": ["eurilo_dco"],
    "dco_settle": ["eurilo_dco"],
    "dtc": ["eurilo_dtc"],
    "tdc": ["eurilo_pfd", "eurilo_tdc"],
    "mmd": ["eurilo_mmd"],
    "buf": ["eurilo_buf"],
    "prescaler": ["eurilo_prescaler"],
}

UNITS = {"us": "µs"}
PARAMETERS = {"temp": "°C", "vdd": "V"}


class ResultsError(Exception):
    pass


def log(text):
    print(text, flush=True)


# Inputs

def read_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError("%s: %s" % (path, error))


def read_config(path):
    """Name, corners, rows (with the file each comes from), bench cells and drawn cells of a configuration."""
    path = pathlib.Path(path)
    top = read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    parts = [(pathlib.Path(include), read_toml(include)) for include in includes] + [(path, top)]
    config = dict(path=path, name=top.get("name", path.name.removesuffix(".toml")), corners=[], rows=[],
                  benches={}, layouts={})
    for origin, part in parts:
        config["corners"] += part.get("corner", [])
        config["rows"] += [dict(row, origin=origin) for row in part.get("spec", [])]
        for bench in part.get("bench", []):
            cells = bench.get("cell", DECK_CELLS.get(bench["name"], []))
            config["benches"][bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
        library = part.get("library", {})
        if library.get("layout"):
            config["layouts"].update((cell, library["layout"].replace("{cell}", cell))
                                     for cell in library.get("cells", []))
        config["layouts"].update((cell["name"], cell["layout"].replace("{cell}", cell["name"]))
                                 for cell in part.get("cell", []) if cell.get("layout"))
    if not config["rows"]:
        raise ResultsError("%s holds no [[spec]] row" % path)
    if not config["corners"]:
        raise ResultsError("%s names no corner" % path)
    for row in config["rows"]:
        for key in ("name", "figure", "about"):
            if key not in row:
                raise ResultsError("%s: a row has no %s" % (row["origin"], key))
    return config


def read_pending(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ResultsError("%s:%d: a key with no reason" % (path, number))
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, config, row):
    item = "%s:spec:%s" % (config["name"], row)
    for key, reason in pending:
        if fnmatch.fnmatchcase(item, key):
            return reason
    return None


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError("the report %s is missing" % path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError("%s: %s" % (path, error))
    if not isinstance(report, dict):
        raise ResultsError("%s holds no report" % path)
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ResultsError("%s has no %s" % (path, key))
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "items" not in spec or "notes" not in spec:
        raise ResultsError("%s has no spec check with items and notes" % path)
    return report


# Report text

def parse_judgement(text, where):
    """Where the worst figure was taken and the span over runs, from an item's text."""
    found = re.search(r"\) at ([^;]+?)\s*(?:;|$)", text)
    if not found:
        raise ResultsError("%s: no corner in %r" % (where, text))
    span = re.search(r"(\d+) values from (\S+) to ([^,;\s]+)", text)
    return found[1], (int(span[1]), float(span[2]), float(span[3])) if span else None


def stretch_notes(report):
    notes = {}
    for note in report["checks"]["spec"]["notes"]:
        found = re.fullmatch(r"stretch row (\w+), (met|missed) on the ([\w ]+?): (.+)", note)
        if found:
            notes[found[1]] = (found[2], found[4])
    return notes


# Formatting

def escape(text):
    text = text.replace("\\", "\\\\")
    for mark in "*`|":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def number(value):
    return ("%.4g" % value).replace("-", "−")


def unit_of(row):
    unit = row.get("unit", "")
    return " " + UNITS.get(unit, unit) if unit else ""


def limit_text(row):
    unit = unit_of(row)
    if "min" in row and "max" in row:
        return "%s to %s%s" % (number(row["min"]), number(row["max"]), unit)
    if "max" in row:
        return "≤ %s%s" % (number(row["max"]), unit)
    if "min" in row:
        return "≥ %s%s" % (number(row["min"]), unit)
    raise ResultsError("row %s has no limit" % row["name"])


def held_at(row, config):
    names = row.get("corners", [corner["name"] for corner in config["corners"]])
    if row.get("samples"):
        typical = [corner["name"] for corner in config["corners"] if corner.get("process") == "tt"]
        names = [name for name in names if name in typical]
    corners = ", ".join(names)
    moved = []
    for name, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        moved.append("%s %s" % (" and ".join(number(item) for item in values), PARAMETERS.get(name, name)))
    if moved:
        corners += " at " + ", ".join(moved)
    if row.get("samples"):
        corners += ", %d mismatch samples" % row["samples"]
    return corners


def drawn_cells(config, report):
    """Cells whose layout the run read, so that their benches simulated the extracted netlist."""
    if not config["layouts"]:
        return set()
    if not isinstance(report.get("inputs"), dict):
        raise ResultsError("%s gives layouts, but the report lists no inputs to tell which view was simulated"
                           % config["path"])
    return {cell for cell, layout in config["layouts"].items() if layout in report["inputs"]}


def layout_of(cells, config):
    drawn = [cell for cell in cells if cell in config["drawn"]]
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells):
        return "extracted layout"
    return "schematic with extracted %s" % ", ".join(drawn)


def source_of(row, config):
    """The view and bench behind a row, and whether any row of its figure is an estimate."""
    bench = row["figure"].split(".", 1)[0]
    template = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench))
    if template is None:
        raise ResultsError("row %s: no source is known for bench %s" % (row["name"], bench))
    cells = config["benches"].get(bench, DECK_CELLS.get(bench, []))
    text = template.format(layout=layout_of(cells, config))
    if any("estimate" in other["about"] for other in config["rows"] if other["figure"] == row["figure"]):
        text += ", estimate"
    return text


def place_text(at):
    at = re.sub(r"\btemp=(\S+)", lambda found: "%s °C" % number(float(found[1])), at)
    return re.sub(r"\bvdd=(\S+)", lambda found: "%s V" % number(float(found[1])), at)


def figure_text(row, value, at, span):
    text = "%s%s at %s" % (number(value), unit_of(row), place_text(at))
    if span and span[0] > 1:
        text += " (%d runs, %s to %s)" % (span[0], number(span[1]), number(span[2]))
    return text


# Rows

def judge_rows(config, report, pending):
    """One line of the table for each row of the configuration, in file order."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = stretch_notes(report)
    figures = report["figures"]
    lines = []
    missing = []
    for row in config["rows"]:
        name = row["name"]
        value = figures.get("spec." + name)
        reason = pending_reason(pending, config, name)
        line = dict(row=row, limit=limit_text(row), held=held_at(row, config), source=source_of(row, config),
                    reason=reason, figure="")
        if value is None:
            if reason is None:
                missing.append(name)
                continue
            line["status"] = "pending"
        elif row.get("stretch"):
            if name not in stretch:
                raise ResultsError("stretch row %s has a figure but no note in the report" % name)
            verdict, text = stretch[name]
            line["figure"] = figure_text(row, value, *parse_judgement(text, name))
            line["status"] = "stretch, %s" % verdict
            line["reason"] = None
        else:
            item = items.get(name)
            if item is None:
                raise ResultsError("row %s has a figure but no item in the report" % name)
            if item.get("status") not in ("pass", "fail"):
                raise ResultsError("row %s: status %r not understood" % (name, item.get("status")))
            line["figure"] = figure_text(row, value, *parse_judgement(item.get("text", ""), name))
            line["status"] = "met" if item["status"] == "pass" else "not met"
            if item["status"] == "pass":
                line["reason"] = None
            elif reason is None:
                line["reason"] = "not listed in signoff/pending, so this row failed the run"
        lines.append(line)
    if missing:
        raise ResultsError("%s: no figure for %s in the report, and not listed in pending"
                           % (config["name"], ", ".join(missing)))
    return lines


# Output

def table(title, lines):
    text = [".. list-table:: %s" % title, "   :header-rows: 1", "   :widths: 30 12 12 20 18 8", "",
            "   * - Row", "     - Limit", "     - Held at", "     - Worst figure", "     - Source",
            "     - Status"]
    for line in lines:
        row = line["row"]
        text += ["   * - ``%s``: %s" % (row["name"], escape(row["about"])),
                 "     - %s" % line["limit"],
                 "     - %s" % escape(line["held"]),
                 "     - %s" % (escape(line["figure"]) or "none"),
                 "     - %s" % escape(line["source"]),
                 "     - %s" % line["status"]]
    return text + [""]


def other_checks(report):
    words = []
    for name, check in report["checks"].items():
        if name == "spec" or check.get("status") == "n/a":
            continue
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        words.append("%s %s (%d of %d items passed)" % (name, check.get("status"), passed, len(items)))
    return words


def render(run, command, configs):
    text = [".. Generated by doc/results_table.py from a signoff report. Do not edit by hand.",
            ".. Command: %s" % command, "",
            "The tables below are generated by ``%s`` from the signoff report of the %s. "
            "Each figure is the worst over the corners that its row is held at, and the range after it "
            "spans every run of the row." % (command, escape(run)), ""]
    for config, report, lines in configs:
        verdict = "The %s of ``%s`` ended %s." % (escape(run), config["path"], report["verdict"])
        checks = other_checks(report)
        if checks:
            verdict += " Its other checks: %s." % "; ".join(checks)
        if report.get("not_run"):
            verdict += " Not run: %s." % escape(", ".join(str(item) for item in report["not_run"]))
        text += [verdict, ""]
        groups = {}
        for line in lines:
            groups.setdefault(line["row"]["origin"], []).append(line)
        for origin, group in groups.items():
            if origin == config["path"]:
                title = "Rows added in %s, %s" % (config["path"], escape(run))
            else:
                title = "Rows of the specification (%s), %s" % (origin, escape(run))
            text += table(title, group)
        open_rows = [line for line in lines if line["reason"]]
        if open_rows:
            text += ["Rows not met or not yet measured, with the reason that signoff/pending gives:", ""]
            text += ["- ``%s``: %s" % (line["row"]["name"], escape(line["reason"])) for line in open_rows]
            text.append("")
    return "\n".join(text)


def open_parts(pending):
    return [(key, reason) for key, reason in pending if ":" not in key]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from signoff reports.")
    parser.add_argument("--run", required=True, help="name of the run that wrote the reports, for the text")
    parser.add_argument("--report", nargs=2, action="append", metavar=("CONFIG", "REPORT"),
                        help="a configuration and the report.json of its run (default: signoff/eurilo.toml "
                             "and build/signoff/eurilo/report.json)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/results.rst")
    options = parser.parse_args(argv)
    pairs = options.report or [("signoff/eurilo.toml", "build/signoff/eurilo/report.json")]
    command = "python3 doc/results_table.py " + shlex.join(argv)

    try:
        pending = read_pending(options.pending)
        configs = []
        for config_path, report_path in pairs:
            log("reading %s and %s" % (config_path, report_path))
            config = read_config(config_path)
            report = read_report(report_path)
            if report.get("name") != config["name"]:
                raise ResultsError("%s is a report of %s, not of %s" % (report_path, report.get("name"),
                                                                         config["name"]))
            config["drawn"] = drawn_cells(config, report)
            lines = judge_rows(config, report, pending)
            counts = {}
            for line in lines:
                counts[line["status"]] = counts.get(line["status"], 0) + 1
            log("%s: %d rows, %s" % (config["name"], len(lines),
                                     ", ".join("%d %s" % (count, status) for status, count in sorted(counts.items()))))
            configs.append((config, report, lines))
    except ResultsError as error:
        print("results_table: %s" % error, file=sys.stderr)
        return 1

    text = render(options.run, command, configs)
    parts = open_parts(pending)
    if parts:
        text += "\nParts and items still open, from signoff/pending:\n\n"
        text += "\n".join("- ``%s``: %s" % (key, escape(reason)) for key, reason in parts) + "\n"
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    log("wrote %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
