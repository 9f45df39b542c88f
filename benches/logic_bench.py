#!/usr/bin/env python3
"""Logic bench"""

import concurrent.futures
import csv
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_DIR = ROOT / "tests" / "cases" / "logic"
FIT_DIR = ROOT / "model" / "fits"
EVENT = ROOT / "build" / "event" / "eurilo_event"
RESET_TEST = ROOT / "benches" / "logic_reset.py"
PENDING = ROOT / "signoff" / "pending"

# A case that misses and is listed in signoff/pending under logic_case_NAME
# is printed as a listed miss and not counted in failures
LISTED_PREFIX = "logic_case_"

REFERENCE_HZ = 100e6
WORKERS = 2

STATES = ["OFF", "POWERUP", "SEARCH", "ACQUIRE", "CALIBRATE", "DETECT", "LOCKED", "FAILED"]
CALFAIL = 1 << 5
ACQFAIL = 1 << 6
CALSHIFT = 1 << 7

# Register values after reset, from the register map
RESET_VALUES = {"NINT": 29, "NFRAC": 0x8000, "DTCGAIN": 0x3E00}

# A band is right when it puts the target's fine code in the middle half
# of the range, or when no band does better
FINE_MIDDLE = (64, 191)

# A FINE read must equal the fine code of one of this many cycles up to it
FINE_READ_WINDOW = 32
RUNNING = ("ACQUIRE", "CALIBRATE", "DETECT", "LOCKED")

TRACE_COLUMNS = ["cycle", "time_s", "phase_error_ps", "tdc_code", "code", "fine", "coarse", "p", "sync",
                 "locked", "status", "gain", "fine_read", "dco_hz", "monitor", "moncount", "tdcmean", "tdcrms"]

# Frequency monitor: MONCTRL bits, the run's timing in reference cycles and
# the gating error allowed on its count
MONITOR_DONE = 1 << 1
MONITOR_ERROR = 1 << 2
MONITOR_TDC_MISSING = 1 << 3
MONITOR_LEAD = 16
MONITOR_GATE = 4096
MONITOR_TIMEOUT = 8
PRESCALER_RATIO = 32
MONITOR_COUNT_TOLERANCE = 2
# The fb domain sees the gate open about three cycles after the reference
# domain. The statistics may differ from the trace's by the codes of a
# cycle or two at either end.
MONITOR_STATS_OFFSET = 3
MONITOR_STATS_TOLERANCE = 0.01


class BenchError(RuntimeError):
    """Something that could not run or could not be read."""


def log(text):
    print(text, flush=True)


# Case files

def check_trigger(text, where):
    head, _, offset = text.partition("+")
    number = offset if head in STATES else text
    if not re.fullmatch(r"\d*", number) or (head not in STATES and not number):
        raise BenchError(f"{where}: trigger {text!r} not understood")
    return text


def read_case(path):
    case = {"name": path.stem, "path": path, "fit": "tt", "writes": [], "moves": [], "expects": [],
            "dtc_full_scale_ps": None}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals:
            raise BenchError(f"{path.name}:{number}: key = value expected")
        words = value.split()
        where = f"{path.name}:{number}"
        if key == "fit":
            case["fit"] = value
        elif key == "dtc_full_scale_ps":
            case["dtc_full_scale_ps"] = float(value)
        elif key == "write":
            case["writes"].append((check_trigger(words[0], where), words[1], int(words[2], 0)))
        elif key == "move":
            case["moves"].append((check_trigger(words[0], where), words[1],
                                  float(words[2]) if len(words) > 2 else None))
        elif key == "expect":
            case["expects"].append((words[0], words[1:]))
    if not case["expects"]:
        raise BenchError(f"{path.name}: no expect line")
    return case


# Results

def read_trace(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != TRACE_COLUMNS:
            raise BenchError(f"{path.name}: unexpected header {header}")
        columns = {name: [] for name in header}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise BenchError(f"{path.name}:{number}: {len(row)} fields")
            for name, value in zip(header, row):
                columns[name].append(float(value) if value else math.nan)
    if not columns["cycle"]:
        raise BenchError(f"{path.name} has no cycles")
    for name in ("cycle", "code", "fine", "coarse", "p", "sync", "locked", "status", "gain", "fine_read", "monitor",
                 "moncount", "tdcmean", "tdcrms"):
        columns[name] = [int(value) for value in columns[name]]
    return columns


def read_summary(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            raise BenchError(f"{path.name}: line not understood: {line!r}")
        values[match[1]] = match[2]
    return values


def read_events(path):
    fired = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\d+) (write|move) (\S+) (\S+) (\S+)$", line)
        if not match:
            raise BenchError(f"{path.name}: line not understood: {line!r}")
        fired.setdefault((match[3], match[4]), int(match[1]))
    return fired


class Run:
    """One case with its trace, read back for the checks."""

    def __init__(self, case, out_dir):
        self.case = case
        self.trace = read_trace(out_dir / f"{case['name']}.csv")
        self.summary = read_summary(out_dir / f"{case['name']}.summary")
        self.fired = read_events(out_dir / f"{case['name']}.events")
        fit_name = case["fit"]
        fit_path = pathlib.Path(fit_name) if fit_name.endswith(".json") else FIT_DIR / f"{fit_name}.json"
        self.fit = json.loads((ROOT / fit_path).read_text())
        self.states = [status & 7 for status in self.trace["status"]]

    # Settings the case writes

    def written(self, name):
        values = [value for _, register, value in self.case["writes"] if register == name]
        return values[-1] if values else RESET_VALUES[name]

    def ratio(self):
        return self.written("NINT") + self.written("NFRAC") / 65536.0

    def fired_cycle(self, trigger_text, what):
        cycle = self.fired.get((trigger_text, what))
        if cycle is None:
            raise CaseMiss(f"{what} at {trigger_text} never happened")
        return cycle

    def enable_cycle(self):
        for trigger, register, value in self.case["writes"]:
            if register == "CTRL" and value & 1:
                return self.fired_cycle(trigger, "CTRL")
        raise BenchError(f"{self.case['name']}: no write sets ENABLE")

    def time_us(self, cycle):
        return self.trace["time_s"][cycle] * 1e6

    def dtc_step_s(self):
        step = self.fit["dtc"]["step_s"]
        if self.case["dtc_full_scale_ps"]:
            step = self.case["dtc_full_scale_ps"] * 1e-12 / 127
        factor = 1.0
        for _, what, value in self.case["moves"]:
            if what == "dtc_factor":
                factor = value
        return step * factor

    def right_word(self):
        period = 1.0 / (self.ratio() * REFERENCE_HZ)
        return 256.0 * period / self.dtc_step_s()

    def target_fine(self, band):
        dco = self.fit["dco"]
        factor = 1.0
        for _, what, value in self.case["moves"]:
            if what == "dco_factor":
                factor = value
        low, high = dco["band_fine0_hz"][band] * factor, dco["band_fine255_hz"][band] * factor
        return (self.ratio() * REFERENCE_HZ - low) / ((high - low) / 255.0)

    def first_locked(self, after=0):
        for cycle in range(after, len(self.trace["locked"])):
            if self.trace["locked"][cycle]:
                return cycle
        return None


class CaseMiss(Exception):
    """A case whose own setup did not happen, so its checks cannot be judged."""


# Checks: each returns (passed, figure)

def check_lock_within_us(run, limit):
    start = run.enable_cycle()
    first = run.first_locked(start)
    if first is None:
        return False, "never locked"
    took = run.time_us(first) - run.time_us(start)
    return took <= float(limit), f"locked {took:.2f} us after ENABLE (limit {limit})"


def check_band(run):
    coarse = run.trace["coarse"][-1]
    fines = {band: run.target_fine(band) for band in range(32)}
    best = min(fines, key=lambda band: abs(fines[band] - 127.5))
    fine = fines[coarse]
    low, high = FINE_MIDDLE
    passed = coarse == best or low <= fine <= high
    return passed, f"band {coarse} puts the target at fine {fine:.0f} (best band {best} at {fines[best]:.0f})"


def check_gain_pct(run, limit):
    word = run.trace["gain"][-1]
    right = run.right_word()
    error = 100.0 * (word / right - 1.0)
    return abs(error) <= float(limit), f"word {word / 256:.2f} against {right / 256:.2f} steps, {error:+.2f} % (limit {limit})"


def check_locked_end(run):
    state = STATES[run.states[-1]]
    return run.trace["locked"][-1] == 1 and state == "LOCKED", f"state {state} at the end"


def check_no_loss_after(run, trigger, what):
    start = run.fired_cycle(trigger, what)
    unlocked = sum(1 for value in run.trace["locked"][start:] if not value)
    return unlocked == 0, f"{unlocked} unlocked cycles after cycle {start}"


def check_relock_within_us(run, trigger, what, limit):
    start = run.fired_cycle(trigger, what)
    locked = run.trace["locked"]
    if not locked[-1]:
        return False, f"not locked at the end, {STATES[run.states[-1]]}"
    last_unlocked = max((cycle for cycle in range(start, len(locked)) if not locked[cycle]), default=start)
    took = run.time_us(last_unlocked) - run.time_us(start)
    searched = any(STATES[state] == "SEARCH" for state in run.states[start:])
    note = ", with band search" if searched else ", no band search"
    return took <= float(limit), f"locked again {took:.2f} us after cycle {start}{note} (limit {limit})"


def check_loss_cause(run, trigger, what, cause, within):
    start = run.fired_cycle(trigger, what)
    end = min(start + int(within), len(run.trace["locked"]))
    dropped = next((cycle for cycle in range(start, end) if not run.trace["locked"][cycle]), None)
    if dropped is None:
        return False, f"lock held for {within} cycles after cycle {start}"
    seen = (run.trace["status"][dropped] >> 8) & 3
    searched = any(STATES[state] == "SEARCH" for state in run.states[dropped:])
    return seen == int(cause) and searched, (f"lock dropped {dropped - start} cycles after cycle {start}, "
                                             f"cause {seen} (wanted {cause}), band search {'rerun' if searched else 'not rerun'}")


def check_calibration_failed(run):
    status = run.trace["status"][-1]
    word = run.trace["gain"][-1]
    reset = run.written("DTCGAIN")
    flagged = bool(status & CALFAIL)
    return flagged and word == reset, (f"CALFAIL {int(flagged)}, word {word / 256:.2f} against reset word "
                                       f"{reset / 256:.2f} steps")


def check_calibration_shifted(run):
    flagged = bool(run.trace["status"][-1] & CALSHIFT)
    return flagged, f"CALSHIFT {int(flagged)}"


def check_fine_reads(run):
    # FINE holds its last value while band search stops fb, so only reads
    # with fb running over the whole window are judged
    fine = run.trace["fine"]
    reads = run.trace["fine_read"]
    running = [STATES[state] in RUNNING for state in run.states]
    judged = [cycle for cycle in range(FINE_READ_WINDOW, len(reads))
              if all(running[cycle - FINE_READ_WINDOW:cycle + 1])]
    if not judged:
        return False, "no cycle with fb running"
    mixed = [cycle for cycle in judged if reads[cycle] not in fine[cycle - FINE_READ_WINDOW:cycle + 1]]
    figure = f"{len(mixed)} of {len(judged)} FINE reads not among the last {FINE_READ_WINDOW} fine codes"
    if mixed:
        cycle = mixed[0]
        figure += f" (first at cycle {cycle}: read {reads[cycle]}, codes {fine[cycle - FINE_READ_WINDOW:cycle + 1]})"
    return not mixed, figure


def check_saturated_before_lock(run, least):
    start = next((cycle for cycle, state in enumerate(run.states) if STATES[state] == "ACQUIRE"), None)
    if start is None:
        return False, "never reached ACQUIRE"
    first = run.first_locked(start)
    end = first if first is not None else len(run.states)
    codes = run.trace["tdc_code"][start:end]
    saturated = sum(1 for code in codes if not math.isnan(code) and abs(code) == 33)
    return saturated >= int(least), f"{saturated} saturated codes from ACQUIRE to lock (at least {least})"


def check_tries(run, most):
    first = run.first_locked()
    if first is None:
        return False, "never locked"
    status = run.trace["status"][first]
    tries = (status >> 10) & 3
    searches = sum(1 for cycle in range(1, first) if STATES[run.states[cycle]] == "SEARCH"
                   and STATES[run.states[cycle - 1]] != "SEARCH")
    failed = bool(status & ACQFAIL)
    return tries <= int(most) and searches <= int(most) and not failed, (
        f"{searches} band searches and TRIES {tries} before lock (at most {most}), ACQFAIL {int(failed)}")


def check_state_at(run, trigger, what, state):
    cycle = run.fired_cycle(trigger, what)
    seen = STATES[run.states[cycle - 1]]
    return seen == state, f"{what} at cycle {cycle} fell in {seen} (wanted {state})"


def monitor_done_cycle(run, start):
    """First row after a monitor start whose MONCTRL reads DONE, or None."""
    monitor = run.trace["monitor"]
    return next((cycle for cycle in range(start + 1, len(monitor)) if monitor[cycle] & MONITOR_DONE), None)


def monitor_expected_count(run):
    gate_s = MONITOR_GATE / REFERENCE_HZ
    return run.ratio() * REFERENCE_HZ * gate_s / PRESCALER_RATIO


def check_monitor_count(run, trigger, what):
    start = run.fired_cycle(trigger, what)
    done = monitor_done_cycle(run, start)
    if done is None:
        return False, f"no DONE after the start at cycle {start}"
    flags = run.trace["monitor"][done]
    count = run.trace["moncount"][done]
    wanted = monitor_expected_count(run)
    unlocked = sum(1 for value in run.trace["locked"][start:done + 1] if not value)
    ppm = 1e6 * (count / wanted - 1.0)
    passed = (not flags & (MONITOR_ERROR | MONITOR_TDC_MISSING) and unlocked == 0
              and abs(count - wanted) <= MONITOR_COUNT_TOLERANCE)
    figure = (f"MONCOUNT {count} against {wanted:.1f} ({ppm:+.0f} ppm), MONCTRL 0x{flags:X} "
              f"{done - start} cycles after the start, {unlocked} unlocked cycles")

    # TDCMEAN and TDCRMS against the decoded codes of the trace, in TDC steps
    first = start + MONITOR_LEAD + MONITOR_STATS_OFFSET
    codes = run.trace["tdc_code"][first:first + MONITOR_GATE]
    if len(codes) < MONITOR_GATE or any(math.isnan(code) for code in codes):
        return False, figure + ", the trace lacks codes over the gate"
    mean = sum(codes) / len(codes) / 2.0
    rms = math.sqrt(sum(code * code for code in codes) / len(codes)) / 2.0
    read_mean = run.trace["tdcmean"][done] / 1024.0
    read_rms = run.trace["tdcrms"][done] / 1024.0
    stats_passed = (abs(read_mean - mean) <= MONITOR_STATS_TOLERANCE
                    and abs(read_rms - rms) <= MONITOR_STATS_TOLERANCE)
    figure += (f", TDCMEAN {read_mean:+.3f} against {mean:+.3f} and TDCRMS {read_rms:.3f} against {rms:.3f} "
               f"steps")
    return passed and stats_passed, figure


def check_monitor_error(run, trigger, what):
    start = run.fired_cycle(trigger, what)
    monitor = run.trace["monitor"]
    counts = run.trace["moncount"][start + 1:]
    flagged = next((cycle for cycle in range(start + 1, len(monitor)) if monitor[cycle] & MONITOR_ERROR), None)
    if flagged is None:
        return False, f"no ERROR after the start at cycle {start}, MONCOUNT up to {max(counts, default=0)}"
    took = flagged - start
    latest = MONITOR_LEAD + MONITOR_GATE + MONITOR_TIMEOUT + 2
    done = bool(monitor[-1] & MONITOR_DONE)
    nonzero = sum(1 for count in counts if count)
    passed = done and nonzero == 0 and took <= latest
    return passed, (f"ERROR {took} cycles after the start (at most {latest}), DONE {int(done)} at the end, "
                    f"{nonzero} nonzero MONCOUNT reads after the start")


def check_monitor_cleared(run, trigger, what):
    # Judged up to the gate's end, before which no new result can arrive
    start = run.fired_cycle(trigger, what)
    before = run.trace["moncount"][start]
    end = min(start + MONITOR_LEAD + MONITOR_GATE, len(run.trace["cycle"]))
    leftovers = sum(1 for cycle in range(start + 1, end)
                    if run.trace["moncount"][cycle] or run.trace["tdcmean"][cycle] or run.trace["tdcrms"][cycle]
                    or run.trace["monitor"][cycle] & (MONITOR_DONE | MONITOR_ERROR))
    return before > 0 and leftovers == 0 and end > start + 1, (
        f"MONCOUNT {before} before the start at cycle {start}, {leftovers} of {end - start - 1} reads up to the "
        f"gate's end not cleared")


def check_conversions_dropped(run, least):
    dropped = int(run.summary.get("dropped_conversions", -1))
    if dropped < 0:
        raise BenchError(f"{run.case['name']}: the summary has no dropped_conversions")
    return dropped >= int(least), f"{dropped} conversions without done (at least {least})"


CHECKS = {
    "lock_within_us": check_lock_within_us,
    "band": check_band,
    "gain_pct": check_gain_pct,
    "locked_end": check_locked_end,
    "no_loss_after": check_no_loss_after,
    "relock_within_us": check_relock_within_us,
    "loss_cause": check_loss_cause,
    "calibration_failed": check_calibration_failed,
    "calibration_shifted": check_calibration_shifted,
    "fine_reads": check_fine_reads,
    "saturated_before_lock": check_saturated_before_lock,
    "tries": check_tries,
    "state_at": check_state_at,
    "monitor_count": check_monitor_count,
    "monitor_error": check_monitor_error,
    "monitor_cleared": check_monitor_cleared,
    "conversions_dropped": check_conversions_dropped,
}


def judge(case, out_dir):
    run = Run(case, out_dir)
    results = []
    for name, arguments in case["expects"]:
        check = CHECKS.get(name)
        if check is None:
            raise BenchError(f"{case['name']}: unknown expect {name}")
        try:
            passed, figure = check(run, *arguments)
        except CaseMiss as miss:
            passed, figure = False, str(miss)
        results.append((name, passed, figure))
    return results


# Runs

def run_case(case, out_dir):
    command = [str(EVENT), str(case["path"]), "--out", str(out_dir), "--fits", str(FIT_DIR)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{case['name']}: eurilo_event exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip()


def listed_cases():
    """Case names listed in signoff/pending as known misses."""
    if not PENDING.exists():
        raise BenchError(f"{PENDING.relative_to(ROOT)} is missing")
    names = set()
    for line in PENDING.read_text().splitlines():
        fields = line.split()
        if fields and not line.lstrip().startswith("#") and fields[0].startswith(LISTED_PREFIX):
            names.add(fields[0][len(LISTED_PREFIX):])
    return names


def build():
    log("make event")
    result = subprocess.run(["make", "event"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        sys.stdout.write(result.stderr[-4000:])
        raise BenchError("make event failed")
    if not EVENT.exists():
        raise BenchError(f"{EVENT} is missing after make event")


def reset_test(out_dir):
    if not RESET_TEST.exists():
        raise BenchError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    log(f"running {RESET_TEST.relative_to(ROOT)}")
    environment = dict(os.environ, SIGNOFF_DIR=str(out_dir))
    result = subprocess.run([sys.executable, str(RESET_TEST)], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    (out_dir / "logic_reset.log").write_text(result.stdout + result.stderr)
    lines = re.findall(r"^reset_unknowns = (\d+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(lines) != 1:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"logic_reset.py exited {result.returncode} with {len(lines)} reset_unknowns lines")
    return int(lines[0])


def main():
    started = time.time()
    out_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "/tmp/logic_bench"))
    out_dir.mkdir(parents=True, exist_ok=True)

    build()
    cases = [read_case(path) for path in sorted(CASE_DIR.glob("*.case"))]
    if not cases:
        raise BenchError(f"no cases in {CASE_DIR.relative_to(ROOT)}")
    log(f"running {len(cases)} cases on {WORKERS} workers into {out_dir}")

    listed = listed_cases()
    unknown = sorted(listed - {case["name"] for case in cases})
    if unknown:
        raise BenchError("signoff/pending lists logic cases that do not exist: " + ", ".join(unknown))
    failures = 0
    listed_misses = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case["name"]: pool.submit(run_case, case, out_dir) for case in cases}
        for case in cases:
            log(f"  {futures[case['name']].result()}")
            results = judge(case, out_dir)
            missed = [figure for _, passed, figure in results if not passed]
            if missed and case["name"] in listed:
                listed_misses += 1
                log(f"LISTED MISS {case['name']} (signoff/pending): " + "; ".join(missed))
            elif missed:
                failures += 1
                log(f"MISS {case['name']}: " + "; ".join(missed))
            else:
                note = " (listed in signoff/pending, now passing)" if case["name"] in listed else ""
                log(f"PASS {case['name']}{note}: " + "; ".join(figure for _, _, figure in results))

    unknowns = reset_test(out_dir)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    log(f"cases = {len(cases)}")
    log(f"cpu_seconds = {cpu:.1f}")
    log(f"wall_seconds = {time.time() - started:.1f}")
    log(f"listed_misses = {listed_misses}")
    log(f"failures = {failures}")
    log(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, IndexError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
