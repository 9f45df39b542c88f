#!/usr/bin/env python3
"""Model bench"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit_blocks  # noqa: E402
import loop_bench  # noqa: E402
import noise_budget  # noqa: E402
import waveform  # noqa: E402

BenchError = fit_blocks.BenchError

REFERENCE_HZ = 100e6
PERIOD_S = 1.0 / REFERENCE_HZ
FRACTION_STEPS = 65536
WORKERS = 2

JITTER_PS = 0.5
SETTINGS_CYCLE = 8
CTRL_START = 0x1D
STATE_CALIBRATE = 4
STATE_LOCKED = 6
LOCKED_BIT = 1 << 4

# Runs in lock are judged only after this many cycles of lock, so that the
# in-lock calibration has passed its 1024-cycle wait
LOCK_SETTLE_CYCLES = 2000

# Bandwidth
# The modulation must stay well inside the spread of the phase error at the
# TDC (about 3 ps rms, set by the dither). At 1 to 2 ps the response at 29.5
# already depends on the seed, and at 4 ps the loop is visibly compressed.
MODULATION_PS = 0.5
MODULATION_MHZ = [0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0, 12.0]
# Six seeds, because the in-lock TDC gain near an integer moves the response
# by about 1 dB from seed to seed (model/lock_gain.txt)
BANDWIDTH_SEEDS = [101, 102, 103, 104, 105, 106]
BANDWIDTH_START = 6000
BANDWIDTH_WINDOW = 24000
BANDWIDTH_RANGE_MHZ = (1.3, 3.0)
BANDWIDTH_FRACTIONS = [(29, 0), (30, 0), (29, 1), (29, 8), (29, 65533), (29, 32768)]

# Lock time
LOCK_FRACTIONS = [(28, 52429), (29, 32768), (30, 13107)]
LOCK_SEEDS = [201, 202, 203]
LOCK_CYCLES = 6000
BAND_EDGE_TARGET_HZ = 2.95e9

# Spurs
SPUR_FRACTIONS = [(29, 66), (29, 65470), (30, 33), (29, 13117)] + [(29, lsb) for lsb in range(1, 9)] + [
    (29, 32768 + 7), (29, 24248)]
SPUR_MOVED_FRACTIONS = [(29, 24248), (29, 65470), (30, 33), (29, 8)]
SPUR_SEED = 301
SPUR_START = 8000
SPUR_MOVE_TRIGGER = "LOCKED+500"
SPUR_MOVED_START = 40000
SPUR_MOVE_SETTLE = 30000
SPUR_MIN_WINDOW = 32768
SPUR_LOWEST_BIN = 4

# Supply move after calibration, towards the middle of the supply range.
# The DTC factor is measured. Frequency pushing of the DCO is not measured,
# so its move is a planning value, 3 MHz at 2.95 GHz for a 5 % step down.
SUPPLY_STEP = 0.05
SUPPLY_NOMINAL = 1.8
DCO_PUSH_PER_STEP = 3e6 / 2.95e9
SUPPLY_DTC_CODES = [0, 127]

# Frequency monitor, read once in lock at each end and the middle of the
# output range. The gate opens 17 reference edges after the edge that takes
# the MONCTRL write (one edge to register the start, 16 of lead) and stays
# open for 4096.
MONITOR_FRACTIONS = [(28, 52429), (29, 32768), (30, 13107)]
MONITOR_SEED = 401
MONITOR_TRIGGER = "LOCKED+300"
MONITOR_CYCLES = 10000
MONITOR_GATE_OPENS = 17
MONITOR_GATE = 4096
PRESCALER_RATIO = 32
MONITOR_DONE = 1 << 1
MONITOR_ERROR = 1 << 2

PHASE_COLUMNS = ["cycle", "ref_offset_ps", "dco_cycles", "status", "gain"]


def log(text):
    print(text, flush=True)


def ratio_of(nint, nfrac):
    return nint + nfrac / FRACTION_STEPS


def label(nint, nfrac):
    return "%.6f (NINT %d, NFRAC %d)" % (ratio_of(nint, nfrac), nint, nfrac)


# Trace reading

def read_phase(path):
    """Columns of a phase trace, checked for gaps and unreadable rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError("%s was not written" % path.name)
    with path.open() as handle:
        header = handle.readline().strip().split(",")
        if header != PHASE_COLUMNS:
            raise BenchError("%s: unexpected header %s" % (path.name, header))
        try:
            table = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise BenchError("%s: %s" % (path.name, error))
    if table.shape[0] == 0 or table.shape[1] != len(PHASE_COLUMNS):
        raise BenchError("%s holds no rows of %d columns" % (path.name, len(PHASE_COLUMNS)))
    if not np.all(np.isfinite(table)):
        raise BenchError("%s holds a value that is not finite" % path.name)
    columns = dict(zip(PHASE_COLUMNS, table.T))
    if columns["cycle"][0] != 0 or np.any(np.diff(columns["cycle"]) != 1):
        raise BenchError("%s skips cycles" % path.name)
    return columns


def read_summary(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError("%s was not written" % path.name)
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise BenchError("%s: line not understood: %r" % (path.name, line))
        values[match[1]] = match[2]
    return values


def summary_number(summary, key, name):
    try:
        return float(summary[key])
    except (KeyError, ValueError):
        raise BenchError("%s: no number for %s" % (name, key))


def read_events(path):
    """Cycle at which each register write or move of a case fired."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError("%s was not written" % path.name)
    fired = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\d+) (write|move) (\S+) (\S+) (\S+)", line)
        if not match:
            raise BenchError("%s: line not understood: %r" % (path.name, line))
        fired.setdefault(match[4], int(match[1]))
    return fired


# Measurement arithmetic

def output_phase(columns, ratio):
    """Output phase error in DCO periods, positive when the output is late.

    The DCO phase is sampled at each reference edge, which sits its offset
    after the ideal edge, so the offset is taken back out at the carrier.
    """
    carrier = ratio * REFERENCE_HZ
    ideal = ratio * (columns["cycle"] + 1)
    return carrier * columns["ref_offset_ps"] * 1e-12 - (columns["dco_cycles"] - ideal)


def hann(length):
    return np.hanning(length + 1)[:-1]


def transfer(response, stimulus, frequency_hz, sample_hz=REFERENCE_HZ):
    """Complex ratio of response to stimulus at one frequency over a Hann window."""
    response = np.asarray(response, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    if response.shape != stimulus.shape or response.size < 16:
        raise BenchError("the transfer needs two records of equal length")
    window = hann(response.size)
    probe = window * np.exp(-2j * np.pi * frequency_hz * np.arange(response.size) / sample_hz)
    out = np.sum((response - response.mean()) * probe)
    into = np.sum((stimulus - stimulus.mean()) * probe)
    if abs(into) == 0:
        raise BenchError("the stimulus has nothing at %.3g Hz" % frequency_hz)
    return out / into


def minus_3db_frequency(frequencies, gains_db):
    """First -3 dB crossing going up in frequency, interpolated in dB against log frequency."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise BenchError("the response needs two or more frequencies")
    points = sorted(zip(frequencies, gains_db))
    if not all(math.isfinite(f) and f > 0 and math.isfinite(g) for f, g in points):
        raise BenchError("the response holds a value that is not a finite number")
    if points[0][1] < -3.0:
        raise BenchError("the response is already below -3 dB at %.3g Hz" % points[0][0])
    for (low_f, low_g), (high_f, high_g) in zip(points, points[1:]):
        if high_g < -3.0:
            share = (-3.0 - low_g) / (high_g - low_g)
            return math.exp(math.log(low_f) + share * (math.log(high_f) - math.log(low_f)))
    raise BenchError("the response stays above -3 dB up to %.3g Hz" % points[-1][0])


def spur_window(nfrac):
    """Record length that puts every fractional tone on a bin, its lowest one bin 4 or above."""
    period = FRACTION_STEPS // math.gcd(nfrac, FRACTION_STEPS)
    length = SPUR_MIN_WINDOW
    while length < SPUR_LOWEST_BIN * period:
        length *= 2
    return length


def fractional_bins(nfrac, length):
    """Bins of every harmonic of the fraction's pattern in a record of this length."""
    if nfrac % FRACTION_STEPS == 0:
        raise BenchError("an integer fraction has no fractional spur")
    period = FRACTION_STEPS // math.gcd(nfrac, FRACTION_STEPS)
    if length % period:
        raise BenchError("a record of %d cycles holds no whole number of %d-cycle patterns" % (length, period))
    step = length // period
    return np.arange(step, length // 2 + 1, step)


def tone_amplitudes(signal):
    """Peak amplitude of a tone centred on each bin, Hann window, after removing a straight line."""
    signal = np.asarray(signal, dtype=float)
    position = np.arange(signal.size)
    signal = signal - np.polyval(np.polyfit(position, signal, 1), position)
    window = hann(signal.size)
    return 2.0 * np.abs(np.fft.rfft(signal * window)) / window.sum()


def dbc_of(amplitude_periods):
    """Level of each sideband of a sinusoidal phase modulation, in dBc."""
    return 20.0 * math.log10(math.pi * amplitude_periods) if amplitude_periods > 0 else -math.inf


def worst_spur(phase_periods, nfrac):
    """Worst fractional tone of an output phase record, as (dBc, bin)."""
    amplitudes = tone_amplitudes(phase_periods)
    bins = fractional_bins(nfrac, len(phase_periods))
    if bins.size == 0:
        raise BenchError("the record is too short for any fractional tone")
    worst = int(bins[np.argmax(amplitudes[bins])])
    return dbc_of(amplitudes[worst]), worst


def bandwidth_outside(mhz, limits=BANDWIDTH_RANGE_MHZ):
    """How far a bandwidth sits outside the range, as a ratio (1 at either limit)."""
    low, high = limits
    return max(low / mhz, mhz / high)


def worst_bandwidth(figures, limits=BANDWIDTH_RANGE_MHZ):
    """The (name, MHz) furthest outside the range, or nearest to a limit when all are in."""
    if not figures:
        raise BenchError("no bandwidth was measured")
    return max(figures.items(), key=lambda item: bandwidth_outside(item[1], limits))


def worst_magnitude(figures):
    """The (name, value) of largest magnitude, sign kept."""
    if not figures:
        raise BenchError("nothing was measured")
    return max(figures.items(), key=lambda item: abs(item[1]))


def monitor_reading_hz(count):
    """Output frequency that a MONCOUNT stands for."""
    return count * PRESCALER_RATIO / (MONITOR_GATE * PERIOD_S)


def window_frequency(columns, first, last):
    """Mean DCO frequency between the reference edges of two rows of a phase trace."""
    if not 0 <= first < last < len(columns["cycle"]):
        raise BenchError("rows %d to %d are outside the %d-row trace" % (first, last, len(columns["cycle"])))
    cycles = columns["dco_cycles"][last] - columns["dco_cycles"][first]
    seconds = (last - first) * PERIOD_S + (columns["ref_offset_ps"][last] - columns["ref_offset_ps"][first]) * 1e-12
    return cycles / seconds


def worst_highest(figures):
    if not figures:
        raise BenchError("nothing was measured")
    return max(figures.items(), key=lambda item: item[1])


# Cases

class Case:
    def __init__(self, kind, name, nint, nfrac, seed, cycles, modulation_hz=None, moves=(), writes=()):
        self.kind = kind
        self.name = name
        self.nint = nint
        self.nfrac = nfrac
        self.seed = seed
        self.cycles = cycles
        self.modulation_hz = modulation_hz
        self.moves = list(moves)
        self.writes = list(writes)
        self.ratio = ratio_of(nint, nfrac)

    def text(self, fit_path):
        lines = ["fit = %s" % fit_path, "cycles = %d" % self.cycles, "seed = %d" % self.seed,
                 "jitter_ps = %g" % JITTER_PS, "cycle_trace = off", "phase_trace = on"]
        if self.modulation_hz:
            lines.append("ref_modulation = %g %.6g" % (MODULATION_PS, self.modulation_hz))
        lines += ["write = %d NINT %d" % (SETTINGS_CYCLE, self.nint),
                  "write = %d NFRAC %d" % (SETTINGS_CYCLE, self.nfrac),
                  "write = %d CTRL 0x%X" % (SETTINGS_CYCLE, CTRL_START)]
        lines += ["move = %s %s %.6f" % move for move in self.moves]
        lines += ["write = %s %s %d" % write for write in self.writes]
        return "\n".join(lines) + "\n"


def band_edge_fractions(fit):
    """Targets on the top (fine 0) and bottom (fine 255) edge of the band nearest 2.95 GHz."""
    dco = fit["dco"]
    bands = range(len(dco["band_fine0_hz"]))
    band = min(bands, key=lambda b: abs((dco["band_fine0_hz"][b] + dco["band_fine255_hz"][b]) / 2
                                        - BAND_EDGE_TARGET_HZ))
    edges = []
    for frequency in (dco["band_fine0_hz"][band], dco["band_fine255_hz"][band]):
        steps = round(frequency / REFERENCE_HZ * FRACTION_STEPS)
        edges.append((steps // FRACTION_STEPS, steps % FRACTION_STEPS))
    return band, edges


def supply_moves(dtc_factor, dco_factor):
    return [(SPUR_MOVE_TRIGGER, "dco_factor", dco_factor), (SPUR_MOVE_TRIGGER, "dtc_factor", dtc_factor)]


def plan_cases(fit, dtc_factor, dco_factor):
    cases = []

    # Bandwidth, two seeds at each frequency
    for nint, nfrac in BANDWIDTH_FRACTIONS:
        for mhz in MODULATION_MHZ:
            for seed in BANDWIDTH_SEEDS:
                cases.append(Case("bandwidth", "bw_%d_%d_%gmhz_%d" % (nint, nfrac, mhz, seed), nint, nfrac, seed,
                                  BANDWIDTH_START + BANDWIDTH_WINDOW, modulation_hz=mhz * 1e6))

    # Lock time, with the band edges of this fit
    _, edges = band_edge_fractions(fit)
    for nint, nfrac in LOCK_FRACTIONS + edges:
        for seed in LOCK_SEEDS:
            cases.append(Case("lock", "lock_%d_%d_%d" % (nint, nfrac, seed), nint, nfrac, seed, LOCK_CYCLES))

    # Spurs, as calibrated and with the supply moved after calibration
    for nint, nfrac in SPUR_FRACTIONS:
        cases.append(Case("spur", "spur_%d_%d" % (nint, nfrac), nint, nfrac, SPUR_SEED,
                          SPUR_START + spur_window(nfrac)))
    for nint, nfrac in SPUR_MOVED_FRACTIONS:
        cases.append(Case("spur_moved", "spur_moved_%d_%d" % (nint, nfrac), nint, nfrac, SPUR_SEED + 1,
                          SPUR_MOVED_START + spur_window(nfrac), moves=supply_moves(dtc_factor, dco_factor)))

    # Frequency monitor
    for nint, nfrac in MONITOR_FRACTIONS:
        cases.append(Case("monitor", "monitor_%d_%d" % (nint, nfrac), nint, nfrac, MONITOR_SEED, MONITOR_CYCLES,
                          writes=[(MONITOR_TRIGGER, "MONCTRL", 1)]))
    return cases


# Analysis of one run

def unlocked_cycles(columns, start, name):
    """Cycles out of lock from start on, once the run has been locked long enough before it."""
    status = columns["status"].astype(int)
    locked = ((status & LOCKED_BIT) != 0) & ((status & 7) == STATE_LOCKED)
    if not locked.any():
        raise BenchError("%s never locked" % name)
    first = int(np.argmax(locked))
    if first + LOCK_SETTLE_CYCLES > start:
        raise BenchError("%s locked at cycle %d, too late for a window from cycle %d" % (name, first, start))
    return int(np.count_nonzero(~locked[start:]))


def right_word(ratio, step_s):
    """Gain word (Q8.8 DTC steps a DCO period) that cancels the residue exactly."""
    return 256.0 / (ratio * REFERENCE_HZ * step_s)


def analyse_bandwidth(case, columns, summary):
    start = case.cycles - BANDWIDTH_WINDOW
    if unlocked_cycles(columns, start, case.name):
        raise BenchError("%s lost lock in its window from cycle %d" % (case.name, start))
    window = slice(start, case.cycles)
    output = output_phase(columns, case.ratio)[window] / (case.ratio * REFERENCE_HZ)
    stimulus = columns["ref_offset_ps"][window] * 1e-12
    response = transfer(output, stimulus, case.modulation_hz)
    return dict(response=[response.real, response.imag],
                alpha=summary_number(summary, "final_alpha_used", case.name) / 256.0,
                beta=summary_number(summary, "final_beta_used", case.name) / 4096.0)


def analyse_lock(case, columns, events):
    if "CTRL" not in events:
        raise BenchError("%s: ENABLE was never written" % case.name)
    enable = events["CTRL"]
    status = columns["status"].astype(int)
    locked = np.nonzero(status[enable:] & LOCKED_BIT)[0]
    if locked.size == 0:
        raise BenchError("%s did not lock within %d cycles" % (case.name, case.cycles))
    first = enable + int(locked[0])
    calibrating = int(np.count_nonzero((status[enable:first + 1] & 7) == STATE_CALIBRATE))
    cycles = first - enable + 1
    return dict(lock_us=(cycles - calibrating) * PERIOD_S * 1e6, calibration_us=calibrating * PERIOD_S * 1e6,
                total_us=cycles * PERIOD_S * 1e6)


def analyse_spur(case, columns, events, fit, dtc_factor):
    length = spur_window(case.nfrac)
    start = case.cycles - length
    unlocked = unlocked_cycles(columns, start, case.name)
    if unlocked:
        # A run that leaves lock has no spur to measure, so it counts as a
        # tone as strong as the carrier (0 dBc) and the row fails on it.
        return dict(spur_dbc=0.0, unlocked=unlocked, start=start, window=length)
    if case.moves:
        moved = events.get("dtc_factor")
        if moved is None or moved + SPUR_MOVE_SETTLE > start:
            raise BenchError("%s: the supply move at %s did not fire %d cycles before the window"
                             % (case.name, SPUR_MOVE_TRIGGER, SPUR_MOVE_SETTLE))
    phase = output_phase(columns, case.ratio)[start:]
    level, worst = worst_spur(phase, case.nfrac)
    step = fit["dtc"]["step_s"] * (dtc_factor if case.moves else 1.0)
    word = float(np.mean(columns["gain"][start:]))
    return dict(spur_dbc=level, offset_khz=worst * REFERENCE_HZ / length / 1e3, window=length,
                resolution_hz=REFERENCE_HZ / length,
                gain_error_pct=100.0 * (word / right_word(case.ratio, step) - 1.0),
                rms_ps=float(np.std(phase)) / (case.ratio * REFERENCE_HZ) * 1e12)


def analyse_monitor(case, columns, summary, events):
    """Monitor reading against the DCO's mean frequency over the gate."""
    if "MONCTRL" not in events:
        raise BenchError("%s: the monitor was never started" % case.name)
    flags = int(summary_number(summary, "final_monitor", case.name))
    count = int(summary_number(summary, "final_moncount", case.name))
    if not flags & MONITOR_DONE:
        raise BenchError("%s: the monitor did not finish (MONCTRL 0x%X)" % (case.name, flags))
    first = events["MONCTRL"] + MONITOR_GATE_OPENS
    output_hz = window_frequency(columns, first, first + MONITOR_GATE)
    reading_hz = monitor_reading_hz(count)
    return dict(count=count, flags=flags, error=bool(flags & MONITOR_ERROR), output_hz=output_hz,
                reading_hz=reading_hz, error_ppm=1e6 * (reading_hz / output_hz - 1.0),
                tdc_mean=int(summary_number(summary, "final_tdcmean", case.name)) / 1024.0,
                tdc_rms=int(summary_number(summary, "final_tdcrms", case.name)) / 1024.0)


def run_case(case, event, fit_path, fit, dtc_factor, cases_dir, runs_dir, keep):
    path = cases_dir / (case.name + ".case")
    path.write_text(case.text(fit_path))
    result = subprocess.run([str(event), str(path), "--out", str(runs_dir)], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise BenchError("%s: eurilo_event exited %d: %s" % (case.name, result.returncode, result.stderr.strip()))
    phase_path = runs_dir / (case.name + ".phase")
    columns = read_phase(phase_path)
    summary = read_summary(runs_dir / (case.name + ".summary"))
    events = read_events(runs_dir / (case.name + ".events"))
    if len(columns["cycle"]) != case.cycles:
        raise BenchError("%s ran %d of %d cycles" % (case.name, len(columns["cycle"]), case.cycles))
    if not keep:
        phase_path.unlink()
    if case.kind == "bandwidth":
        return analyse_bandwidth(case, columns, summary)
    if case.kind == "lock":
        return analyse_lock(case, columns, events)
    if case.kind == "monitor":
        return analyse_monitor(case, columns, summary, events)
    return analyse_spur(case, columns, events, fit, dtc_factor)


# Block fits

class SupplyCorner:
    """The bench's corner with the supply parameter of its header moved."""

    def __init__(self, corner, vdd, folder):
        self.name = corner.name
        self.netlist = corner.netlist
        self.vdd = vdd
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=%.4f" % vdd, corner.header.read_text(),
                              flags=re.M | re.I)
        if count != 1:
            raise BenchError("%s sets .param vdd %d times, not once" % (corner.header, count))
        self.header = folder / "header.spice"
        self.header.write_text(text)


def dtc_full_scale(corner, cpu, tag):
    job = fit_blocks.dtc_job(corner, SUPPLY_DTC_CODES)
    spent = {}
    text = loop_bench.run_batch(corner, [job], spent, width=1)[job[0]]
    cpu.update(("%s_%s" % (name, tag), seconds) for name, seconds in spent.items())
    delays = fit_blocks.dtc_delays(text, SUPPLY_DTC_CODES)
    return delays[1] - delays[0]


def supply_factors(corner, out_dir, cpu):
    """DTC and DCO factors for the 5 % supply move, and the moved supply."""
    direction = 1.0 if corner.vdd < SUPPLY_NOMINAL - 1e-6 else -1.0
    moved = corner.vdd * (1.0 + direction * SUPPLY_STEP)
    nominal = dtc_full_scale(SupplyCorner(corner, corner.vdd, out_dir / "supply_nominal"), cpu, "nominal")
    shifted = dtc_full_scale(SupplyCorner(corner, moved, out_dir / "supply_moved"), cpu, "moved")
    if not nominal > 0 or not shifted > 0:
        raise BenchError("the DTC full scale is not positive (%.4g and %.4g s)" % (nominal, shifted))
    return shifted / nominal, 1.0 + direction * DCO_PUSH_PER_STEP, moved


def fit_corner(corner, out_dir, cpu, given):
    if given:
        log("block fit taken from %s, the blocks were not measured" % given)
        fit = json.loads(pathlib.Path(given).read_text())
        if fit.get("corner") != corner.name:
            raise BenchError("%s is a fit of corner %s, not %s" % (given, fit.get("corner"), corner.name))
    else:
        log("measuring the blocks at %s" % corner.name)
        measurements = fit_blocks.measure(corner, cpu)
        (out_dir / "model_measurements.json").write_text(json.dumps(measurements, indent=1) + "\n")
        fit, report = fit_blocks.fit(measurements, corner.name)
        fit_blocks.print_fit(fit, report)
    path = out_dir / "model_fit.json"
    path.write_text(json.dumps(fit, indent=2) + "\n")
    log("wrote %s" % path.name)
    return fit, path


def build(folder):
    log("make event BUILD=%s" % folder)
    result = subprocess.run(["make", "event", "BUILD=%s" % folder], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError("make event failed")
    event = ROOT / folder / "event" / "eurilo_event"
    if not event.exists():
        raise BenchError("%s is missing after make event" % event)
    return event


# Reports

def report_bandwidth(results):
    figures = {}
    for nint, nfrac in BANDWIDTH_FRACTIONS:
        gains = []
        alphas = []
        for mhz in MODULATION_MHZ:
            responses = []
            for seed in BANDWIDTH_SEEDS:
                found = results.get("bw_%d_%d_%gmhz_%d" % (nint, nfrac, mhz, seed))
                if found is None:
                    break
                responses.append(complex(*found["response"]))
                alphas.append((found["alpha"], found["beta"]))
            if len(responses) != len(BANDWIDTH_SEEDS):
                break
            gains.append(20.0 * math.log10(abs(np.mean(responses))))
        name = label(nint, nfrac)
        if len(gains) != len(MODULATION_MHZ):
            log("bandwidth %s: not measured, a run failed" % name)
            continue
        curve = " ".join("%g:%+.1f" % pair for pair in zip(MODULATION_MHZ, gains))
        alpha, beta = zip(*alphas)
        gain_words = "alpha %.3f to %.3f, beta %.4f to %.4f" % (min(alpha), max(alpha), min(beta), max(beta))
        try:
            mhz = minus_3db_frequency([f * 1e6 for f in MODULATION_MHZ], gains) / 1e6
        except BenchError as error:
            log("bandwidth %s: %s (MHz:dB %s, %s)" % (name, error, curve, gain_words))
            continue
        figures[name] = mhz
        log("bandwidth %s: %.2f MHz, peaking %.1f dB, %s (MHz:dB %s)"
            % (name, mhz, max(gains), gain_words, curve))
    return figures


def report_lock(results, edges):
    figures = {}
    for nint, nfrac in LOCK_FRACTIONS + edges:
        runs = [results.get("lock_%d_%d_%d" % (nint, nfrac, seed)) for seed in LOCK_SEEDS]
        name = label(nint, nfrac)
        if None in runs:
            log("lock %s: not measured, a run failed" % name)
            continue
        worst = max(runs, key=lambda run: run["lock_us"])
        figures[name] = worst["lock_us"]
        log("lock %s: %.2f us without %.2f us of calibration (%.2f us in all), seeds %s us"
            % (name, worst["lock_us"], worst["calibration_us"], worst["total_us"],
               " ".join("%.2f" % run["lock_us"] for run in runs)))
    return figures


def report_spur(results, moved_supply):
    figures = {}
    for kind, fractions, note in (("spur", SPUR_FRACTIONS, ""),
                                  ("spur_moved", SPUR_MOVED_FRACTIONS, ", supply moved to %.3f V" % moved_supply)):
        for nint, nfrac in fractions:
            found = results.get("%s_%d_%d" % (kind, nint, nfrac))
            name = label(nint, nfrac) + note
            if found is None:
                log("spur %s: not measured, the run failed" % name)
                continue
            figures[name] = found["spur_dbc"]
            if found.get("unlocked"):
                log("spur %s: out of lock for %d cycles of its %d-cycle window from cycle %d, counted as 0 dBc"
                    % (name, found["unlocked"], found["window"], found["start"]))
                continue
            log("spur %s: %.1f dBc at %.2f kHz, gain word %+.2f %%, %.2f ps rms, %d cycles (%.0f Hz bins)"
                % (name, found["spur_dbc"], found["offset_khz"], found["gain_error_pct"], found["rms_ps"],
                   found["window"], found["resolution_hz"]))
    return figures


def report_monitor(results):
    figures = {}
    for nint, nfrac in MONITOR_FRACTIONS:
        found = results.get("monitor_%d_%d" % (nint, nfrac))
        name = label(nint, nfrac)
        if found is None:
            log("monitor %s: not measured, the run failed" % name)
            continue
        figures[name] = found["error_ppm"]
        log("monitor %s: MONCOUNT %d reads %.6f GHz against %.6f GHz over the gate, %+.1f ppm%s, "
            "TDCMEAN %+.3f and TDCRMS %.3f steps"
            % (name, found["count"], found["reading_hz"] / 1e9, found["output_hz"] / 1e9, found["error_ppm"],
               ", ERROR set" if found["error"] else "", found["tdc_mean"], found["tdc_rms"]))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Fit the blocks at the signoff corner and run the loop model.")
    parser.add_argument("--fit", help="use this fit instead of measuring the blocks (for work on the bench)")
    parser.add_argument("--keep-traces", action="store_true", help="keep the phase traces of every run")
    parser.add_argument("--build", default="build", help="build folder of the event-driven model")
    arguments = parser.parse_args()

    started = time.time()
    corner = loop_bench.Corner()
    out_dir = corner.folder.resolve()
    cases_dir = out_dir / "cases"
    runs_dir = out_dir / "runs"
    cases_dir.mkdir(parents=True, exist_ok=True)
    runs_dir.mkdir(parents=True, exist_ok=True)
    spice_cpu = {}
    failures = []

    event = build(arguments.build)
    fit, fit_path = fit_corner(corner, out_dir, spice_cpu, arguments.fit)

    # Measure the DTC at the moved supply
    dtc_factor, dco_factor, moved_supply = supply_factors(corner, out_dir, spice_cpu)
    log("supply %.3f V to %.3f V: DTC full scale x %.4f (measured), DCO x %.5f (planning value)"
        % (corner.vdd, moved_supply, dtc_factor, dco_factor))

    # Run every case, two at a time
    cases = plan_cases(fit, dtc_factor, dco_factor)
    band, edges = band_edge_fractions(fit)
    log("band %d edges at %s" % (band, ", ".join(label(*edge) for edge in edges)))
    log("running %d cases on %d workers into %s" % (len(cases), WORKERS, runs_dir))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_case, case, event, fit_path, fit, dtc_factor, cases_dir, runs_dir,
                               arguments.keep_traces): case for case in cases}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            done += 1
            try:
                results[case.name] = future.result()
            except (BenchError, OSError, ValueError) as error:
                failures.append(str(error))
                log("FAILED %s" % error)
            if done % 20 == 0 or done == len(cases):
                log("  %d of %d cases run" % (done, len(cases)))
    (out_dir / "model_results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    # Per-fraction figures and the worst of each row
    bandwidths = report_bandwidth(results)
    locks = report_lock(results, edges)
    spurs = report_spur(results, moved_supply)
    monitors = report_monitor(results)
    figures = []
    for row, found, expected, pick, unit in (
            ("bandwidth_mhz", bandwidths, len(BANDWIDTH_FRACTIONS), worst_bandwidth, "MHz"),
            ("lock_time_us", locks, len(LOCK_FRACTIONS) + len(edges), worst_highest, "us"),
            ("spur_dbc", spurs, len(SPUR_FRACTIONS) + len(SPUR_MOVED_FRACTIONS), worst_highest, "dBc"),
            ("monitor_error_ppm", monitors, len(MONITOR_FRACTIONS), worst_magnitude, "ppm")):
        if len(found) != expected:
            failures.append("%s: %d of %d fractions measured" % (row, len(found), expected))
        if found:
            name, value = pick(found)
            log("worst %s: %s at %s" % (row, "%.2f %s" % (value, unit), name))
            figures.append((row, value))

    # Jitter budget, an estimate
    noise = None
    try:
        noise = noise_budget.run(sys.modules[__name__], corner, fit, fit_path, event, results, out_dir, spice_cpu,
                                 arguments.keep_traces, WORKERS)
        figures.append(("jitter_ps", noise["parts_s"]["total"] * 1e12))
    except (BenchError, waveform.WaveformError) as error:
        failures.append("noise budget: %s" % error)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    log("figures of the event-driven model with the blocks fitted on %s at %s" % (corner.netlist.name, corner.name))
    for row, value in figures:
        log("%s = %.2f" % (row, value))
    if noise:
        noise_budget.print_parts(noise)
    log("spur_runs_out_of_lock = %d" % sum(1 for result in results.values() if result.get("unlocked")))
    log("dtc_supply_factor = %.4f" % dtc_factor)
    log("spice_cpu_seconds = %.1f" % sum(spice_cpu.values()))
    log("cpu_seconds = %.1f" % cpu)
    log("wall_seconds = %.1f" % (time.time() - started))
    if failures:
        for failure in failures:
            print("model_bench: %s" % failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waveform.WaveformError, OSError, ValueError, KeyError) as error:
        print("model_bench: %s" % error, file=sys.stderr)
        sys.exit(1)
