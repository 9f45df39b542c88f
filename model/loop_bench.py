#!/usr/bin/env python3
"""Transistor loop bench"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import coefficients  # noqa: E402
import shared_run  # noqa: E402
import waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHARED_RUN = ROOT / "model" / "shared_run.py"
COSIM = ROOT / "build" / "cosim" / "eurilo_loop_cosim.so"

F_REF = 100e6
T_REF = 1.0 / F_REF
NINT = 29
NFRAC = round(0.37 * 65536)
RATIO = NINT + NFRAC / 65536.0
BANDWIDTH = 2e6
ZETA = 1.0
LATENCY = coefficients.LATENCY

# starting guesses for the preset search, refined by measurement
COARSE_GUESS = {"tt": 13, "ss": 10, "ff": 15}

# Settling of the DCO and its bias from the operating point, with the bias
# enabled from the start as in every deck here. Every DCO frequency is read
# after it, and the loop's logic is held in reset until it has passed. A DCO
# that still drifts by more than DRIFT_LIMIT over the window before it stops
# the bench.
DCO_SETTLE = 40e-9
DRIFT_LIMIT = 50e3

# The logic holds the MMD in restart until a first reference edge at this
# time, which every deck with the logic carries, so fb starts from the same
# divider state whatever else the deck holds.
SYNC_RELEASE = 5e-9

# frequency window, about 30 DCO cycles
FREQUENCY_WINDOW = 10e-9

# One time step limit for every run with the DCO, so the preset and the fine
# gain are read with the same integration error as the loop runs them.
MAX_STEP = 6.5e-12

# time step limit of the settling deck, as in the tdc bench, because no DCO
# runs there
SETTLE_MAX_STEP = 20e-12

# KLU cuts the factor and solve time of the loop deck by about three quarters
OPTIONS = ".options klu\n"

# fine codes of the gain runs
FINE_POINTS = (64, 192)

# ngspice processes run at once by the gain runs, one thread each
PARALLEL_RUNS = 3

# settling run at tt, ten-cycle runs elsewhere
SETTLE_CORNERS = ("tt",)
STEP_SETTLE = 45e-12
STEP_SHORT = 40e-12
SETTLE_CYCLES = 32
SHORT_CYCLES = 10

# fb periods from a ratio command to the period that it sets
RATIO_LAG = 0

FINE_BITS = ["fine%d" % k for k in range(7, -1, -1)]
COARSE_BITS = ["coarse%d" % k for k in range(4, -1, -1)]
CODE_BITS = ["code%d" % k for k in range(6, -1, -1)]
RATIO_BITS = ["p%d" % k for k in range(3, -1, -1)]
Q_BITS = ["q%d" % k for k in range(15, -1, -1)]


class BenchError(RuntimeError):
    """A simulation or measurement that could not be completed."""


# Corner and paths

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError("%s is missing" % path)


# ngspice runs

class Run:
    def __init__(self, corner, name, body):
        self.name = name
        self.log = corner.folder / (name + ".log")
        deck = corner.folder / (name + ".sp")
        deck.write_text("Eurilo loop bench %s\n.include %s\n.include %s\n%s%s\n.end\n"
                        % (name, corner.header, corner.netlist, OPTIONS, body))
        print("running %s" % deck.name, flush=True)
        self.handle = open(self.log, "w")
        command = ["ngspice", "-b", str(deck)]
        # run a gain run once for the loop and settle benches of a corner
        if name.startswith("gain_"):
            command = [sys.executable, str(SHARED_RUN), str(deck)]
        self.process = subprocess.Popen(command, cwd=corner.folder, stdout=self.handle,
                                        stderr=subprocess.STDOUT)

    def finish(self, status, usage, cpu):
        """Book the CPU of the reaped process and return its log, or fail."""
        self.handle.close()
        code = os.waitstatus_to_exitcode(status)
        self.process.returncode = code
        cpu[self.name] = usage.ru_utime + usage.ru_stime
        text = self.log.read_text(errors="replace")
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower()]
        if code != 0 or errors:
            raise BenchError("ngspice failed in %s (exit %d): %s; see %s"
                             % (self.name, code, "; ".join(errors[:3]), self.log))
        if shared_run.REUSED in text:
            print("  %s reused the other bench's run" % self.name, flush=True)
        else:
            print("  %s took %.1f s of CPU" % (self.name, cpu[self.name]), flush=True)
        return text


def run_batch(corner, jobs, cpu, width=PARALLEL_RUNS):
    """Run (name, body) decks, at most width at once, and return their logs by name."""
    pending = list(jobs)
    running = {}
    texts = {}
    try:
        while pending or running:
            while pending and len(running) < width:
                name, body = pending.pop(0)
                run = Run(corner, name, body)
                running[run.process.pid] = run
            pid, status, usage = os.wait4(-1, 0)
            run = running.pop(pid, None)
            if run is not None:
                texts[run.name] = run.finish(status, usage, cpu)
    finally:
        for run in running.values():
            run.process.kill()
            run.process.wait()
            run.handle.close()
    return texts


def run_ngspice(corner, name, body, cpu):
    """Run one deck and return its log text."""
    return run_batch(corner, [(name, body)], cpu)[name]


def read_values(text, names, context):
    """Numbers that a deck printed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
        if not found:
            raise BenchError("%s printed no %s" % (context, name))
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError("%s printed %s = %s, not a number" % (context, name, found[-1]))
    return values


# Shared netlist pieces

def supplies():
    return ("vdda vdda 0 {vdd}\n"
            "vddd vddd 0 {vdd}\n")


def logic_buffer(name, node_in, node_out):
    """A kit buffer standing for the logic's output driver."""
    return ("x%s %s vss_d vss_d vddd vddd %s sky130_fd_sc_hd__buf_2\n"
            % (name, node_in, node_out))


def logic_inverter(name, node_in, node_out):
    """A kit inverter standing for the logic's output driver."""
    return ("x%s %s vss_d vss_d vddd vddd %s sky130_fd_sc_hd__inv_2\n"
            % (name, node_in, node_out))


def reference_source(edges, rise=50e-12):
    """A PWL reference with rising edges at the given times, 50% duty."""
    if not edges:
        return "vrefsrc refsrc 0 0\n"
    points = [(0.0, 0.0)]
    for edge in edges:
        points.append((edge, 0.0))
        points.append((edge + rise, 1.0))
        points.append((edge + T_REF / 2, 1.0))
        points.append((edge + T_REF / 2 + rise, 0.0))
    text = " ".join("%.6e %s" % (t, "{vdd}" if level else "0") for t, level in points)
    return "vrefsrc refsrc 0 pwl(%s)\n" % text


def reference_buffer():
    """Two kit inverters give the reference a real source impedance and edge."""
    return ("xref1 refsrc 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2\n"
            "xref2 refb 0 0 vddd vddd ref_clk sky130_fd_sc_hd__inv_4\n")


def oscillator_core(coarse_pins, fine_pins):
    return ("xbias vdda 0 vdda ibias_dco ibias_buf eurilo_bias\n"
            "xcoil ta tb 0 eurilo_coil\n"
            "xdco vdda 0 ta tb ibias_dco %s %s eurilo_dco\n"
            "xbuf vdda 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf\n"
            "cout_p clk_out_p 0 50f\n"
            "cout_n clk_out_n 0 50f\n"
            ".ic v(ta)={vdd/2+0.2} v(tb)={vdd/2-0.2}\n"
            % (" ".join(coarse_pins), " ".join(fine_pins)))


# Gain runs

# Codes of the DTC gain run: alternate 0 and 127 for the step, then a sparse
# table for the behavioural DTC's INL shape
DTC_CODES = [0, 127, 0, 127, 0, 127] + list(range(8, 127, 8))
DTC_CYCLES = 6


def code_level(code, bit):
    return (code >> (len(CODE_BITS) - 1 - CODE_BITS.index(bit))) & 1


def dtc_job(corner):
    """One reference cycle for each code of DTC_CODES."""
    codes = DTC_CODES
    edges = [2e-9 + k * T_REF for k in range(len(codes))]
    body = supplies() + reference_source(edges) + reference_buffer()
    # each code switched on the falling reference edge before its cycle
    for bit in CODE_BITS:
        points = ["0 %s" % ("{vdd}" if code_level(codes[0], bit) else "0")]
        for k in range(1, len(codes)):
            before, after = code_level(codes[k - 1], bit), code_level(codes[k], bit)
            if before == after:
                continue
            t_switch = edges[k] - T_REF / 2
            points.append("%.6e %s" % (t_switch, "{vdd}" if before else "0"))
            points.append("%.6e %s" % (t_switch + 50e-12, "{vdd}" if after else "0"))
        body += "v%s s%s 0 pwl(%s)\n" % (bit, bit, " ".join(points))
        body += logic_buffer("d" + bit, "s" + bit, bit)
    body += "vss_d vss_d 0 0\n"
    body += "xdtc vdda 0 ref_clk %s dtc_out eurilo_dtc\n" % " ".join(CODE_BITS)
    body += "xload dtc_out vdda vdda 0 0 vdda vdda load_q sky130_fd_sc_hd__dfrtp_1\n"
    measures = []
    for k in range(1, len(codes)):
        measures.append("meas tran d%d trig v(ref_clk) val=%.4f rise=%d targ v(dtc_out) val=%.4f rise=%d"
                        % (k, corner.vdd / 2, k + 1, corner.vdd / 2, k + 1))
    body += (".tran 5p %.3e 0 50p\n.control\nset num_threads=1\nrun\n%s\n" % (edges[-1] + 4e-9, "\n".join(measures))
             + "".join('echo "delay_%d = $&d%d"\n' % (k, k) for k in range(1, len(codes)))
             + ".endc\n")
    return "gain_dtc", body


def dtc_result(text):
    """Mean DTC step and the delay at code 0."""
    cycles = DTC_CYCLES
    delays = read_values(text, ["delay_%d" % k for k in range(1, cycles)], "gain_dtc")
    long_delays = [delays["delay_%d" % k] for k in range(1, cycles) if k % 2]
    short_delays = [delays["delay_%d" % k] for k in range(2, cycles) if not k % 2]
    step = (np.mean(long_delays) - np.mean(short_delays)) / 127.0
    if not 1e-12 < step < 20e-12:
        raise BenchError("DTC step of %.3g s is not plausible" % step)
    return step, float(np.mean(short_delays))


def dtc_table(text):
    """Delay above code 0 of every code, interpolated between the measured ones."""
    names = ["delay_%d" % k for k in range(1, len(DTC_CODES))]
    delays = read_values(text, names, "gain_dtc")
    by_code = {}
    for k in range(1, len(DTC_CODES)):
        by_code.setdefault(DTC_CODES[k], []).append(delays["delay_%d" % k])
    codes = sorted(by_code)
    if codes[0] != 0 or codes[-1] != 127:
        raise BenchError("the DTC table needs codes 0 and 127")
    measured = np.array([np.mean(by_code[code]) for code in codes])
    if np.any(np.diff(measured) <= 0):
        raise BenchError("DTC delay does not grow with the code")
    return np.interp(np.arange(128), codes, measured) - measured[0]


TDC_INTERVALS = [30e-12, 90e-12, -30e-12, -90e-12, 60e-12, -60e-12]


def tdc_job(corner):
    """Conversions at known intervals of both signs."""
    intervals = TDC_INTERVALS
    start = 2e-9
    body = supplies() + "vss_d vss_d 0 0\n"
    ref_points = ["0 0"]
    fb_points = ["0 0"]
    for k, interval in enumerate(intervals):
        base = start + k * T_REF
        t_ref = base + max(0.0, -interval)
        t_fb = base + max(0.0, interval)
        for points, edge in ((ref_points, t_ref), (fb_points, t_fb)):
            points.append("%.6e 0" % edge)
            points.append("%.6e {vdd}" % (edge + 50e-12))
            points.append("%.6e {vdd}" % (edge + T_REF / 2))
            points.append("%.6e 0" % (edge + T_REF / 2 + 50e-12))
    body += "vrs rs 0 pwl(%s)\n" % " ".join(ref_points)
    body += "vfs fs 0 pwl(%s)\n" % " ".join(fb_points)
    body += ("xri rs 0 0 vdda vdda rsb sky130_fd_sc_hd__inv_2\n"
             "xro rsb 0 0 vdda vdda ref sky130_fd_sc_hd__inv_2\n"
             "xfi fs 0 0 vdda vdda fsb sky130_fd_sc_hd__inv_2\n"
             "xfo fsb 0 0 vdda vdda fb sky130_fd_sc_hd__inv_2\n"
             "xpfd vdda 0 ref fb up dn eurilo_pfd\n"
             "xtdc vdda 0 up dn %s sign done eurilo_tdc\n" % " ".join(Q_BITS))
    # tap nodes carry less charge than the default tolerance
    body += ".options chgtol=1e-16\n"
    body += ".tran 5p %.3e 0 20p\n.control\nset num_threads=1\nrun\n" % (start + len(intervals) * T_REF)
    for k in range(len(intervals)):
        body += "meas tran tdone%d when v(done)=%.4f rise=%d\n" % (k, corner.vdd / 2, k + 1)
        body += "let when%d = tdone%d + 1n\n" % (k, k)
        count = " + ".join("v(%s)" % bit for bit in Q_BITS)
        body += "let count_all = (%s) / %.4f\n" % (count, corner.vdd)
        body += "meas tran count%d find count_all at=$&when%d\n" % (k, k)
        body += "meas tran sign%d find v(sign) at=$&when%d\n" % (k, k)
        body += 'echo "count_%d = $&count%d"\necho "sign_%d = $&sign%d"\n' % (k, k, k, k)
    body += ".endc\n"
    return "gain_tdc", body


def tdc_result(text, vdd):
    """Mean TDC step from the counts and signs at the known intervals."""
    intervals = TDC_INTERVALS
    names = ["count_%d" % k for k in range(len(intervals))] + ["sign_%d" % k for k in range(len(intervals))]
    values = read_values(text, names, "gain_tdc")
    counts = [values["count_%d" % k] for k in range(len(intervals))]
    signs = [values["sign_%d" % k] > vdd / 2 for k in range(len(intervals))]
    return fit_tdc_step(intervals, counts, signs)


def fit_tdc_step(intervals, counts, signs):
    """TDC step from thermometer counts at known intervals, positive when fb is late."""
    intervals = np.asarray(intervals, dtype=float)
    counts = np.round(np.asarray(counts, dtype=float))
    signs = np.asarray(signs, dtype=bool)
    if not intervals.size == counts.size == signs.size or intervals.size < 2:
        raise BenchError("TDC intervals, counts and signs differ in number")
    wrong = np.nonzero(signs != (intervals > 0))[0]
    if wrong.size:
        raise BenchError("TDC sign is wrong at %s ps"
                         % ", ".join("%.0f" % (intervals[k] * 1e12) for k in wrong))
    slope, _ = np.polyfit(np.abs(intervals), counts, 1)
    if slope <= 0:
        raise BenchError("TDC count does not grow with the interval")
    return 1.0 / slope


def dco_job(corner, coarse, fine):
    """The DCO from the operating point at one coarse and fine code, with the logic held in reset.

    The codes reach the DCO and MMD through the loop deck's own bridges and
    inverters, so the DCO starts up, and fb is timed, exactly as in the loop.
    """
    presets = dict(nint=NINT, nfrac=NFRAC, dtcgain=0, alpha=0, beta=0, fine=fine, coarse=coarse,
                   cancel=0, reset_cycles=100000)
    body, _ = loop_body(corner, presets, [], DCO_SETTLE + FREQUENCY_WINDOW, parts="oscillator")
    name = "gain_dco_c%d_f%d" % (coarse, fine)
    return name, body.replace("write loop.raw", "write %s.raw" % name)


def dco_result(corner, name):
    """Frequency after settling, its drift from the window before, and the fb edges."""
    waves = waveform.read_raw(corner.folder / (name + ".raw"))
    time_axis = waveform.signal(waves, "time")
    swing = waveform.signal(waves, "v(ta)") - waveform.signal(waves, "v(tb)")
    early = waveform.frequency(time_axis, swing, DCO_SETTLE - FREQUENCY_WINDOW, DCO_SETTLE)
    frequency = waveform.frequency(time_axis, swing, DCO_SETTLE, DCO_SETTLE + FREQUENCY_WINDOW)
    check_settled(name, early, frequency)
    fb = waveform.signal(waves, "v(fb)")
    return dict(frequency=frequency, drift=frequency - early, fb=edges_of(corner, waves, "v(fb)"),
                fb_high_at_start=bool(fb[0] > corner.vdd / 2))


def check_settled(name, early, late):
    if abs(late - early) > DRIFT_LIMIT:
        raise BenchError("%s: the DCO moved %.0f kHz between the %.0f ns windows before and after "
                         "%.0f ns, so it has not settled" % (name, (late - early) / 1e3,
                                                              FREQUENCY_WINDOW * 1e9, DCO_SETTLE * 1e9))


def dco_fine_slope(frequencies, fines):
    slope = (frequencies[1] - frequencies[0]) / (fines[1] - fines[0])
    if slope >= 0:
        raise BenchError("fine code does not lower the DCO frequency (%.3g Hz/code)" % slope)
    return slope


def closest_to_middle(candidates):
    """The candidate (distance from mid-scale first) whose fine code is nearest mid-scale."""
    if not candidates:
        raise BenchError("no coarse band was measured")
    return min(candidates, key=lambda candidate: candidate[0])


def dco_jobs(corner, coarse):
    return [dco_job(corner, coarse, fine) for fine in FINE_POINTS]


def find_preset(corner, target, cpu, first=None):
    """Coarse and fine codes that put the DCO at the target frequency.

    first holds the runs at the starting guess when the caller has already
    made them beside the other gain runs.
    """
    coarse = COARSE_GUESS.get(corner.name, 16)
    candidates = []
    for _ in range(4):
        if first is not None:
            runs, first = first, None
        else:
            jobs = dco_jobs(corner, coarse)
            run_batch(corner, jobs, cpu)
            runs = [dco_result(corner, name) for name, _ in jobs]
        frequencies = [run["frequency"] for run in runs]
        slope = dco_fine_slope(frequencies, FINE_POINTS)
        fine = FINE_POINTS[0] + (target - frequencies[0]) / slope
        print("  coarse %d: %.5f and %.5f GHz at fine %d and %d (drift %.0f and %.0f kHz over "
              "the last %.0f ns), fine for target %.1f"
              % (coarse, frequencies[0] / 1e9, frequencies[1] / 1e9, FINE_POINTS[0], FINE_POINTS[1],
                 runs[0]["drift"] / 1e3, runs[1]["drift"] / 1e3, FREQUENCY_WINDOW * 1e9, fine),
              flush=True)
        candidates.append((abs(fine - 128), coarse, fine, -slope, runs))
        if 56 <= fine <= 200:
            break
        # a higher coarse code adds capacitance and lowers the band
        step = 1 if fine > 128 else -1
        if any(c[1] == coarse + step for c in candidates) or not 0 <= coarse + step <= 31:
            break
        coarse += step
    _, coarse, fine, gain, runs = closest_to_middle(candidates)
    if not 8 <= fine <= 247:
        raise BenchError("no coarse band places %.4f GHz inside the fine range" % (target / 1e9))
    return coarse, int(round(fine)), gain, runs


LOOP_PARTS = ("loop", "oscillator", "settle")
OSC_BEHAV = ROOT / "build" / "cosim" / "eurilo_osc_behav.so"

# Reference edges of the placement run, AHEAD of them before the first
# conversion used. The PFD holds dn from the fb edges of the reset hold, so
# it pairs the first reference edge with a stale fb edge and needs the
# second one, within its reset time of fb, to come back in step.
PLACE_EDGES = 7
AHEAD = 2

# The placement run is the whole loop deck, whose fb edges the loop run
# repeats until its first correction, and its measured errors set the
# reference. The DCO run predicts its fb edge to within a DCO period or so,
# because both decks restart the MMD on the same reference edge. A larger
# miss means the decks differ, and the reference would then meet the code
# pipeline a cycle off.
FB_PREDICTION_LIMIT = 0.1 * T_REF

# Agreement of the last two open-loop errors. The first-order error feedback
# of the DTC code moves two conversions apart by less than two DTC steps, and
# the DTC's INL between their codes adds up to twice its peak (1.8, 2.7 and
# 1.4 ps over all codes extracted at tt, ss and ff). With 1.5 steps and no INL
# margin the behavioural placement at ff stopped on errors 7.1 ps (2.04 steps)
# apart. The transient before the DTC follows the modulator moves the error
# by about 126 ps a cycle, far beyond this.
SETTLED_DTC_STEPS = 2.0
SETTLED_INL = 5.5e-12


def settled_limit(dtc_step):
    """Largest difference of the last two open-loop errors of a settled placement."""
    return SETTLED_DTC_STEPS * dtc_step + SETTLED_INL


def osc_block(corner, osc):
    """The DCO, buffer and MMD as one behavioural block, its fb through two kit inverters."""
    arguments = " ".join('"+%s=%.6e"' % item for item in osc.items())
    inputs = RATIO_BITS + COARSE_BITS + FINE_BITS + ["sync"]
    return (".model osc_dac dac_bridge(out_low=0 out_high=%.4f t_rise=30p t_fall=30p)\n" % corner.vdd
            + '.model osc d_cosim simulation="%s" delay=20p irreversible=2 sim_args=[%s]\n'
            % (OSC_BEHAV, arguments)
            + "aosc [%s] [d_fb_osc] osc\n" % " ".join("d_" + b for b in inputs)
            + "afb [d_fb_osc] [fb_osc] osc_dac\n"
            + "xfb1 fb_osc vss_d vss_d vddd vddd fbb sky130_fd_sc_hd__inv_2\n"
            + "xfb2 fbb vss_d vss_d vddd vddd fb sky130_fd_sc_hd__inv_4\n")


def loop_body(corner, presets, edges, stop, parts="loop", osc=None):
    """The loop deck, the part of it for the DCO runs (no DTC or TDC), or the
    settling deck, whose DCO, buffer and MMD are one behavioural block (osc
    holds its fit)."""
    if parts not in LOOP_PARTS:
        raise BenchError("unknown loop deck %s" % parts)
    if edges and edges[0] < SYNC_RELEASE + T_REF:
        raise BenchError("reference edge at %.3f ns falls within the restart cycle" % (edges[0] * 1e9))
    body = supplies() + "vss_d vss_d 0 0\n"
    pins = {bit: "a" + bit for bit in FINE_BITS + COARSE_BITS + CODE_BITS + RATIO_BITS + ["sync"]}
    if parts == "settle":
        body += osc_block(corner, osc)
    else:
        body += oscillator_core([pins[b] for b in COARSE_BITS], [pins[b] for b in FINE_BITS])
        body += "xmmd vdda 0 clk_div %s %s fb eurilo_mmd\n" % (" ".join(pins[b] for b in RATIO_BITS),
                                                            pins["sync"])
    body += reference_source([SYNC_RELEASE] + list(edges)) + reference_buffer()
    if parts == "oscillator":
        # the PFD stays as the load of fb
        body += "xpfd vdda 0 vss_d fb up dn eurilo_pfd\n"
    else:
        body += "xdtc vdda 0 ref_clk %s dtc_out eurilo_dtc\n" % " ".join(pins[b] for b in CODE_BITS)
        body += "xpfd vdda 0 dtc_out fb up dn eurilo_pfd\n"
    tdc_nodes = ["done", "sign"] + Q_BITS
    if parts != "oscillator":
        body += "xtdc vdda 0 up dn %s sign done eurilo_tdc\n" % " ".join(Q_BITS)
        # Hold the PFD in reset and the TDC latches cleared while the operating
        # point is solved. With ref_clk and fb static neither has one DC state,
        # and at ff the gmin stepping ended on their metastable branch.
        body += ".ic v(xpfd.reset_b)=0 %s\n" % " ".join("v(%s)=0" % node for node in ["sign"] + Q_BITS)

    # logic through d_cosim, with kit inverters as its output drivers
    inputs = ["ref_clk", "fb"] + tdc_nodes
    outputs = RATIO_BITS + CODE_BITS + FINE_BITS + COARSE_BITS + ["sync"]
    body += ".model logic_adc adc_bridge(in_low=%.4f in_high=%.4f rise_delay=2p fall_delay=2p)\n" % (
        corner.vdd / 2, corner.vdd / 2)
    body += ".model logic_dac dac_bridge(out_low=%.4f out_high=0 t_rise=30p t_fall=30p)\n" % corner.vdd
    arguments = " ".join('"+%s=%d"' % item for item in presets.items())
    body += ('.model logic d_cosim simulation="%s" delay=20p irreversible=1 sim_args=[%s]\n'
             % (COSIM, arguments))
    # Tie the logic inputs of the blocks left out low. alpha and beta are zero
    # in those runs, so no code reaches the DCO.
    present = ["fb", "ref_clk"] + (tdc_nodes if parts != "oscillator" else [])
    logic_in = [node if node in present else "vss_d" for node in inputs]
    body += "aadc [%s] [%s] logic_adc\n" % (" ".join(logic_in), " ".join("d_" + n for n in inputs))
    body += "alogic [%s] [%s] logic\n" % (" ".join("d_" + n for n in inputs),
                                          " ".join("d_" + n for n in outputs))
    body += "adac [%s] [%s] logic_dac\n" % (" ".join("d_" + n for n in outputs),
                                            " ".join("l_" + n for n in outputs))
    # the bridge drives inverted levels into one kit inverter per output
    for name in outputs:
        body += logic_inverter("o" + name, "l_" + name, pins[name])

    if parts == "oscillator":
        saved = ["v(ta)", "v(tb)", "v(fb)", "v(%s)" % pins["sync"]]
    else:
        saved = ["v(dtc_out)", "v(fb)", "i(vdda)", "v(%s)" % pins["sync"]]
        saved += [] if parts == "settle" else ["v(clk_div)"]
        saved += ["v(%s)" % node for node in tdc_nodes]
        saved += ["v(%s)" % pins[b] for b in FINE_BITS + RATIO_BITS]
    body += ".save %s\n" % " ".join(saved)
    body += ".tran 2p %.4e 0 %.4g\n" % (stop, SETTLE_MAX_STEP if parts == "settle" else MAX_STEP)
    body += ".control\nset num_threads=1\nrun\nwrite loop.raw %s\n.endc\n" % " ".join(saved)
    return body, pins


def run_loop(corner, name, presets, edges, stop, cpu, parts="loop", osc=None):
    body, pins = loop_body(corner, presets, edges, stop, parts, osc)
    body = body.replace("write loop.raw", "write %s.raw" % name)
    run_ngspice(corner, name, body, cpu)
    return waveform.read_raw(corner.folder / (name + ".raw")), pins


# Behavioural loop: the model's ngspice engine

BEHAV_BLOCKS = ROOT / "build" / "cosim" / "eurilo_blocks_behav.so"
DCO_OSDI = ROOT / "build" / "osdi" / "eurilo_dco_behav.osdi"

# behavioural PFD reset path and TDC done delay (ps); the logic reads the
# conversion at the next fb edge, so neither moves the loop
BEHAV_PFD_RESET = 150.0
BEHAV_TDC_DONE = 2000.0


def behav_body(corner, fit, presets, edges, stop, name):
    """The loop deck with a Verilog-A DCO and behavioural dividers, DTC, PFD and TDC around the same logic.

    fit holds the gains of this corner: the DCO frequency at the preset codes
    and its fine gain, the DTC delay at code 0 and its delay table, the TDC step.
    Node names follow the transistor deck, so the same measurements read it.
    """
    pins = {bit: "a" + bit for bit in FINE_BITS + COARSE_BITS + CODE_BITS + RATIO_BITS + ["sync"]}
    reference = [SYNC_RELEASE] + list(edges)
    if any(later <= earlier for earlier, later in zip(reference, reference[1:])):
        raise BenchError("behavioural reference edges out of order")
    (corner.folder / (name + "_ref.txt")).write_text("".join("%.4f\n" % (t * 1e12) for t in reference))
    (corner.folder / (name + "_dtc.txt")).write_text("".join("%.4f\n" % (d * 1e12) for d in fit["dtc_table"]))

    # the DCO's frequency falls by k_fine a fine code and holds at the preset
    f_top = fit["frequency"] + fit["k_fine"] * presets["fine"]
    body = (".model dco_model eurilo_dco_behav f_top=%.6e k_coarse=0 k_fine=%.6e vdd=%.4f\n"
            % (f_top, fit["k_fine"], corner.vdd))
    body += ".model clock_adc adc_bridge(in_low=%.4f in_high=%.4f rise_delay=2p fall_delay=2p)\n" % (
        corner.vdd / 2, corner.vdd / 2)
    body += ".model probe_dac dac_bridge(out_low=0 out_high=%.4f t_rise=10p t_fall=10p)\n" % corner.vdd
    blocks_args = {"ref_period": T_REF * 1e12, "ref_file": name + "_ref.txt",
                   "dtc_offset": fit["dtc_delay0"] * 1e12, "dtc_lsb": fit["dtc_step"] * 1e12,
                   "dtc_table": name + "_dtc.txt", "tdc_step": fit["tdc_step"] * 1e12,
                   "tdc_done": BEHAV_TDC_DONE, "pfd_reset": BEHAV_PFD_RESET}
    # ngspice reads name=word as a parameter, so file names follow a colon
    body += ('.model blocks d_cosim simulation="%s" delay=20p irreversible=1 sim_args=[%s]\n'
             % (BEHAV_BLOCKS, " ".join('"+%s:%s"' % item if isinstance(item[1], str) else '"+%s=%.4f"' % item
                                      for item in blocks_args.items())))
    arguments = " ".join('"+%s=%d"' % item for item in presets.items())
    body += ('.model logic d_cosim simulation="%s" delay=20p irreversible=2 sim_args=[%s]\n'
             % (COSIM, arguments))

    # DCO and its clock into the dividers
    code_pins = [pins[b] for b in COARSE_BITS + FINE_BITS]
    body += "acodes [%s] [%s] probe_dac\n" % (" ".join("d_" + b for b in COARSE_BITS + FINE_BITS),
                                              " ".join(code_pins))
    body += "ndco clk_div clk_divb %s dco_model\n" % " ".join(code_pins)
    body += "aclock [clk_div] [d_dco_clk] clock_adc\n"

    # dividers, DTC, PFD and TDC, then the logic
    to_blocks = ["d_dco_clk"] + ["d_" + b for b in RATIO_BITS + CODE_BITS + ["sync"]]
    from_blocks = ["d_ref_clk", "d_fb", "d_done", "d_sign"] + ["d_" + b for b in Q_BITS] + ["d_dtc_out"]
    body += "ablocks [%s] [%s] blocks\n" % (" ".join(to_blocks), " ".join(from_blocks))
    outputs = RATIO_BITS + CODE_BITS + FINE_BITS + COARSE_BITS + ["sync"]
    body += "alogic [%s] [%s] logic\n" % (" ".join(from_blocks[:-1]), " ".join("d_" + b for b in outputs))

    # analog copies for the measurements
    probed = ["dtc_out", "fb", "done", "sign"] + Q_BITS
    body += "aprobe [%s] [%s] probe_dac\n" % (" ".join("d_" + n for n in probed + RATIO_BITS),
                                              " ".join(probed + [pins[b] for b in RATIO_BITS]))
    saved = ["v(%s)" % n for n in ["clk_div"] + probed] + ["v(%s)" % pins[b] for b in FINE_BITS + RATIO_BITS]
    body += ".control\nset num_threads=1\npre_osdi %s\nsave %s\ntran 2p %.4e 0 20p uic\nwrite %s.raw %s\n.endc\n" % (
        DCO_OSDI, " ".join(saved), stop, name, " ".join(saved))
    return body, pins


def run_behav(corner, name, fit, presets, edges, stop, cpu):
    body, pins = behav_body(corner, fit, presets, edges, stop, name)
    run_ngspice(corner, name, body, cpu)
    return waveform.read_raw(corner.folder / (name + ".raw")), pins


def behav_response(corner, fit, presets, step, count, cpu):
    """Phase errors of the behavioural loop from the same presets and initial error.

    A first run with only the restart edge times fb. A second run with alpha
    and beta at zero measures the open-loop errors on a reference placed on
    the fb edge of the first conversion, and the closed-loop run takes the
    reference shifted by them, as the transistor runs do.
    """
    open_loop = dict(presets, alpha=0, beta=0)
    first = first_loop_edge(presets["reset_cycles"], False)
    stop = SYNC_RELEASE + (first + 3) * T_REF * 1.2
    waves, _ = run_behav(corner, "behav_fb", fit, open_loop, [], stop, cpu)
    fb_edges = edges_of(corner, waves, "v(fb)")
    if waveform.signal(waves, "v(fb)")[0] > corner.vdd / 2 or fb_edges.size <= first:
        raise BenchError("the behavioural fb run gave %d edges, %d needed" % (fb_edges.size, first + 1))
    anchor = float(fb_edges[first])
    edges = reference_edges(anchor, fit["dtc_delay0"] + 64 * fit["dtc_step"], PLACE_EDGES)
    waves, _ = run_behav(corner, "behav_place", fit, open_loop, edges, edges[-1] + 4e-9, cpu)
    placed, errors = open_loop_errors(corner, waves, anchor - (AHEAD + 0.5) * T_REF, PLACE_EDGES)
    shifts = reference_shifts(errors, step, settled=settled_limit(fit["dtc_step"]))
    edges = shifted_edges(edges[0], count + AHEAD, shifts, ahead=0)
    waves, pins = run_behav(corner, "behav_loop", fit, presets, edges, edges[-1] + 2e-9, cpu)
    return conversions(corner, waves, pins, placed[AHEAD] - T_REF / 2)


def step_error(transistor, model, step):
    """Largest difference of two phase-error responses, as a share of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    count = min(transistor.size, model.size)
    if count < 4 or not step:
        raise BenchError("too few conversions (%d) to compare the responses" % count)
    return float(np.max(np.abs(transistor[:count] - model[:count])) / abs(step))


# Measurements of a loop run

def edges_of(corner, waves, name):
    time_axis = waveform.signal(waves, "time")
    return waveform.crossings(time_axis, waveform.signal(waves, name), corner.vdd / 2)


def conversions(corner, waves, pins, after, least=4):
    """Per fb edge: analog phase error, TDC code, fine code and divider period."""
    time_axis = waveform.signal(waves, "time")
    half = corner.vdd / 2
    ref_edges = edges_of(corner, waves, "v(dtc_out)")
    fb_edges = edges_of(corner, waves, "v(fb)")
    clock_edges = edges_of(corner, waves, "v(clk_div)") if "v(clk_div)" in waves else None
    done_edges = edges_of(corner, waves, "v(done)")
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size < least or ref_edges.size < least:
        raise BenchError("too few fb (%d) or reference (%d) edges after %.1f ns"
                         % (fb_edges.size, ref_edges.size, after * 1e9))

    # phase error of each fb edge against the DTC output, positive when fb is late
    fb_edges, errors, unpaired = waveform.pair_errors(ref_edges, fb_edges, T_REF / 2)
    if unpaired:
        raise BenchError("%d fb edges have no reference edge within half a cycle" % unpaired)

    # conversion that follows each fb edge, read 1 ns after done
    slot = np.searchsorted(done_edges, fb_edges)
    has_done = slot < done_edges.size
    codes = np.zeros(fb_edges.size, dtype=int)
    for index in np.nonzero(has_done)[0]:
        when = done_edges[slot[index]]
        if when - fb_edges[index] > T_REF / 2 or when + 1e-9 > time_axis[-1]:
            has_done[index] = False
            continue
        count = sum(np.interp(when + 1e-9, time_axis, waveform.signal(waves, "v(%s)" % bit)) > half
                    for bit in Q_BITS)
        sign = np.interp(when + 1e-9, time_axis, waveform.signal(waves, "v(sign)")) > half
        codes[index] = (2 * int(count) + 1) * (1 if sign else -1)

    # DCO periods in each fb period, and the ratio commanded just after its start
    periods = None if clock_edges is None else waveform.edges_between(clock_edges, fb_edges[:-1], fb_edges[1:])
    commanded = waveform.bus_value(waves, fb_edges[:-1] + 2e-9,
                                   ["v(%s)" % pins[b] for b in RATIO_BITS], half) + 16

    # fine code in force after each fb edge
    fine = waveform.bus_value(waves, np.minimum(fb_edges + 2e-9, time_axis[-1]),
                              ["v(%s)" % pins[b] for b in FINE_BITS], half)
    return dict(fb=fb_edges, errors=errors, codes=codes, has_done=has_done,
                periods=periods, commanded=commanded, fine=fine)


def ratio_errors(result):
    """Divider periods that differ from the ratio commanded just after the fb edge that starts them."""
    lag = RATIO_LAG
    commanded = result["commanded"][:len(result["commanded"]) - lag]
    measured = result["periods"][lag:]
    return int(np.count_nonzero(commanded != measured)), int(measured.size)


def proportional_steps(result, presets, latency=LATENCY):
    """Proportional part of the fine-code step that each conversion made, recovered from the codes.

    The fine code after conversion k is F[k] = I[k] - alpha e[k] with
    I[k] = I[k-1] - beta e[k-1], and it is in force from fb edge k + latency
    on. The proportional part is therefore
    -alpha e[k] = F[k] - F[k-1] + (beta - alpha) e[k-1]. The first
    conversion and the last latency ones have no step and read NaN.
    """
    coefficients.require_latency(latency)
    if latency < 1:
        raise BenchError("the fine code cannot move before its conversion (latency %d)" % latency)
    alpha = presets["alpha"] / 512.0
    beta = presets["beta"] / 8192.0
    codes = np.asarray(result["codes"], dtype=float)
    fine = np.asarray(result["fine"], dtype=float)
    if fine.size != codes.size:
        raise BenchError("%d fine codes for %d conversions" % (fine.size, codes.size))
    steps = np.full(codes.size, np.nan)
    for k in range(1, codes.size - latency):
        steps[k] = fine[k + latency] - fine[k + latency - 1] + (beta - alpha) * codes[k - 1]
    return steps


def sign_errors(result, presets, tdc_step, k_fine_sign, latency=LATENCY):
    """Conversions beyond two TDC steps whose proportional correction has the wrong sign.

    The DCO's measured tuning sign gives the direction of the frequency step
    that the recovered proportional part makes.
    """
    errors = result["errors"]
    steps = proportional_steps(result, presets, latency)
    checked = 0
    wrong = 0
    for k in np.nonzero(np.isfinite(steps))[0]:
        if not (result["has_done"][k] and result["has_done"][k - 1]):
            continue
        if abs(errors[k]) < 2 * tdc_step:
            continue
        checked += 1
        if k_fine_sign * steps[k] * errors[k] <= 0:
            wrong += 1
    return wrong, checked


def code_misses(result, tdc_step):
    """Conversions whose TDC code is more than one count or the sign away from the analog error."""
    errors = result["errors"]
    codes = result["codes"]
    expected = np.floor(np.abs(errors) / tdc_step)
    count = (np.abs(codes) - 1) // 2
    wrong_count = np.abs(count - np.minimum(expected, 16)) > 1
    wrong_sign = (np.abs(errors) > tdc_step) & (np.sign(codes) != np.sign(errors))
    misses = (wrong_count | wrong_sign) & result["has_done"]
    return int(np.count_nonzero(misses)), int(np.count_nonzero(result["has_done"]))


def locked_run(result, tdc_step):
    """Cycles at the end whose code is within one count and whose error is within two steps."""
    flags = (np.abs(result["codes"]) <= 3) & (np.abs(result["errors"]) <= 2 * tdc_step) \
        & result["has_done"]
    flags = flags[:-1] if not result["has_done"][-1] else flags
    return waveform.trailing_run(flags), flags


def hold_cycles(settle, fb_period):
    """fb edges for which the logic is held in reset, so that its first conversion follows the settling."""
    if not settle >= 0 or not fb_period > 0:
        raise BenchError("settling time %.3g s or fb period %.3g s is not usable" % (settle, fb_period))
    return int(math.ceil(settle / fb_period)) + 3


def first_loop_edge(hold, fb_high_at_start):
    """Index among the rising crossings of fb of the edge whose conversion the loop applies first.

    The logic counts a rising edge at time zero when fb starts high, so it
    leaves reset one crossing early then. The conversion paired with the edge
    at which it leaves reset is the first one registered.
    """
    index = hold - 1 - int(bool(fb_high_at_start))
    if index < 2:
        raise BenchError("a hold of %d fb edges leaves no conversion ahead of the first one used" % hold)
    return index


def predict_fb(fb_edges, index, scale, period):
    """Time of fb edge index when the DCO runs scale times slower than in the run that gave fb_edges.

    Edges past the run's last one are extended at period, which is the fb period at the new frequency.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2 or np.any(np.diff(fb_edges) <= 0):
        raise BenchError("fb edges from the DCO run are too few or out of order")
    if not 0.5 < scale < 2 or not period > 0:
        raise BenchError("fb scale %.4g or period %.4g s is not plausible" % (scale, period))
    if index < fb_edges.size:
        return float(fb_edges[index] * scale)
    return float(fb_edges[-1] * scale + (index - fb_edges.size + 1) * period)


def reference_edges(anchor, lead, count, ahead=2):
    """Reference edges that put the DTC output lead ahead of fb, from ahead cycles before the anchor."""
    return [anchor - lead + (k - ahead) * T_REF for k in range(count)]


def reference_shifts(errors, wanted, settled=2e-12):
    """Shift of each reference edge, from the first conversion that the loop applies, for the wanted error.

    The error is fb minus the DTC output, so a later reference lowers it. The
    DTC code is 0 while the logic is in reset and only follows the modulator
    from the third conversion after it, so the first errors differ, and each
    of those edges takes its own shift. Every later edge takes the last
    shift, so the last two errors must agree.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError("too few open-loop errors to place the reference")
    if abs(errors[-1] - errors[-2]) > settled:
        raise BenchError("open-loop errors %s ps have not settled"
                         % " ".join("%.1f" % (e * 1e12) for e in errors))
    return errors - wanted


def shifted_edges(first, count, shifts, ahead=2):
    """Reference edges a period apart from first, each moved by the shift of its conversion."""
    last = len(shifts) - 1
    return [first + k * T_REF + shifts[min(max(k - ahead, 0), last)] for k in range(count)]


def open_loop_errors(corner, waves, after, count=None):
    """fb edges after a time and their errors against the DTC output, positive when fb is late.

    With count, exactly that many edges must be found.
    """
    ref_edges = edges_of(corner, waves, "v(dtc_out)")
    fb_edges = edges_of(corner, waves, "v(fb)")
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size < 2 or ref_edges.size < 2:
        raise BenchError("too few fb (%d) or reference (%d) edges after %.1f ns"
                         % (fb_edges.size, ref_edges.size, after * 1e9))
    fb_edges, errors, unpaired = waveform.pair_errors(ref_edges, fb_edges, T_REF / 2)
    if unpaired or fb_edges.size < 2:
        raise BenchError("%d fb edges have no reference edge within half a cycle" % unpaired)
    if count is not None and fb_edges.size != count:
        raise BenchError("%d fb edges paired after %.1f ns, %d expected" % (fb_edges.size, after * 1e9, count))
    return fb_edges, errors


def place_reference(corner, presets, anchor, fb_high_at_start, dtc_delay0, dtc_step, step, cpu,
                    parts="loop", osc=None):
    """Reference edges that put the first closed-loop conversion at the wanted error.

    The fb edges do not depend on the reference while the logic is held in
    reset, so anchor, the predicted time of the fb edge of the first
    conversion, picks the fb edge. A run of the deck with alpha and beta at
    zero then measures the open-loop error, and the reference is shifted by
    the difference.
    """
    first = first_loop_edge(presets["reset_cycles"], fb_high_at_start)
    edges = reference_edges(anchor, dtc_delay0 + 64 * dtc_step, PLACE_EDGES)

    # phase error of the open loop on that reference
    open_loop = dict(presets, alpha=0, beta=0)
    waves, _ = run_loop(corner, "place_ref", open_loop, edges, edges[-1] + 4e-9, cpu, parts, osc)
    fb_high = waveform.signal(waves, "v(fb)")[0] > corner.vdd / 2
    if fb_high != fb_high_at_start:
        raise BenchError("fb starts %s in the placement run, %s predicted"
                         % ("high" if fb_high else "low", "high" if fb_high_at_start else "low"))
    fb_edges, errors = open_loop_errors(corner, waves, anchor - (AHEAD + 0.5) * T_REF, PLACE_EDGES)
    if abs(fb_edges[AHEAD] - anchor) > FB_PREDICTION_LIMIT:
        raise BenchError("fb edge %d at %.3f ns, %.3f ns predicted"
                         % (first, fb_edges[AHEAD] * 1e9, anchor * 1e9))
    print("  fb edge %d at %.4f ns, predicted %.4f ns" % (first, fb_edges[AHEAD] * 1e9, anchor * 1e9))
    print("  open-loop errors %s ps" % " ".join("%.1f" % (e * 1e12) for e in errors), flush=True)
    # The error feedback of the DTC code and its INL keep the last two errors
    # apart by up to settled_limit (25 ps at ss)
    shifts = reference_shifts(errors, step, settled=settled_limit(dtc_step))
    return edges[0], shifts, float(fb_edges[AHEAD])


# fb delay of the behavioural dividers through their bridge and inverters,
# only to predict the fb edge within the placement check
OSC_FB_DELAY = 0.2e-9

# fb edges held in reset in the settling deck, whose behavioural DCO needs
# no settling wait
SETTLE_HOLD = 5

# initial error of the settling run, in TDC steps, and its length
SETTLE_STEP_TDC = 5.25
SETTLE_RUN_CYCLES = 40


def loop_coefficients(tdc_step, k_fine):
    """Alpha, beta and their latency scale at this corner's measured TDC step and fine gain."""
    return coefficients.scaled_coefficients(F_REF, tdc_step, k_fine, RATIO, BANDWIDTH, ZETA, LATENCY)


def gain_runs(corner, cpu):
    """DTC, TDC and DCO gains of this corner, the preset codes and the loop coefficients."""
    target = RATIO * F_REF
    guess = dco_jobs(corner, COARSE_GUESS.get(corner.name, 16))
    texts = run_batch(corner, guess + [tdc_job(corner), dtc_job(corner)], cpu)
    dtc_step, dtc_delay0 = dtc_result(texts["gain_dtc"])
    tdc_step = tdc_result(texts["gain_tdc"], corner.vdd)
    first = [dco_result(corner, name) for name, _ in guess]
    coarse, fine, k_fine, dco_runs = find_preset(corner, target, cpu, first)
    alpha, beta, scale = loop_coefficients(tdc_step, k_fine)
    alpha_word, beta_word = coefficients.quantize(alpha, beta)
    gain_word = int(round(256 / (target * dtc_step)))
    print("dtc_step_ps = %.4f" % (dtc_step * 1e12))
    print("tdc_step_ps = %.4f" % (tdc_step * 1e12))
    print("k_fine_khz = %.3f" % (k_fine / 1e3))
    print("latency_scale = %.5f" % scale)
    print("alpha = %.4f\nbeta = %.5f\ndtc_gain_word = %d\ncoarse_preset = %d\nfine_preset = %d"
          % (alpha, beta, gain_word, coarse, fine), flush=True)
    nearest = int(abs(fine - FINE_POINTS[1]) < abs(fine - FINE_POINTS[0]))
    dco_run = dco_runs[nearest]
    return dict(dtc_step=dtc_step, dtc_delay0=dtc_delay0, dtc_table=dtc_table(texts["gain_dtc"]),
                tdc_step=tdc_step, k_fine=k_fine, coarse=coarse, fine=fine, dco_run=dco_run,
                f_preset=dco_run["frequency"] - k_fine * (fine - FINE_POINTS[nearest]),
                words=dict(nint=NINT, nfrac=NFRAC, dtcgain=gain_word, alpha=alpha_word,
                           beta=beta_word, fine=fine, coarse=coarse, cancel=1))


def print_response(result, prefix=""):
    print("  %serrors %s ps" % (prefix, " ".join("%.0f" % (e * 1e12) for e in result["errors"])))
    print("  %scodes %s" % (prefix, " ".join("%d" % c for c in result["codes"])))
    print("  %sfine %s" % (prefix, " ".join("%d" % f for f in result["fine"])), flush=True)


def print_lock(result, tdc_step):
    """Cycles held in lock at the end, and the rms code and error over them."""
    locked, flags = locked_run(result, tdc_step)
    misses, converted = code_misses(result, tdc_step)
    print("  %d of %d TDC codes disagree with the analog error by more than one count or in sign"
          % (misses, converted))
    print("initial_error_ps = %.2f" % (result["errors"][0] * 1e12))
    in_lock = slice(len(flags) - locked, len(flags)) if locked else slice(-10, None)
    print("tdc_rms_halfsteps = %.3f" % np.sqrt(np.mean(result["codes"][in_lock] ** 2.0)))
    print("phase_rms_ps = %.3f" % (np.sqrt(np.mean(result["errors"][in_lock] ** 2.0)) * 1e12))
    return locked


def transistor_loop(corner, gains, cpu):
    """The whole transistor loop from a phase step, and the behavioural loop beside it."""
    f_preset = gains["f_preset"]
    dco_run = gains["dco_run"]
    # hold the logic in reset until the DCO has settled
    hold = hold_cycles(DCO_SETTLE - SYNC_RELEASE, NINT / f_preset)
    presets = dict(gains["words"], reset_cycles=hold)

    # reference placed for the wanted initial error
    settle = corner.name in SETTLE_CORNERS
    step = STEP_SETTLE if settle else STEP_SHORT
    cycles = SETTLE_CYCLES if settle else SHORT_CYCLES
    scale = dco_run["frequency"] / f_preset
    index = first_loop_edge(hold, dco_run["fb_high_at_start"])
    anchor = predict_fb(dco_run["fb"], index, scale, NINT / (RATIO * F_REF) * scale)
    first, shifts, start = place_reference(corner, presets, anchor, dco_run["fb_high_at_start"],
                                           gains["dtc_delay0"], gains["dtc_step"], step, cpu)
    edges = shifted_edges(first, cycles + AHEAD, shifts, ahead=0)

    # behavioural loop at this corner's gains, from the same presets and error
    fit = dict(frequency=f_preset, k_fine=gains["k_fine"], dtc_delay0=gains["dtc_delay0"],
               dtc_step=gains["dtc_step"], dtc_table=gains["dtc_table"], tdc_step=gains["tdc_step"])
    model = behav_response(corner, fit, presets, step, cycles, cpu)
    print_response(model, "model ")

    # closed loop
    waves, pins = run_loop(corner, "loop", presets, edges, edges[-1] + 2e-9, cpu)
    result = conversions(corner, waves, pins, start - T_REF / 2)
    print_response(result)

    print("step_error_pct = %.2f" % (100 * step_error(result["errors"], model["errors"], step)))
    wrong_ratio, periods = ratio_errors(result)
    wrong_sign, checked = sign_errors(result, presets, gains["tdc_step"], -1.0)
    locked = print_lock(result, gains["tdc_step"])
    print("ratio_errors = %d" % wrong_ratio)
    print("ratio_periods_checked = %d" % periods)
    print("sign_errors = %d" % wrong_sign)
    print("sign_cycles_checked = %d" % checked)
    if checked == 0:
        raise BenchError("no conversion was beyond two TDC steps, so no sign was checked")
    if settle:
        print("locked_cycles = %d" % locked)

    # power of the analog supply over the last cycles
    time_axis = waveform.signal(waves, "time")
    window = min(20, cycles - 2) * T_REF
    power = waveform.mean_power(time_axis, waveform.signal(waves, "i(vdda)"), corner.vdd,
                                time_axis[-1] - window, time_axis[-1])
    print("power_mw = %.3f" % (power * 1e3))


def settling_loop(corner, gains, cpu):
    """The DTC, PFD and TDC on transistors around the behavioural DCO and dividers, from a phase step."""
    osc = dict(frequency=gains["f_preset"], fine_preset=gains["fine"], coarse_preset=gains["coarse"],
               fine_gain=gains["k_fine"], coarse_gain=0.0, mmd_delay=60.0)
    presets = dict(gains["words"], reset_cycles=SETTLE_HOLD)
    step = SETTLE_STEP_TDC * gains["tdc_step"]

    # the behavioural fb starts low and counts NINT periods from the restart
    index = first_loop_edge(SETTLE_HOLD, False)
    anchor = SYNC_RELEASE + OSC_FB_DELAY + (index + 1) * NINT / gains["f_preset"]
    first, shifts, start = place_reference(corner, presets, anchor, False, gains["dtc_delay0"],
                                           gains["dtc_step"], step, cpu, "settle", osc)
    edges = shifted_edges(first, SETTLE_RUN_CYCLES + AHEAD, shifts, ahead=0)

    waves, pins = run_loop(corner, "settle", presets, edges, edges[-1] + 2e-9, cpu, "settle", osc)
    result = conversions(corner, waves, pins, start - T_REF / 2)
    print_response(result)
    wrong_sign, checked = sign_errors(result, presets, gains["tdc_step"], -1.0)
    locked = print_lock(result, gains["tdc_step"])
    print("sign_errors = %d" % wrong_sign)
    print("sign_cycles_checked = %d" % checked)
    print("locked_cycles = %d" % locked)


def main(argv):
    started = time.time()
    cpu = {}
    try:
        if argv not in ([], ["--settle"]):
            raise BenchError("usage: loop_bench.py [--settle]")
        corner = Corner()
        for library in (COSIM, BEHAV_BLOCKS, OSC_BEHAV, DCO_OSDI):
            if not library.is_file():
                raise BenchError("%s is missing; run make cosim osdi" % library)
        gains = gain_runs(corner, cpu)
        if argv:
            settling_loop(corner, gains, cpu)
        else:
            transistor_loop(corner, gains, cpu)
        return 0
    except (BenchError, waveform.WaveformError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        return 1
    finally:
        print("cpu_seconds = %.1f" % sum(cpu.values()))
        print("wall_seconds = %.1f" % (time.time() - started))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
