#!/usr/bin/env python3
"""Transistor loop bench

Run by signoff as the command bench loop, once for each corner.  Every analog
block is the transistor cell that signoff passes in $SIGNOFF_NETLIST, and the
loop logic is the RTL through d_cosim.  The bench measures the few gains it
needs, presets the codes, and runs the whole loop from a phase error.
"""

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
import waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "eurilo_loop_cosim.so"

F_REF = 100e6
T_REF = 1.0 / F_REF
NINT = 29
NFRAC = round(0.37 * 65536)
RATIO = NINT + NFRAC / 65536.0
BANDWIDTH = 2e6
ZETA = 1.0

# starting guesses for the preset search, refined by measurement
COARSE_GUESS = {"tt": 12, "ss": 9, "ff": 15}

# settling run at tt, ten-cycle runs elsewhere
SETTLE_CORNERS = ("tt",)
STEP_SETTLE = 45e-12
STEP_SHORT = 40e-12
SETTLE_CYCLES = 35
SHORT_CYCLES = 12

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

def run_ngspice(corner, name, body, cpu):
    """Write a deck, run ngspice in batch mode and return its log text."""
    deck = corner.folder / (name + ".sp")
    log = corner.folder / (name + ".log")
    deck.write_text("Eurilo loop bench %s\n.include %s\n.include %s\n%s\n.end\n"
                    % (name, corner.header, corner.netlist, body))
    print("running %s" % deck.name, flush=True)
    before = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = os.times()
    cpu[name] = (after.children_user + after.children_system
                 - before.children_user - before.children_system)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError("ngspice failed in %s (exit %d): %s; see %s"
                         % (name, result.returncode, "; ".join(errors[:3]), log))
    print("  %s took %.1f s of CPU" % (name, cpu[name]), flush=True)
    return text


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

def measure_dtc_step(corner, cpu):
    """Mean DTC step from alternate cycles at code 0 and code 127."""
    cycles = 6
    edges = [2e-9 + k * T_REF for k in range(cycles)]
    body = supplies() + reference_source(edges) + reference_buffer()
    # code 127 on odd cycles, switched on the falling reference edge
    for bit in CODE_BITS:
        points = ["0 0"]
        for k in range(cycles):
            level = "{vdd}" if k % 2 else "0"
            t_switch = edges[k] - T_REF / 2 if k else 0.0
            if k:
                points.append("%.6e %s" % (t_switch, "0" if level != "0" else "{vdd}"))
                points.append("%.6e %s" % (t_switch + 50e-12, level))
        body += "v%s s%s 0 pwl(%s)\n" % (bit, bit, " ".join(points))
        body += logic_buffer("d" + bit, "s" + bit, bit)
    body += "vss_d vss_d 0 0\n"
    body += "xdtc vdda 0 ref_clk %s dtc_out eurilo_dtc\n" % " ".join(CODE_BITS)
    body += "xload dtc_out vdda vdda 0 0 vdda vdda load_q sky130_fd_sc_hd__dfrtp_1\n"
    measures = []
    for k in range(1, cycles):
        measures.append("meas tran d%d trig v(ref_clk) val=%.4f rise=%d targ v(dtc_out) val=%.4f rise=%d"
                        % (k, corner.vdd / 2, k + 1, corner.vdd / 2, k + 1))
    body += (".tran 5p %.3e 0 50p\n.control\nset num_threads=1\nrun\n%s\n" % (edges[-1] + 4e-9, "\n".join(measures))
             + "".join('echo "delay_%d = $&d%d"\n' % (k, k) for k in range(1, cycles))
             + ".endc\n")
    text = run_ngspice(corner, "gain_dtc", body, cpu)
    delays = read_values(text, ["delay_%d" % k for k in range(1, cycles)], "gain_dtc")
    long_delays = [delays["delay_%d" % k] for k in range(1, cycles) if k % 2]
    short_delays = [delays["delay_%d" % k] for k in range(2, cycles) if not k % 2]
    step = (np.mean(long_delays) - np.mean(short_delays)) / 127.0
    if not 1e-12 < step < 20e-12:
        raise BenchError("DTC step of %.3g s is not plausible" % step)
    return step, float(np.mean(short_delays))


def measure_dco(corner, coarse, fines, cpu):
    """DCO frequency at one coarse code and several fine codes."""
    body = supplies() + "vss_d vss_d 0 0\n"
    body += oscillator_core(COARSE_BITS, FINE_BITS)
    body += "xmmd vdda 0 clk_div 0 0 0 0 0 fb_free eurilo_mmd\n"
    for index, bit in enumerate(COARSE_BITS):
        level = (coarse >> (4 - index)) & 1
        body += "v%s s%s 0 %s\n" % (bit, bit, "{vdd}" if level else "0")
        body += logic_buffer("d" + bit, "s" + bit, bit)
    for bit in FINE_BITS:
        body += "v%s s%s 0 0\n" % (bit, bit)
        body += logic_buffer("d" + bit, "s" + bit, bit)
    lines = [".tran 2p 12n 0 5p", ".control", "set num_threads=1"]
    for run, fine in enumerate(fines):
        for index, bit in enumerate(FINE_BITS):
            level = (fine >> (7 - index)) & 1
            lines.append("alter v%s dc = %s" % (bit, corner.vdd if level else 0))
        lines.append("run")
        lines.append("meas tran tstart when v(ta)=v(tb) rise=10")
        lines.append("meas tran tstop when v(ta)=v(tb) rise=30")
        lines.append("let f%d = 20 / (tstop - tstart)" % run)
        lines.append('echo "freq_%d = $&f%d"' % (run, run))
        lines.append("destroy all")
    lines.append(".endc")
    body += "\n".join(lines) + "\n"
    text = run_ngspice(corner, "gain_dco_c%d" % coarse, body, cpu)
    values = read_values(text, ["freq_%d" % k for k in range(len(fines))], "gain_dco")
    return [values["freq_%d" % k] for k in range(len(fines))]


def find_preset(corner, target, cpu):
    """Coarse and fine codes that put the DCO at the target frequency."""
    coarse = COARSE_GUESS.get(corner.name, 16)
    candidates = []
    for _ in range(4):
        low_fine, high_fine = 64, 192
        f_low, f_high = measure_dco(corner, coarse, [low_fine, high_fine], cpu)
        slope = (f_high - f_low) / (high_fine - low_fine)
        if slope >= 0:
            raise BenchError("fine code does not lower the DCO frequency (%.3g Hz/code)" % slope)
        fine = low_fine + (target - f_low) / slope
        print("  coarse %d: %.5f and %.5f GHz at fine 64 and 192, fine for target %.1f"
              % (coarse, f_low / 1e9, f_high / 1e9, fine), flush=True)
        candidates.append((abs(fine - 128), coarse, fine, -slope))
        if 56 <= fine <= 200:
            break
        # a higher coarse code adds capacitance and lowers the band
        step = 1 if fine > 128 else -1
        if any(c == coarse + step for _, c, _, _ in candidates) or not 0 <= coarse + step <= 31:
            break
        coarse += step
    _, coarse, fine, gain = min(candidates)
    if not 8 <= fine <= 247:
        raise BenchError("no coarse band places %.4f GHz inside the fine range" % (target / 1e9))
    return coarse, int(round(fine)), gain


def measure_tdc_step(corner, cpu):
    """Mean TDC step from conversions at known intervals of both signs."""
    intervals = [30e-12, 90e-12, -30e-12, -90e-12, 60e-12, -60e-12]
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
    text = run_ngspice(corner, "gain_tdc", body, cpu)
    names = ["count_%d" % k for k in range(len(intervals))] + ["sign_%d" % k for k in range(len(intervals))]
    values = read_values(text, names, "gain_tdc")
    counts = np.array([round(values["count_%d" % k]) for k in range(len(intervals))])
    magnitudes = np.abs(np.array(intervals))
    slope, _ = np.polyfit(magnitudes, counts, 1)
    if slope <= 0:
        raise BenchError("TDC count does not grow with the interval")
    return 1.0 / slope


# Loop run

def loop_body(corner, presets, edges, stop):
    body = supplies() + "vss_d vss_d 0 0\n"
    body += reference_source(edges) + reference_buffer()
    pins = {bit: "a" + bit for bit in FINE_BITS + COARSE_BITS + CODE_BITS + RATIO_BITS + ["sync"]}
    body += oscillator_core([pins[b] for b in COARSE_BITS], [pins[b] for b in FINE_BITS])
    body += "xmmd vdda 0 clk_div %s %s fb eurilo_mmd\n" % (" ".join(pins[b] for b in RATIO_BITS),
                                                        pins["sync"])
    body += "xdtc vdda 0 ref_clk %s dtc_out eurilo_dtc\n" % " ".join(pins[b] for b in CODE_BITS)
    body += "xpfd vdda 0 dtc_out fb up dn eurilo_pfd\n"
    body += "xtdc vdda 0 up dn %s sign done eurilo_tdc\n" % " ".join(Q_BITS)

    # logic through d_cosim, with kit buffers as its output drivers
    inputs = ["ref_clk", "fb", "done", "sign"] + Q_BITS
    outputs = RATIO_BITS + CODE_BITS + FINE_BITS + COARSE_BITS + ["sync"]
    body += ".model logic_adc adc_bridge(in_low=%.4f in_high=%.4f rise_delay=2p fall_delay=2p)\n" % (
        corner.vdd / 2, corner.vdd / 2)
    body += ".model logic_dac dac_bridge(out_low=%.4f out_high=0 t_rise=30p t_fall=30p)\n" % corner.vdd
    arguments = " ".join('"+%s=%d"' % item for item in presets.items())
    body += ('.model logic d_cosim simulation="%s" delay=20p irreversible=1 sim_args=[%s]\n'
             % (COSIM, arguments))
    body += "aadc [%s] [%s] logic_adc\n" % (" ".join(inputs), " ".join("d_" + n for n in inputs))
    body += "alogic [%s] [%s] logic\n" % (" ".join("d_" + n for n in inputs),
                                          " ".join("d_" + n for n in outputs))
    body += "adac [%s] [%s] logic_dac\n" % (" ".join("d_" + n for n in outputs),
                                            " ".join("l_" + n for n in outputs))
    # the bridge drives inverted levels into one kit inverter per output
    for name in outputs:
        body += logic_inverter("o" + name, "l_" + name, pins[name])

    saved = ["v(ref_clk)", "v(dtc_out)", "v(fb)", "v(clk_div)", "v(done)", "v(sign)",
             "i(vdda)"] + ["v(%s)" % bit for bit in Q_BITS] \
        + ["v(%s)" % pins[b] for b in FINE_BITS + RATIO_BITS]
    body += ".save %s\n" % " ".join(saved)
    body += ".tran 2p %.4e 0 6.5p\n" % stop
    body += ".control\nset num_threads=1\nrun\nwrite loop.raw %s\n.endc\n" % " ".join(saved)
    return body, pins


def run_loop(corner, name, presets, edges, stop, cpu):
    body, pins = loop_body(corner, presets, edges, stop)
    run_ngspice(corner, name, body, cpu)
    raw = corner.folder / "loop.raw"
    target = corner.folder / (name + ".raw")
    raw.replace(target)
    return waveform.read_raw(target), pins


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
    clock_edges = edges_of(corner, waves, "v(clk_div)")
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
    periods = waveform.edges_between(clock_edges, fb_edges[:-1], fb_edges[1:])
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


def sign_errors(result, presets, tdc_step, k_fine_sign):
    """Conversions beyond two TDC steps whose proportional correction has the wrong sign.

    The fine code after conversion k is F[k] = I[k] - alpha e[k] with
    I[k] = I[k-1] - beta e[k-1], so the proportional part is recovered from
    the codes alone as -alpha e[k] = F[k] - F[k-1] + (beta - alpha) e[k-1].
    The DCO's measured tuning sign then gives the direction of the frequency step.
    """
    alpha = presets["alpha"] / 512.0
    beta = presets["beta"] / 8192.0
    errors = result["errors"]
    codes = result["codes"]
    fine = result["fine"]
    checked = 0
    wrong = 0
    # F[k] is read after fb edge k+1
    for k in range(1, len(errors) - 1):
        if not (result["has_done"][k] and result["has_done"][k - 1]):
            continue
        if abs(errors[k]) < 2 * tdc_step:
            continue
        correction = fine[k + 1] - fine[k] + (beta - alpha) * codes[k - 1]
        frequency_step = k_fine_sign * correction
        checked += 1
        if frequency_step * errors[k] <= 0:
            wrong += 1
    return wrong, checked


def locked_run(result, tdc_step):
    """Cycles at the end whose code is within one count and whose error is within two steps."""
    flags = (np.abs(result["codes"]) <= 3) & (np.abs(result["errors"]) <= 2 * tdc_step) \
        & result["has_done"]
    flags = flags[:-1] if not result["has_done"][-1] else flags
    return waveform.trailing_run(flags), flags


def place_reference(corner, presets, dtc_delay0, dtc_step, step, cpu):
    """Reference edges that put the first closed-loop conversion at the wanted error.

    The fb edges do not depend on the reference while the loop filter is off, so a
    first run held in reset times fb, and a second run with alpha and beta at zero
    measures the open-loop error on a reference whose falling edges stay clear of fb.
    """
    reset = presets["reset_cycles"]

    # fb timing while the logic is held in reset
    held = dict(presets, alpha=0, beta=0, reset_cycles=1000)
    waves, _ = run_loop(corner, "place_fb", held, [], 2.5 * T_REF, cpu)
    fb_edges = edges_of(corner, waves, "v(fb)")
    if fb_edges.size < 2:
        raise BenchError("only %d fb edges in the first 25 ns" % fb_edges.size)
    period = fb_edges[-1] - fb_edges[-2]
    if abs(period - NINT / (RATIO * F_REF)) > 0.05 * T_REF:
        raise BenchError("fb period of %.3f ns in reset, %.3f ns expected"
                         % (period * 1e9, NINT / RATIO * T_REF * 1e9))
    anchor = fb_edges[0] + reset * period
    lead = dtc_delay0 + 64 * dtc_step
    edges = [anchor - lead + (k - 1) * T_REF for k in range(4)]
    if edges[0] < 1e-9:
        edges = edges[1:]

    # phase error of the open loop on that reference
    open_loop = dict(presets, alpha=0, beta=0)
    waves, pins = run_loop(corner, "place_ref", open_loop, edges, edges[-1] + 4e-9, cpu)
    result = conversions(corner, waves, pins, anchor - T_REF / 2, least=2)
    print("  open-loop errors %s ps" % " ".join("%.1f" % (e * 1e12) for e in result["errors"]))
    shift = result["errors"][0] - step
    return edges[0] + shift, float(result["fb"][0])


def main():
    started = time.time()
    cpu = {}
    try:
        corner = Corner()
        if not COSIM.is_file():
            raise BenchError("%s is missing; run make cosim" % COSIM)
        target = RATIO * F_REF
        t_dco = 1.0 / target

        # gains
        dtc_step, dtc_delay0 = measure_dtc_step(corner, cpu)
        tdc_step = measure_tdc_step(corner, cpu)
        coarse, fine, k_fine = find_preset(corner, target, cpu)
        alpha, beta = coefficients.coefficients(F_REF, tdc_step, k_fine, RATIO, BANDWIDTH, ZETA)
        alpha_word, beta_word = coefficients.quantize(alpha, beta)
        gain_word = int(round(256 * t_dco / dtc_step))
        print("dtc_step_ps = %.4f" % (dtc_step * 1e12))
        print("tdc_step_ps = %.4f" % (tdc_step * 1e12))
        print("k_fine_khz = %.3f" % (k_fine / 1e3))
        print("alpha = %.4f\nbeta = %.5f\ndtc_gain_word = %d\ncoarse_preset = %d\nfine_preset = %d"
              % (alpha, beta, gain_word, coarse, fine), flush=True)
        presets = dict(nint=NINT, nfrac=NFRAC, dtcgain=gain_word, alpha=alpha_word,
                       beta=beta_word, fine=fine, coarse=coarse, cancel=1, reset_cycles=2)

        # reference placed for the wanted initial error
        settle = corner.name in SETTLE_CORNERS
        step = STEP_SETTLE if settle else STEP_SHORT
        cycles = SETTLE_CYCLES if settle else SHORT_CYCLES
        first, start = place_reference(corner, presets, dtc_delay0, dtc_step, step, cpu)
        edges = [first + k * T_REF for k in range(cycles + 1)]

        # closed loop
        waves, pins = run_loop(corner, "loop", presets, edges, edges[-1] + 2e-9, cpu)
        result = conversions(corner, waves, pins, start - T_REF / 2)
        print("  errors %s ps" % " ".join("%.0f" % (e * 1e12) for e in result["errors"]))
        print("  codes %s" % " ".join("%d" % c for c in result["codes"]))
        print("  fine %s" % " ".join("%d" % f for f in result["fine"]))

        wrong_ratio, periods = ratio_errors(result)
        wrong_sign, checked = sign_errors(result, presets, tdc_step, -1.0)
        locked, flags = locked_run(result, tdc_step)
        print("initial_error_ps = %.2f" % (result["errors"][0] * 1e12))
        print("ratio_errors = %d" % wrong_ratio)
        print("ratio_periods_checked = %d" % periods)
        print("sign_errors = %d" % wrong_sign)
        print("sign_cycles_checked = %d" % checked)
        if checked == 0:
            raise BenchError("no conversion was beyond two TDC steps, so no sign was checked")
        if settle:
            print("locked_cycles = %d" % locked)
        in_lock = slice(len(flags) - locked, len(flags)) if locked else slice(-10, None)
        print("tdc_rms_halfsteps = %.3f" % np.sqrt(np.mean(result["codes"][in_lock] ** 2.0)))
        print("phase_rms_ps = %.3f" % (np.sqrt(np.mean(result["errors"][in_lock] ** 2.0)) * 1e12))

        # power of the analog supply over the last cycles
        time_axis = waveform.signal(waves, "time")
        window = min(20, cycles - 2) * T_REF
        power = waveform.mean_power(time_axis, waveform.signal(waves, "i(vdda)"), corner.vdd,
                                    time_axis[-1] - window, time_axis[-1])
        print("power_mw = %.3f" % (power * 1e3))
        return 0
    except (BenchError, waveform.WaveformError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        return 1
    finally:
        print("cpu_seconds = %.1f" % sum(cpu.values()))
        print("wall_seconds = %.1f" % (time.time() - started))


if __name__ == "__main__":
    sys.exit(main())
