#!/usr/bin/env python3
"""Block fits for the model bench"""

import argparse
import json
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop_bench as lb  # noqa: E402
import waveform  # noqa: E402

BenchError = lb.BenchError

# ngspice processes at once, one thread each
PARALLEL_RUNS = 2

CODE_EDGE = 50e-12


# DCO run

# Settling is judged to 50 kHz, as in the Settling section of the architecture
SETTLE_TOLERANCE = 50e3

ENABLE_TIME = 1e-9

# Segments of the one DCO run: (name, coarse, fine, length). Power-up and
# the full fine step come first, then the tank fit's codes, which turn
# coarse bits on where they can because a bit that turns on settles faster
# than one that turns off. The full coarse step back to the top band and the
# held-out band follow, and bit 4 alone comes last. The lengths hold the
# slowest settling seen at tt, ss and ff plus the final window.
DCO_SEGMENTS = [
    ("powerup", 0, 0, 130e-9),
    ("fine", 0, 255, 16e-9),
    ("bits15", 15, 0, 19e-9),
    ("bottom", 31, 0, 22e-9),
    ("bottom_fine", 31, 255, 17e-9),
    ("coarse", 0, 0, 34e-9),
    ("held", 12, 0, 18e-9),
    ("held_fine", 12, 255, 16e-9),
    ("bit4_fine", 16, 255, 30e-9),
    ("bit4", 16, 0, 16e-9),
]
TANK_POINTS = ["coarse", "fine", "bits15", "bottom", "bottom_fine", "bit4_fine", "bit4"]
HELD_POINTS = ["held", "held_fine"]

# Seed the start of oscillation with small differential kicks, because the
# simulator has no noise and the bias takes 30 to 60 ns to come up. Each
# kick leaves about 10 uV on the tank. Its breakpoints shorten the time
# steps, which changes the trapezoidal frequency error for a moment and
# reads up to 200 kHz off in 2 ns windows, so the kicks stop well before
# power-up is judged.
KICK_PERIOD = 4e-9
KICK_CURRENT = 0.2e-6
KICK_STOP = 70e-9

# frequency read from the end of each segment
FINAL_WINDOW = 5e-9

# power-up trace windows
TRACE_WINDOW = 2e-9

# sliding windows for the settling time, as in the dco_settle bench
SETTLE_PERIODS = 20
SETTLE_STRIDE = 0.5e-9


def segment_starts(segments):
    starts = [0.0]
    for _, _, _, length in segments:
        starts.append(starts[-1] + length)
    return starts


def bit_waves(values, starts, width, invert=False):
    """PWL points of each bit (MSB first) of a code that takes values[k] from starts[k] on."""
    waves = []
    for bit in range(width - 1, -1, -1):
        levels = [((value >> bit) & 1) ^ int(invert) for value in values]
        points = ["0 %s" % ("{vdd}" if levels[0] else "0")]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                points.append("%.6e %s" % (starts[k], "{vdd}" if levels[k - 1] else "0"))
                points.append("%.6e %s" % (starts[k] + CODE_EDGE, "{vdd}" if levels[k] else "0"))
        waves.append(" ".join(points))
    return waves


def kick_train(stop):
    points = ["0 0"]
    moment = 2e-9
    while moment < stop:
        points += ["%.6e 0" % moment, "%.6e %.3e" % (moment + 20e-12, KICK_CURRENT),
                   "%.6e %.3e" % (moment + 60e-12, KICK_CURRENT), "%.6e 0" % (moment + 80e-12)]
        moment += KICK_PERIOD
    return "ikick ta tb pwl(%s)\n" % " ".join(points)


def dco_job(corner, segments=DCO_SEGMENTS):
    """Power-up and every code step of the DCO in one transient."""
    starts = segment_starts(segments)
    body = lb.supplies() + "vss_d vss_d 0 0\n"

    # Drive enable and codes through kit inverters, one for each distinct wave
    waves = {"en": "0 {vdd} %.4e {vdd} %.4e 0" % (ENABLE_TIME, ENABLE_TIME + CODE_EDGE)}
    coarse = bit_waves([s[1] for s in segments], starts, 5, invert=True)
    fine = bit_waves([s[2] for s in segments], starts, 8, invert=True)
    waves.update(zip(lb.COARSE_BITS + lb.FINE_BITS, coarse + fine))
    nodes = {}
    drivers = {}
    for pin, wave in waves.items():
        if wave not in drivers:
            drivers[wave] = pin
            body += "v%s s%s 0 pwl(%s)\n" % (pin, pin, wave)
            body += lb.logic_inverter("d" + pin, "s" + pin, pin)
        nodes[pin] = drivers[wave]

    # oscillator with its buffer loads, the MMD clock pin as a capacitor
    body += ("xbias vdda 0 %s ibias_dco ibias_buf eurilo_bias\n"
             "xcoil ta tb 0 eurilo_coil\n"
             "xdco vdda 0 ta tb ibias_dco %s eurilo_dco\n"
             "xbuf vdda 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf\n"
             "cout_p clk_out_p 0 50f\ncout_n clk_out_n 0 50f\ncdiv clk_div 0 20f\n"
             % (nodes["en"], " ".join(nodes[pin] for pin in lb.COARSE_BITS + lb.FINE_BITS)))
    body += kick_train(KICK_STOP)

    # the loop deck's step limit, so that the trapezoidal error matches the loop
    saved = "v(ta) v(tb)"
    body += ".save %s\n.tran 2p %.4e 0 %.4g\n" % (saved, starts[-1], lb.MAX_STEP)
    body += ".control\nset num_threads=1\nrun\nwrite fit_dco.raw %s\n.endc\n" % saved
    return "fit_dco", body


# DTC run

# Codes of the DTC run in rising order, so that no code follows a much
# heavier one. Every bit alone, 0, 127 and a few between fit the delay law,
# and the held-out codes check it.
DTC_FIT_CODES = [0, 1, 2, 4, 8, 16, 31, 32, 42, 63, 64, 85, 95, 127]
DTC_HELD_CODES = [21, 53, 74, 106]
DTC_HELD_LIMIT = 0.15e-12

DTC_FIRST = 2e-9
DTC_WARMUP = 2
DTC_HOLD = 2


def dtc_codes():
    return sorted(DTC_FIT_CODES + DTC_HELD_CODES)


def dtc_job(corner, codes):
    """Two reference cycles at code 0 settle the ramp, then two cycles at each code.

    The second cycle of each code is measured. At ss a plate that was
    released in the cycle before is not yet back at its steady level, and the
    first edge after a release comes early (note on the DTC plate memory), so
    the first cycle would mix that memory into the delay law.
    """
    measured = list(codes)
    codes = [0] * DTC_WARMUP + [code for code in measured for _ in range(DTC_HOLD)]
    edges = [DTC_FIRST + k * lb.T_REF for k in range(len(codes))]
    body = lb.supplies() + "vss_d vss_d 0 0\n"
    body += lb.reference_source(edges) + lb.reference_buffer()

    # code bits change on the falling reference edge before their cycle
    changes = [0.0] + [edge + lb.T_REF / 2 for edge in edges[:-1]]
    for pin, wave in zip(lb.CODE_BITS, bit_waves(codes, changes, 7)):
        body += "v%s s%s 0 pwl(%s)\n" % (pin, pin, wave)
        body += lb.logic_buffer("d" + pin, "s" + pin, pin)

    # DTC into the PFD reference flip-flop, as in the loop bench
    body += "xdtc vdda 0 ref_clk %s dtc_out eurilo_dtc\n" % " ".join(lb.CODE_BITS)
    body += "xload dtc_out vdda vdda 0 0 vdda vdda load_q sky130_fd_sc_hd__dfrtp_1\n"

    # Tighten the relative tolerance as the dtc bench does, which holds the
    # scatter of the delays near 0.01 ps
    body += ".options method=trap reltol=5e-6\n"
    body += ".tran 5p %.4e 0 200p\n.control\nset num_threads=1\nrun\n" % (edges[-1] + lb.T_REF)
    half = corner.vdd / 2
    names = []
    for k in range(DTC_WARMUP + DTC_HOLD - 1, len(codes), DTC_HOLD):
        names.append("delay_%d" % codes[k])
        body += ("meas tran %s trig v(ref_clk) val=%.4f rise=%d targ v(dtc_out) val=%.4f rise=%d\n"
                 % (names[-1], half, k + 1, half, k + 1))
    body += "print %s\n.endc\n" % " ".join(names)
    return "fit_dtc", body


# TDC run

TDC_FIRST = 2e-9
TDC_PERIOD = 5e-9
TDC_PULSE = 1.55e-9
Q_LOAD = 5e-15
DONE_LOAD = 51e-15

# Conversions at these multiples of the expected step, alternately fb late
# and early. Their fractional parts are spread, so that every tap has a
# conversion within about two steps on each side and some taps fall close
# to their threshold.
TDC_GRID = [0.3 + 2.1 * k for k in range(9)]


def expected_tdc_step(vdd):
    """The step that the tdc bench expects at each supply corner."""
    if vdd < 1.75:
        return 10.8e-12
    if vdd > 1.85:
        return 7.1e-12
    return 8e-12


def tdc_intervals(corner):
    step = expected_tdc_step(corner.vdd)
    return [(1 if k % 2 == 0 else -1) * multiple * step for k, multiple in enumerate(TDC_GRID)]


def tdc_job(corner, intervals):
    """Conversions at the given intervals (fb minus reference, at the PFD inputs)."""
    body = "vbench vdd_bench 0 {vdd}\n" + lb.supplies() + "vss_d vss_d 0 0\n"

    # Drive each PFD input through a kit inverter from a source that falls at its edge
    sources = {"ref": ["0 {vdd}"], "fb": ["0 {vdd}"]}
    for k, interval in enumerate(intervals):
        base = TDC_FIRST + k * TDC_PERIOD
        for node, edge in (("ref", base + max(0.0, -interval)), ("fb", base + max(0.0, interval))):
            sources[node] += ["%.6e {vdd}" % edge, "%.6e 0" % (edge + CODE_EDGE),
                              "%.6e 0" % (edge + TDC_PULSE), "%.6e {vdd}" % (edge + TDC_PULSE + CODE_EDGE)]
    for node, points in sources.items():
        body += "v%s %s_source 0 pwl(%s)\n" % (node, node, " ".join(points))
        body += ("x%s_driver %s_source 0 0 vdd_bench vdd_bench %s sky130_fd_sc_hd__inv_1\n"
                 % (node, node, node))
        body += "cw_%s %s 0 3f\n" % (node, node)

    # PFD and TDC, outputs loaded by the logic registers
    body += "xpfd vdda 0 ref fb up dn eurilo_pfd\n"
    body += "xtdc vdda 0 up dn %s sign done eurilo_tdc\n" % " ".join(lb.Q_BITS)
    for node in lb.Q_BITS + ["sign"]:
        body += "c_%s %s 0 %g\n" % (node, node, Q_LOAD)
    body += "c_done done 0 %g\n" % DONE_LOAD

    # Tap nodes carry less charge than the default tolerance, so it is
    # tightened as in the tdc bench and the breakpoints mark the edges
    body += ".options chgtol=1e-16 bypass=1 klu\n"
    saved = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(done)", "v(sign)", "v(xpfd.reset_b)"]
    saved += ["v(%s)" % q for q in lb.Q_BITS]
    saved += ["v(xtdc.%s%d)" % (line, k) for line in ("start", "stop") for k in range(16)]
    saved += ["v(xtdc.xarbiter%d.%s_grant_b)" % (k, side) for k in range(16) for side in ("start", "stop")]
    stop = TDC_FIRST + len(intervals) * TDC_PERIOD
    body += ".save %s\n.tran 5p %.4e 0 1n\n" % (" ".join(saved), stop)
    body += ".control\nset num_threads=1\nrun\nwrite fit_tdc.raw %s\n.endc\n" % " ".join(saved)
    return "fit_tdc", body


# MMD run

MMD_STOP = 11e-9
MMD_SKIP = 1.5e-9

# The retiming delay does not need the loop's step limit, and 10 ps moves it
# by under 1 ps
MMD_STEP = 10e-12
MMD_RATIO = 16
MMD_CODES = (16, 128)


def mmd_job(corner):
    """The DCO at a middle code through its buffer into the MMD at its shortest ratio."""
    coarse, fine = MMD_CODES
    body = lb.supplies() + "vss_d vss_d 0 0\nvhigh shigh 0 {vdd}\nvlow slow 0 0\n"
    body += lb.logic_buffer("dhigh", "shigh", "high") + lb.logic_buffer("dlow", "slow", "low")
    coarse_pins = ["high" if (coarse >> bit) & 1 else "low" for bit in range(4, -1, -1)]
    fine_pins = ["high" if (fine >> bit) & 1 else "low" for bit in range(7, -1, -1)]
    ratio = ["high" if ((MMD_RATIO - 16) >> bit) & 1 else "low" for bit in range(3, -1, -1)]
    body += lb.oscillator_core(coarse_pins, fine_pins)
    body += "xmmd vdda 0 clk_div %s low fb eurilo_mmd\n" % " ".join(ratio)
    body += "xpfd vdda 0 vss_d fb up dn eurilo_pfd\n"
    saved = "v(ta) v(tb) v(clk_div) v(fb)"
    body += ".save %s\n.tran 2p %.4e 0 %.4g\n" % (saved, MMD_STOP, MMD_STEP)
    body += ".control\nset num_threads=1\nrun\nwrite fit_mmd.raw %s\n.endc\n" % saved
    return "fit_mmd", body


# DCO measurements

def tank_edges(waves):
    """Rising zero crossings of the tank and the peak swing in the period that each one starts."""
    time_axis = waveform.signal(waves, "time")
    swing = waveform.signal(waves, "v(ta)") - waveform.signal(waves, "v(tb)")
    edges = waveform.crossings(time_axis, swing, 0.0)
    if edges.size < 3:
        raise BenchError("the tank never oscillated (%d crossings)" % edges.size)
    slots = np.searchsorted(time_axis, edges)
    peaks = np.maximum.reduceat(np.abs(swing), slots)[:edges.size]
    return edges, peaks


def window_frequency(edges, start, stop):
    """Frequency from a straight-line fit to the crossing times within [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise BenchError("%d tank crossings between %.2f and %.2f ns, at least 3 needed"
                         % (inside.size, start * 1e9, stop * 1e9))
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / slope


def settle_time(edges, start, stop, final, tolerance=SETTLE_TOLERANCE):
    """Time from start to the end of the last sliding window more than tolerance from final.

    Windows of SETTLE_PERIODS periods start every SETTLE_STRIDE. A lone window
    out of tolerance between two within it is skipped, because a single
    crossing can be read a fraction of a picosecond off, and such windows are
    counted. A segment that ends out of tolerance has not settled.
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    late = []
    ends = []
    moment = start
    while True:
        first = np.searchsorted(inside, moment)
        if first + SETTLE_PERIODS >= inside.size:
            break
        window = inside[first:first + SETTLE_PERIODS + 1]
        late.append(abs(SETTLE_PERIODS / (window[-1] - window[0]) - final) > tolerance)
        ends.append(window[-1])
        moment += SETTLE_STRIDE
    if len(late) < 3:
        raise BenchError("the segment from %.1f ns is too short for settling windows" % (start * 1e9))
    late = np.array(late)
    lone = late & ~np.r_[True, late[:-1]] & ~np.r_[late[1:], True]
    real = late & ~lone
    if late[-1]:
        raise BenchError("the DCO is still %.0f kHz or more from its final frequency at %.1f ns"
                         % (tolerance / 1e3, stop * 1e9))
    settled = ends[np.nonzero(real)[0][-1]] if real.any() else start
    return float(settled - start), int(np.count_nonzero(lone))


def dco_measure(waves, segments=DCO_SEGMENTS):
    """Settled frequency of every segment, and the settling of the fine, coarse and power-up steps."""
    edges, peaks = tank_edges(waves)
    starts = segment_starts(segments)
    result = dict(segments=[])
    for (name, coarse, fine, _), start, stop in zip(segments, starts[:-1], starts[1:]):
        opening = stop - FINAL_WINDOW
        middle = stop - FINAL_WINDOW / 2
        result["segments"].append(dict(
            name=name, coarse=coarse, fine=fine, start_s=start, stop_s=stop,
            frequency_hz=window_frequency(edges, opening, stop),
            drift_hz=window_frequency(edges, middle, stop) - window_frequency(edges, opening, middle)))
    by_name = {segment["name"]: segment for segment in result["segments"]}

    # fine and coarse steps against the end of their own segments
    for name in ("fine", "coarse"):
        segment = by_name[name]
        settle, lone = settle_time(edges, segment["start_s"], segment["stop_s"], segment["frequency_hz"])
        result[name] = dict(settle_s=settle, lone_windows=lone)

    # Judge power-up against the coarse segment, which ends at the same codes
    # after the run has long settled. The oscillation starts once the swing
    # passes half its final peak.
    powerup = by_name["powerup"]
    final = by_name["coarse"]["frequency_hz"]
    settled_peak = np.median(peaks[(edges > powerup["stop_s"] - FINAL_WINDOW) & (edges < powerup["stop_s"])])
    running = edges[(peaks > settled_peak / 2) & (edges > ENABLE_TIME)]
    if running.size == 0 or running[0] > powerup["stop_s"] - FINAL_WINDOW:
        raise BenchError("the DCO did not start within its power-up segment")
    start = float(running[0])
    settle, lone = settle_time(edges, start, powerup["stop_s"], final)
    trace = []
    moment = start
    while moment + TRACE_WINDOW < start + settle:
        trace.append([moment + TRACE_WINDOW / 2 - ENABLE_TIME,
                      window_frequency(edges, moment, moment + TRACE_WINDOW) - final])
        moment += TRACE_WINDOW / 2
    result["powerup"] = dict(start_s=start - ENABLE_TIME, settle_s=start + settle - ENABLE_TIME,
                             lone_windows=lone, trace=trace)
    return result


# DTC measurements

def dtc_delays(text, codes):
    """Delay of each code as the DTC run printed it."""
    values = lb.read_values(text, ["delay_%d" % code for code in codes], "fit_dtc")
    delays = [values["delay_%d" % code] for code in codes]
    for code, delay in zip(codes, delays):
        if not 0 < delay < lb.T_REF / 2:
            raise BenchError("fit_dtc printed a delay of %.4g s at code %d" % (delay, code))
    return delays


# TDC measurements

def first_after(edges, moment, label):
    later = edges[edges > moment]
    if later.size == 0:
        raise BenchError("no %s edge after %.3f ns" % (label, moment * 1e9))
    return float(later[0])


def tdc_conversions(corner, waves, count):
    """Interval, code, tap margins and resolution times, and the timing of each conversion."""
    time_axis = waveform.signal(waves, "time")
    half = corner.vdd / 2
    rising = {name: lb.edges_of(corner, waves, "v(%s)" % name)
              for name in ["ref", "fb", "done", "xpfd.reset_b"]
              + ["xtdc.%s%d" % (line, k) for line in ("start", "stop") for k in range(16)]}
    falling = {name: waveform.crossings(time_axis, waveform.signal(waves, "v(%s)" % name), half, False)
               for name in ("done", "xpfd.reset_b")}

    def level(name, moment):
        return bool(np.interp(moment, time_axis, waveform.signal(waves, "v(%s)" % name)) > half)

    conversions = []
    for index in range(count):
        opening = TDC_FIRST + index * TDC_PERIOD - 1e-9
        ref = first_after(rising["ref"], opening, "ref")
        fb = first_after(rising["fb"], opening, "fb")
        earlier = min(ref, fb)
        later = max(ref, fb)
        done = first_after(rising["done"], earlier, "done")
        if done - earlier > TDC_PERIOD - 1e-9:
            raise BenchError("conversion %d raised done %.2f ns after its earlier edge"
                             % (index, (done - earlier) * 1e9))

        # every tap must have fallen back before the conversion starts
        for name in rising:
            if name.startswith("xtdc.") and level(name, opening + 0.9e-9):
                raise BenchError("TDC tap %s is still high before conversion %d" % (name[5:], index))

        # code as a register takes it just before done, and again 1 ns later
        sample = done - 100e-12
        bits = [level(q, sample) for q in reversed(lb.Q_BITS)]
        held = [level(q, done + 1e-9) for q in reversed(lb.Q_BITS)]
        sign = level("sign", sample)
        if bits != held or sign != level("sign", done + 1e-9):
            raise BenchError("conversion %d at %.2f ps changed its code after done"
                             % (index, (fb - ref) * 1e12))

        # arrival of the two lines at every tap, positive when start leads,
        # and the time each arbiter takes to resolve after the later of them
        margins = []
        resolve = []
        for tap in range(16):
            start = first_after(rising["xtdc.start%d" % tap], opening, "start tap")
            stop = first_after(rising["xtdc.stop%d" % tap], opening, "stop tap")
            grants = np.abs(waveform.signal(waves, "v(xtdc.xarbiter%d.start_grant_b)" % tap)
                            - waveform.signal(waves, "v(xtdc.xarbiter%d.stop_grant_b)" % tap))
            apart = waveform.crossings(time_axis, grants, half)
            apart = apart[apart > min(start, stop)]
            margins.append(stop - start)
            resolve.append(float(apart[0]) - max(start, stop) if apart.size else float("nan"))

        reset = first_after(falling["xpfd.reset_b"], later, "PFD reset")
        conversions.append(dict(
            interval_s=fb - ref, q=[int(bit) for bit in bits], sign=int(sign),
            margins_s=margins, resolve_s=resolve, done_delay_s=done - earlier,
            done_width_s=first_after(falling["done"], done, "done falling") - done,
            rearm_s=first_after(rising["xpfd.reset_b"], reset, "PFD rearm") - later))
    return conversions


# MMD measurements

def mmd_delays(corner, waves):
    """Delays from the last clk_div rising edge to each fb edge, rising and falling."""
    clock = lb.edges_of(corner, waves, "v(clk_div)")
    time_axis = waveform.signal(waves, "time")
    fb = waveform.signal(waves, "v(fb)")
    delays = {}
    for direction, rising in (("rise", True), ("fall", False)):
        edges = waveform.crossings(time_axis, fb, corner.vdd / 2, rising)
        edges = edges[edges > MMD_SKIP]
        slot = np.searchsorted(clock, edges) - 1
        if edges.size == 0 or np.any(slot < 0):
            raise BenchError("no fb %s edge after %.1f ns" % (direction, MMD_SKIP * 1e9))
        delays[direction + "_s"] = (edges - clock[slot]).tolist()
    return delays


# Tank fit

# A held-out band further than this from the fit stops the bench
HELD_LIMIT = 250e3


def set_bits(coarse):
    return bin(int(coarse)).count("1")


def fine_terms(coarse, fine):
    band = coarse / 31.0
    return np.array([fine, fine * band, fine * band * band])


def tank_rows(coarse, fine):
    return np.r_[coarse / 31.0, set_bits(coarse), fine_terms(coarse, fine)]


def tank_load(parameters, coarse, fine):
    """Switched load of the tank in the fit's units."""
    return tank_rows(coarse, fine) @ parameters[1:6]


def tank_model(parameters, coarse, fine):
    """1/f^2 (f in GHz) with a quadratic term in the switched load."""
    load = tank_load(parameters, coarse, fine)
    return parameters[0] + load + parameters[6] * load * load


def fit_tank(points):
    """Tank parameters from (coarse, fine, frequency in Hz) points.

    1/f^2 is linear in the tank capacitance. The coarse bank is binary MIM,
    so its load is linear in the code, plus a fixed part for every bit that
    is set, which the switch and its wiring add. The fine gain follows the
    band. The swing, and with it the MOS capacitance, changes with the band,
    which the quadratic term and the band terms of the fine gain take up.
    Seven points fit the seven parameters exactly, so they must hold the
    fine bank at both ends in three bands and coarse codes that separate the
    code, the bit count and the curvature.
    """
    if len(points) < 7:
        raise BenchError("the tank fit needs 7 points, it has %d" % len(points))
    try:
        codes = [(int(c), float(f)) for c, f, _ in points]
        frequency = np.array([f for _, _, f in points], dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError("a tank point is garbled: %s" % error)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BenchError("the tank fit was given a frequency that is not a positive number")
    target = (frequency / 1e9) ** -2.0

    # linear start
    rows = np.array([np.r_[1.0, tank_rows(c, f)] for c, f in codes])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise BenchError("the tank points do not separate the coarse law and the fine gain")
    linear, *_ = np.linalg.lstsq(rows, target, rcond=None)
    parameters = np.r_[linear, 0.0]

    # Gauss-Newton with the quadratic term
    for _ in range(50):
        load = rows[:, 1:] @ parameters[1:6]
        model = parameters[0] + load + parameters[6] * load * load
        slope = 1.0 + 2.0 * parameters[6] * load
        jacobian = np.column_stack([np.ones(len(codes)), rows[:, 1:] * slope[:, None], load * load])
        step, *_ = np.linalg.lstsq(jacobian, target - model, rcond=None)
        parameters = parameters + step
        if np.all(np.abs(step) <= 1e-12 * (np.abs(parameters) + 1e-9)):
            break
    if not np.all(np.isfinite(parameters)):
        raise BenchError("the tank fit did not converge")
    if np.linalg.matrix_rank(jacobian) < parameters.size:
        raise BenchError("the tank points do not separate the coarse law from the curvature")
    return parameters


def tank_frequency(parameters, coarse, fine):
    value = tank_model(parameters, coarse, fine)
    if not value > 0:
        raise BenchError("the tank fit gives no frequency at coarse %d, fine %d" % (coarse, fine))
    return 1e9 * value ** -0.5


def bit_weights(parameters):
    """Coarse bit weights in units of the law's bit 0 without its fixed part."""
    unit = parameters[1] / 31.0
    return [float((unit * 2 ** bit + parameters[2]) / unit) for bit in range(5)]


def band_overlap(fine0, fine255):
    """Least overlap of adjacent bands, in percent of the narrower one."""
    fine0 = np.asarray(fine0)
    fine255 = np.asarray(fine255)
    widths = fine0 - fine255
    narrower = np.minimum(widths[1:], widths[:-1])
    return float(np.min(100.0 * (fine0[1:] - fine255[:-1]) / narrower))


def worst_error(errors):
    """The entry of largest magnitude."""
    errors = [float(error) for error in errors]
    if not errors:
        raise BenchError("no errors to judge")
    return max(errors, key=abs)


# DTC fit

def dtc_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return ((codes[:, None] >> np.arange(7)) & 1).astype(float)


def dtc_model(parameters, codes):
    load = dtc_bits(codes) @ parameters[2:]
    return parameters[0] + load + parameters[1] * load * load


def fit_dtc_law(codes, delays):
    """Delay law in picoseconds: code 0 delay, a quadratic bow and seven bit delays.

    The ramp slows as the switched load grows and the restoring stage bends
    the result, which is smooth in the total load, so one curvature term and
    the bit weights describe every code.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float) * 1e12
    if codes.size != delays.size or codes.size < 10:
        raise BenchError("the DTC law needs at least 10 codes with a delay each, it has %d and %d"
                         % (codes.size, delays.size))
    if not np.all(np.isfinite(delays)):
        raise BenchError("a DTC delay is not a number")
    bits = dtc_bits(codes)
    rows = np.column_stack([np.ones(codes.size), bits])
    if np.linalg.matrix_rank(rows) < 8:
        raise BenchError("the DTC codes do not separate every bit")
    linear, *_ = np.linalg.lstsq(rows, delays, rcond=None)
    parameters = np.r_[linear[0], 0.0, linear[1:]]
    for _ in range(50):
        load = bits @ parameters[2:]
        model = parameters[0] + load + parameters[1] * load * load
        slope = 1.0 + 2.0 * parameters[1] * load
        jacobian = np.column_stack([np.ones(codes.size), load * load, bits * slope[:, None]])
        step, *_ = np.linalg.lstsq(jacobian, delays - model, rcond=None)
        parameters = parameters + step
        if np.all(np.abs(step) < 1e-9):
            break
    return parameters


def dtc_table(delays):
    """Offset, step, full scale and INL against the line through codes 0 and 127, from 128 delays."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != 128 or not np.all(np.isfinite(delays)):
        raise BenchError("the DTC table needs 128 finite delays")
    full_scale = delays[127] - delays[0]
    if not full_scale > 0:
        raise BenchError("the DTC delay does not grow from code 0 to code 127")
    step = full_scale / 127.0
    inl = delays - (delays[0] + step * np.arange(128))
    return dict(offset_s=float(delays[0]), step_s=float(step), full_scale_s=float(full_scale),
                inl_s=[float(value) for value in inl])


# TDC fit

# margins around the offset whose resolution times locate it
RESOLVE_SPAN = 8e-12

# done comes a fixed time after the earlier edge. The grid spans 17 steps
# (over 120 ps), so a done that followed the later edge would spread wider.
DONE_SPREAD_LIMIT = 50e-12


def arbiter_offset(margins, decided, resolve):
    """Margin at which the tap arbiters change their decision.

    The decisions bracket it. Within the bracket it is placed where the
    arbiters take longest to resolve, from a fit of the resolution time
    a + b q - tau ln|m - offset| to the margins near it, because a handful of
    conversions rarely brackets it to better than a few picoseconds.
    """
    lower = float(np.max(margins[~decided])) if np.any(~decided) else -np.inf
    upper = float(np.min(margins[decided])) if np.any(decided) else np.inf
    if not lower < upper or not np.isfinite(upper - lower):
        raise BenchError("the TDC decisions give no common arbiter offset (%.2f to %.2f ps)"
                         % (lower * 1e12, upper * 1e12))
    centre = (lower + upper) / 2
    near = (np.abs(margins - centre) < RESOLVE_SPAN) & np.isfinite(resolve)
    if np.count_nonzero(near & decided) < 3 or np.count_nonzero(near & ~decided) < 3:
        raise BenchError("too few tap decisions within %.0f ps of the arbiter offset"
                         % (RESOLVE_SPAN * 1e12))
    best = None
    for offset in np.linspace(lower, upper, 402)[1:-1]:
        rows = np.column_stack([np.ones(np.count_nonzero(near)), decided[near],
                                np.log(np.abs(margins[near] - offset))])
        coefficients, *_ = np.linalg.lstsq(rows, resolve[near], rcond=None)
        error = float(np.sum((rows @ coefficients - resolve[near]) ** 2))
        if best is None or error < best[0]:
            best = (error, offset, -coefficients[2])
    error, offset, tau = best
    if not tau > 0:
        raise BenchError("the tap arbiters do not slow down near their offset")
    return dict(offset_s=float(offset), bracket_s=[lower, upper], tau_s=float(tau),
                rms_s=float(np.sqrt(error / np.count_nonzero(near))))


def fit_thresholds(conversions):
    """The 16 tap thresholds, from the margins, decisions and resolution times of each conversion.

    A tap decides for the start line when the start edge leads the stop edge
    by more than the arbiter offset, which is common to the taps. Each tap's
    threshold is the interval at which its margin, interpolated between the
    two conversions around it, equals that offset. Both signs are pooled,
    because the lines see the earlier edge whichever input it comes from.
    """
    if len(conversions) < 4:
        raise BenchError("%d TDC conversions, at least 4 needed" % len(conversions))
    try:
        magnitude = np.array([abs(c["interval_s"]) for c in conversions], dtype=float)
        margins = np.array([c["margins_s"] for c in conversions], dtype=float)
        resolve = np.array([c["resolve_s"] for c in conversions], dtype=float)
        decided = np.array([c["q"] for c in conversions], dtype=bool)
        signs = [(bool(c["sign"]), float(c["interval_s"])) for c in conversions]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError("a TDC conversion is incomplete: %s" % error)
    if margins.shape != (len(conversions), 16) or decided.shape != margins.shape \
            or resolve.shape != margins.shape:
        raise BenchError("every TDC conversion needs 16 margins, resolution times and decisions")
    if not np.all(np.isfinite(margins)) or not np.all(np.isfinite(magnitude)):
        raise BenchError("a TDC margin or interval is not a number")

    # sign of each conversion
    for sign, interval in signs:
        if abs(interval) > 1e-12 and sign != (interval > 0):
            raise BenchError("TDC sign is wrong at %.2f ps" % (interval * 1e12))

    # every tap's code must be thermometer
    for c in conversions:
        count = sum(c["q"])
        if list(c["q"]) != [1] * count + [0] * (16 - count):
            raise BenchError("TDC code %s at %.2f ps is not a thermometer code"
                             % ("".join(str(bit) for bit in c["q"]), c["interval_s"] * 1e12))

    arbiter = arbiter_offset(margins, decided, resolve)
    offset = arbiter["offset_s"]

    # threshold of each tap where its margin crosses the offset
    order = np.argsort(magnitude)
    magnitude = magnitude[order]
    margins = margins[order]
    thresholds = []
    for tap in range(16):
        ahead = margins[:, tap] - offset
        crossing = np.nonzero((ahead[:-1] <= 0) & (ahead[1:] > 0))[0]
        if crossing.size != 1:
            raise BenchError("TDC tap %d is not bracketed once by the conversions" % tap)
        k = crossing[0]
        share = -ahead[k] / (ahead[k + 1] - ahead[k])
        thresholds.append(float(magnitude[k] + share * (magnitude[k + 1] - magnitude[k])))
    if np.any(np.diff(thresholds) <= 0):
        raise BenchError("TDC thresholds do not rise from tap to tap: %s ps"
                         % " ".join("%.1f" % (t * 1e12) for t in thresholds))
    return dict(thresholds_s=thresholds, arbiter=arbiter)


# Settling fits

def step_tau(settle, step, tolerance=SETTLE_TOLERANCE):
    """Time constant of a first-order step of this size that settles to the tolerance in this time."""
    if not abs(step) > tolerance or not settle >= 0:
        raise BenchError("a step of %.0f kHz settling in %.2f ns gives no time constant"
                         % (step / 1e3, settle * 1e9))
    return settle / math.log(abs(step) / tolerance)


def powerup_offset(trace, start, floor=1e6):
    """Frequency offset at the start of oscillation and its decay, from an exponential through the trace.

    The trace holds (time from enable, frequency less the final one). Windows
    within floor of the final frequency are left out, because the crossing
    noise weighs more there, and so are the first 2 ns, while the swing is
    still growing.
    """
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 2 or not np.all(np.isfinite(trace)):
        raise BenchError("the power-up trace is missing or garbled")
    late = trace[trace[:, 0] > start + 2e-9]
    if late.size == 0:
        raise BenchError("the power-up trace ends within 2 ns of the start")
    sign = 1.0 if late[0, 1] > 0 else -1.0
    keep = sign * late[:, 1] > floor
    if np.count_nonzero(keep) < 4:
        raise BenchError("the power-up trace holds %d windows beyond %.0f kHz, at least 4 needed"
                         % (np.count_nonzero(keep), floor / 1e3))
    slope, intercept = np.polyfit(late[keep, 0], np.log(sign * late[keep, 1]), 1)
    if not slope < 0:
        raise BenchError("the power-up offset does not decay")
    return float(sign * np.exp(intercept + slope * start)), float(-1.0 / slope)


# Measurement and fit

def measure(corner, cpu):
    """Run the DCO, TDC, DTC and MMD decks at the corner and return what they measured."""
    intervals = tdc_intervals(corner)
    codes = dtc_codes()
    jobs = [dco_job(corner), tdc_job(corner, intervals), dtc_job(corner, codes), mmd_job(corner)]
    texts = lb.run_batch(corner, jobs, cpu, width=PARALLEL_RUNS)
    for name, _ in jobs:
        if name not in texts:
            raise BenchError("%s left no log" % name)

    def raw(name):
        return waveform.read_raw(corner.folder / (name + ".raw"))

    return dict(
        corner=corner.name, vdd=corner.vdd,
        dco=dco_measure(raw("fit_dco")),
        dtc=dict(codes=codes, delays_s=dtc_delays(texts["fit_dtc"], codes)),
        tdc=dict(conversions=tdc_conversions(corner, raw("fit_tdc"), len(intervals))),
        mmd=mmd_delays(corner, raw("fit_mmd")))


def section(measurements, *keys):
    """A nested entry of the measurements, or a BenchError that names it."""
    entry = measurements
    for key in keys:
        try:
            entry = entry[key]
        except (KeyError, IndexError, TypeError):
            raise BenchError("the measurements have no %s" % ".".join(str(k) for k in keys))
    return entry


def number(measurements, *keys):
    value = section(measurements, *keys)
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BenchError("%s is %r, not a number" % (".".join(keys), value))
    if not math.isfinite(value):
        raise BenchError("%s is not finite" % ".".join(keys))
    return value


def finite_mean(values, label):
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("%s holds an entry that is not a number" % label)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("%s is empty or holds a value that is not finite" % label)
    return float(np.mean(values))


def mean_of(measurements, *keys):
    return finite_mean(section(measurements, *keys), ".".join(keys))


def fit_dco(measurements):
    try:
        segments = {s["name"]: s for s in section(measurements, "dco", "segments")}
    except (KeyError, TypeError):
        raise BenchError("a DCO segment of the measurements has no name")

    def point(name):
        if name not in segments:
            raise BenchError("the DCO run has no %s segment" % name)
        return (int(number(segments, name, "coarse")), int(number(segments, name, "fine")),
                number(segments, name, "frequency_hz"))

    # band table from the tank fit, checked on the held-out band
    parameters = fit_tank([point(name) for name in TANK_POINTS])
    errors = [tank_frequency(parameters, c, f) - measured for c, f, measured in map(point, HELD_POINTS)]
    held = worst_error(errors)
    fine0 = [tank_frequency(parameters, c, 0) for c in range(32)]
    fine255 = [tank_frequency(parameters, c, 255) for c in range(32)]
    if abs(held) > HELD_LIMIT:
        raise BenchError("the tank fit misses the held-out band by %.0f kHz" % (held / 1e3))

    # settling, each time constant giving the measured time to 50 kHz
    top = point("coarse")[2]
    fine_settle = number(measurements, "dco", "fine", "settle_s")
    coarse_settle = number(measurements, "dco", "coarse", "settle_s")
    start = number(measurements, "dco", "powerup", "start_s")
    powerup_settle = number(measurements, "dco", "powerup", "settle_s")
    offset, decay = powerup_offset(section(measurements, "dco", "powerup", "trace"), start)
    dco = dict(
        f_min_hz=fine255[31], f_max_hz=fine0[0], band_overlap_pct=band_overlap(fine0, fine255),
        band_fine0_hz=fine0, band_fine255_hz=fine255,
        coarse_settle_s=coarse_settle, fine_settle_s=fine_settle, powerup_settle_s=powerup_settle,
        coarse_tau_s=step_tau(coarse_settle, top - point("bottom_fine")[2]),
        fine_tau_s=step_tau(fine_settle, point("fine")[2] - top),
        powerup_tau_s=step_tau(powerup_settle - start, offset),
        powerup_offset_hz=offset, start_delay_s=start)
    report = dict(held_error_hz=held, bit_weights=bit_weights(parameters), curvature=float(parameters[6]),
                  powerup_decay_s=decay)
    return dco, report


def fit_dtc(measurements):
    count = len(section(measurements, "dtc", "codes"))
    codes = [int(number(measurements, "dtc", "codes", k)) for k in range(count)]
    delays = [number(measurements, "dtc", "delays_s", k) for k in range(len(codes))]
    fitted = [k for k, code in enumerate(codes) if code in DTC_FIT_CODES]
    held = [k for k, code in enumerate(codes) if code in DTC_HELD_CODES]
    if sorted(codes[k] for k in fitted) != sorted(DTC_FIT_CODES) or not held:
        raise BenchError("the DTC run lacks some of the codes that the fit needs")
    law = fit_dtc_law([codes[k] for k in fitted], [delays[k] for k in fitted])
    errors = dtc_model(law, [codes[k] for k in held]) * 1e-12 - np.array([delays[k] for k in held])
    worst = worst_error(errors)
    if abs(worst) > DTC_HELD_LIMIT:
        raise BenchError("the DTC law misses a held-out code by %.3f ps" % (worst * 1e12))
    table = dtc_table(dtc_model(law, np.arange(128)) * 1e-12)
    report = dict(held_error_s=worst, bit_delays_s=[float(b) * 1e-12 for b in law[2:]],
                  bow_per_ps=float(law[1]))
    return table, report


def fit_tdc(measurements):
    conversions = section(measurements, "tdc", "conversions")
    found = fit_thresholds(conversions)
    thresholds = found["thresholds_s"]
    bins = np.diff(np.r_[0.0, thresholds])
    timing = {}
    for key in ("done_delay_s", "done_width_s", "rearm_s"):
        timing[key] = finite_mean([c.get(key) for c in conversions], "the TDC %s" % key)
        if not timing[key] > 0:
            raise BenchError("the TDC %s is not a positive number" % key)
    delays = [float(c["done_delay_s"]) for c in conversions]
    if max(delays) - min(delays) > DONE_SPREAD_LIMIT:
        raise BenchError("done follows the earlier edge by %.1f to %.1f ps, not a fixed time"
                         % (min(delays) * 1e12, max(delays) * 1e12))
    tdc = dict(step_s=(thresholds[-1] - thresholds[0]) / 15.0, largest_bin_s=float(np.max(bins)),
               range_s=thresholds[-1], thresholds_s=thresholds,
               done_delay_s=timing["done_delay_s"], done_width_s=timing["done_width_s"])
    return tdc, timing["rearm_s"], found["arbiter"]


SOURCE = ("measured at %s by model/fit_blocks.py on the cells that signoff simulates (schematics, and "
          "the DTC's netlist extracted from its layout where signoff/eurilo.toml names it). The band "
          "table is a tank "
          "fit (1/f^2 quadratic in the switched load, a coarse load linear in the code plus a part "
          "for each set bit, a fine gain that follows the band) to seven settled codes of one DCO "
          "run, checked on band 12 at fine 0 and 255. Settling times are to 50 kHz after the full "
          "fine step at coarse 0, the step from coarse 31, fine 255 to coarse 0, fine 0, and the "
          "enable of the bias, and each time constant gives that time for its step (for power-up, "
          "from the start of oscillation and its offset then). The DTC delays, from ref_clk to the "
          "DTC output, are a law of per-bit delays with a quadratic bow fitted to 18 codes of one "
          "run, and the INL is against the line through codes 0 and 127. The TDC thresholds come "
          "from the tap margins of nine conversions and the arbiter offset. The PFD reset delay "
          "is its rearm time after the later edge, and the MMD delay runs from clk_div to fb. The "
          "MMD read edge is the planning value.")


def fit(measurements, corner_name):
    """The model's fit of one corner, in the schema of the fits folder."""
    if section(measurements, "corner") != corner_name:
        raise BenchError("the measurements are of corner %s, not %s" % (measurements["corner"], corner_name))
    dco, dco_report = fit_dco(measurements)
    dtc, dtc_report = fit_dtc(measurements)
    tdc, rearm, arbiter = fit_tdc(measurements)
    fb_delay = (mean_of(measurements, "mmd", "rise_s") + mean_of(measurements, "mmd", "fall_s")) / 2
    if not 0 < fb_delay < 1e-9:
        raise BenchError("the MMD fb delay of %.3g s is not plausible" % fb_delay)
    result = dict(corner=corner_name, source=SOURCE % corner_name, dco=dco, dtc=dtc, tdc=tdc,
                  pfd=dict(reset_delay_s=rearm), mmd=dict(read_edge=8, fb_delay_s=fb_delay))
    report = dict(dco=dco_report, dtc=dtc_report, arbiter=arbiter)
    return result, report


def print_fit(result, report):
    dco = result["dco"]
    print("band_table: %.4f to %.4f GHz, least overlap %.1f%%"
          % (dco["f_min_hz"] / 1e9, dco["f_max_hz"] / 1e9, dco["band_overlap_pct"]))
    print("bit weights %s, curvature %.3f" % (" ".join("%.4f" % w for w in report["dco"]["bit_weights"]),
                                            report["dco"]["curvature"]))
    print("held_band_error_khz = %.1f" % (report["dco"]["held_error_hz"] / 1e3))
    print("fine_settle_ns = %.2f\ncoarse_settle_ns = %.2f\npowerup_settle_ns = %.2f"
          % (dco["fine_settle_s"] * 1e9, dco["coarse_settle_s"] * 1e9, dco["powerup_settle_s"] * 1e9))
    print("start_delay_ns = %.2f\npowerup_offset_khz = %.0f"
          % (dco["start_delay_s"] * 1e9, dco["powerup_offset_hz"] / 1e3))
    dtc = result["dtc"]
    print("dtc_step_ps = %.4f\ndtc_offset_ps = %.2f\ndtc_inl_ps = %.3f\ndtc_held_error_ps = %.3f"
          % (dtc["step_s"] * 1e12, dtc["offset_s"] * 1e12, max(map(abs, dtc["inl_s"])) * 1e12,
             report["dtc"]["held_error_s"] * 1e12))
    tdc = result["tdc"]
    print("tdc thresholds %s ps" % " ".join("%.2f" % (t * 1e12) for t in tdc["thresholds_s"]))
    print("arbiter offset %.2f ps (decisions %.2f to %.2f ps)"
          % (report["arbiter"]["offset_s"] * 1e12, report["arbiter"]["bracket_s"][0] * 1e12,
             report["arbiter"]["bracket_s"][1] * 1e12))
    print("tdc_done_delay_ps = %.1f\npfd_reset_delay_ps = %.1f\nmmd_fb_delay_ps = %.1f"
          % (tdc["done_delay_s"] * 1e12, result["pfd"]["reset_delay_s"] * 1e12,
             result["mmd"]["fb_delay_s"] * 1e12))


def main():
    parser = argparse.ArgumentParser(description="Measure the blocks at the signoff corner and fit the model")
    parser.add_argument("--write", type=pathlib.Path, help="write the fit here rather than to stdout")
    parser.add_argument("--measurements", type=pathlib.Path, help="also write the raw measurements here")
    arguments = parser.parse_args()
    started = time.time()
    cpu = {}
    try:
        corner = lb.Corner()
        measurements = measure(corner, cpu)
        if arguments.measurements:
            arguments.measurements.write_text(json.dumps(measurements, indent=1) + "\n")
        result, report = fit(measurements, corner.name)
        print_fit(result, report)
        text = json.dumps(result, indent=2) + "\n"
        if arguments.write:
            arguments.write.write_text(text)
            print("wrote %s" % arguments.write)
        else:
            sys.stdout.write(text)
        return 0
    except (BenchError, waveform.WaveformError, OSError) as error:
        print("block fit failed: %s" % error, file=sys.stderr)
        return 1
    finally:
        print("cpu_seconds = %.1f" % sum(cpu.values()))
        print("wall_seconds = %.1f" % (time.time() - started))


if __name__ == "__main__":
    sys.exit(main())
