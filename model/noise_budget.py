"""Jitter noise budget"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coefficients  # noqa: E402
import loop_bench as lb  # noqa: E402
import phase_noise  # noqa: E402
import waveform  # noqa: E402

BenchError = lb.BenchError

REFERENCE_HZ = 100e6
BAND_TARGET_HZ = 2.95e9
FINE_MIDDLE = 128
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6
LATENCY = coefficients.LATENCY

# DCO run: a start kick, settling, then pairs of small kicks of both signs
# at each of KICK_PHASES phases of the cycle
START_KICK_A = 30e-3
START_KICK_S = 60e-12
SETTLE_S = 20e-9
KICK_PHASES = 20
KICK_CHARGE_C = 50e-15
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12
KICK_GAP_PERIODS = 4
KICK_PHASE_STEP = 7.0 / KICK_PHASES
TAIL_PERIODS = 6

# About 100 steps a cycle rather than 200. The rms sensitivity at tt moved by
# 0.3 % between 3.3 and 6.5 ps, so halving the step would only double the CPU.
MAX_STEP_S = 3.3e-12

# Crossings up to this many half periods after a kick are left out of the
# phase fit, because the swing is still recovering and converts amplitude
# into phase there
SKIP_HALF_PERIODS = 2
ISF_HARMONICS = 6
ARTIFACT_HARMONICS = 2

# .noise at bias points of one cycle
BIAS_POINTS = 16
FORCE_HENRY = 1e3
BLOCK_FARAD = 1.0
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e10
NOISE_PER_DECADE = 4
OFFSETS_HZ = np.logspace(4, math.log10(50e6), 23)

# Quantization runs, reference jitter off, at every fraction of the spur list and NFRAC 0
QUANTIZATION_SEED = 401
QUANTIZATION_START = 8000
QUANTIZATION_WINDOW = 65536

# Integration grid of the shaped parts
GRID_POINTS = 2000

# Reference path, the specification's budget line where no simulation stands
REFERENCE_JITTER_S = 0.5e-12

# DTC ramp node held at half the supply with its pull-down on, at the middle code
DTC_CODE = 64


def log(text):
    print(text, flush=True)


# DCO decks

def middle_band(fit):
    dco = fit["dco"]
    bands = range(len(dco["band_fine0_hz"]))
    band = min(bands, key=lambda b: abs((dco["band_fine0_hz"][b] + dco["band_fine255_hz"][b]) / 2
                                        - BAND_TARGET_HZ))
    middle = (dco["band_fine0_hz"][band] + dco["band_fine255_hz"][band]) / 2
    gain = (dco["band_fine0_hz"][band] - dco["band_fine255_hz"][band]) / 255.0
    return band, middle, gain


def code_drivers(coarse, fine):
    """Code pins held high or low through kit inverters, as the logic drives them."""
    text = ("vcode_high scode_high 0 0\n" + lb.logic_inverter("dcode_high", "scode_high", "code_high")
            + "vcode_low scode_low 0 {vdd}\n" + lb.logic_inverter("dcode_low", "scode_low", "code_low"))
    pins = ["code_high" if (coarse >> bit) & 1 else "code_low" for bit in range(4, -1, -1)]
    pins += ["code_high" if (fine >> bit) & 1 else "code_low" for bit in range(7, -1, -1)]
    return text, " ".join(pins)


def oscillator(coarse, fine, coil_a="ta"):
    drivers, pins = code_drivers(coarse, fine)
    return (lb.supplies() + "vss_d vss_d 0 0\n" + drivers
            + "xbias vdda 0 vdda ibias_dco ibias_buf eurilo_bias\n"
            + "xcoil %s tb 0 eurilo_coil\n" % coil_a
            + "xdco vdda 0 ta tb ibias_dco %s eurilo_dco\n" % pins
            + "xbuf vdda 0 ta tb ibias_buf clk_div clk_out_p clk_out_n eurilo_buf\n"
            + "cout_p clk_out_p 0 50f\ncout_n clk_out_n 0 50f\ncdiv clk_div 0 20f\n")


def kick_plan(period):
    """Times and charges of the small kicks, a pair of opposite signs at each phase."""
    plan = []
    moment = SETTLE_S
    for _ in range(KICK_PHASES):
        for sign in (1.0, -1.0):
            plan.append((moment, sign * KICK_CHARGE_C))
            moment += KICK_GAP_PERIODS * period
        moment += KICK_PHASE_STEP * period
    return plan, moment + TAIL_PERIODS * period


def kick_source(plan):
    points = [(0.0, 0.0), (10e-12, 0.0), (30e-12, START_KICK_A), (30e-12 + START_KICK_S, START_KICK_A),
              (50e-12 + START_KICK_S, 0.0)]
    for moment, charge in plan:
        level = charge / (KICK_FLAT_S + KICK_RISE_S)
        points += [(moment, 0.0), (moment + KICK_RISE_S, level), (moment + KICK_RISE_S + KICK_FLAT_S, level),
                   (moment + 2 * KICK_RISE_S + KICK_FLAT_S, 0.0)]
    return "ikick ta tb pwl(%s)\n" % " ".join("%.7e %.5e" % point for point in points)


def isf_job(coarse, fine, period):
    plan, stop = kick_plan(period)
    body = oscillator(coarse, fine) + kick_source(plan)
    body += ".save v(ta) v(tb)\n.tran 1p %.5e 0 %.4g\n" % (stop, MAX_STEP_S)
    body += ".control\nset num_threads=1\nrun\nwrite noise_isf.raw v(ta) v(tb)\n.endc\n"
    return "noise_isf", body, plan


def noise_deck(corner, coarse, fine, points):
    """.noise of the tank current at each bias point, with the tank nodes forced through large inductors.

    The coil goes through a large capacitor so that its DC short does not
    fight the forced tank voltages. KLU is left out because it breaks .noise.
    """
    body = oscillator(coarse, fine, coil_a="ta_coil")
    body += "cblock ta ta_coil %g\n" % BLOCK_FARAD
    body += "vforce_a force_a 0 dc %.6f\nlforce_a force_a ta %g\n" % (points[0][0], FORCE_HENRY)
    body += "vforce_b force_b 0 dc %.6f\nlforce_b force_b tb %g\n" % (points[0][1], FORCE_HENRY)
    body += "inoise ta tb dc 0 ac 1\n"
    body += ".control\nset num_threads=1\n"
    for index, (volt_a, volt_b) in enumerate(points):
        body += "alter vforce_a dc = %.6f\nalter vforce_b dc = %.6f\n" % (volt_a, volt_b)
        body += "noise v(ta,tb) inoise dec %d %g %g\n" % (NOISE_PER_DECADE, NOISE_START_HZ, NOISE_STOP_HZ)
        body += "wrdata noise_point_%d.txt noise%d.inoise_spectrum\n" % (index, 2 * index + 1)
    body += ".endc\n"
    return ("Eurilo DCO noise at bias points\n.include %s\n.include %s\n%s.end\n"
            % (corner.header, corner.netlist, body))


def run_plain(corner, name, deck, cpu):
    """Run a deck without the loop bench's KLU option and book its CPU."""
    path = corner.folder / (name + ".sp")
    path.write_text(deck)
    log("running %s" % path.name)
    with open(corner.folder / (name + ".log"), "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu[name] = usage.ru_utime + usage.ru_stime
    text = (corner.folder / (name + ".log")).read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)
              or "fatal" in line.lower()]
    if process.returncode != 0 or errors:
        raise BenchError("ngspice failed in %s (exit %d): %s" % (name, process.returncode, "; ".join(errors[:3])))
    log("  %s took %.1f s of CPU" % (name, cpu[name]))
    return text


def dtc_noise_deck(corner, code):
    """.noise of the current into the DTC's ramp node, held at half the supply while it falls."""
    body = lb.supplies() + "vss_d vss_d 0 0\n"
    body += "vin in 0 {vdd}\n"
    for pin in lb.CODE_BITS:
        level = "{vdd}" if lb.code_level(code, pin) else "0"
        body += "v%s s%s 0 %s\n" % (pin, pin, level) + lb.logic_buffer("d" + pin, "s" + pin, pin)
    body += "xdtc vdda 0 in %s dtc_out eurilo_dtc\n" % " ".join(lb.CODE_BITS)
    body += "xload dtc_out vdda vdda 0 0 vdda vdda load_q sky130_fd_sc_hd__dfrtp_1\n"
    body += "vforce force 0 dc {vdd/2}\nlforce force xdtc.ramp %g\n" % FORCE_HENRY
    body += "itest 0 xdtc.ramp dc 0 ac 1\n"
    body += (".control\nset num_threads=1\nop\nprint i(vforce)\n"
             "noise v(xdtc.ramp) itest dec %d %g %g\nwrdata dtc_noise.txt noise1.inoise_spectrum\n.endc\n"
             % (NOISE_PER_DECADE, NOISE_START_HZ, NOISE_STOP_HZ))
    return ("Eurilo DTC ramp noise\n.include %s\n.include %s\n%s.end\n" % (corner.header, corner.netlist, body))


def dtc_jitter(frequency, density, current_a, ramp_s, offsets_hz):
    """White edge jitter (s rms) and the flicker's time error density (s^2/Hz) of the ramp.

    The white current noise is integrated over the ramp. Its level is the
    lowest of the spectrum, because above about 2 GHz the referral through
    the node capacitance raises it again. The flicker, slow against one
    ramp, moves the ramp current and so the delay in proportion.
    """
    white = float(np.min(density))
    sigma = math.sqrt(white * ramp_s / 2) / current_a
    flicker = np.maximum(np.exp(np.interp(np.log(offsets_hz), np.log(frequency), np.log(density))) - white, 0.0)
    return sigma, flicker * ramp_s ** 2 / current_a ** 2


def measure_dtc(corner, fit, cpu):
    text = run_plain(corner, "noise_dtc", dtc_noise_deck(corner, DTC_CODE), cpu)
    found = re.findall(r"^i\(vforce\)\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError("noise_dtc printed no ramp current")
    current = abs(float(found[-1]))
    if not current > 0:
        raise BenchError("noise_dtc: no current into the ramp node")
    frequency, density = read_noise_point(corner.folder / "dtc_noise.txt")
    ramp = fit["dtc"]["offset_s"] + DTC_CODE * fit["dtc"]["step_s"]
    sigma, flicker = dtc_jitter(frequency, density, current, ramp, OFFSETS_HZ)
    log("DTC ramp at code %d: %.3g mA, white %.3g pA/rtHz, ramp %.0f ps taken as the delay, white jitter %.4f ps "
        "(estimate)" % (DTC_CODE, current * 1e3, math.sqrt(np.min(density)) * 1e12, ramp * 1e12, sigma * 1e12))
    return dict(code=DTC_CODE, current_a=current, ramp_s=ramp, white_s=sigma, offsets_hz=list(OFFSETS_HZ),
                flicker_s2_hz=list(flicker))


# Impulse sensitivity

def tank_crossings(waves):
    """Zero crossings of the differential swing, both directions, in time order."""
    time_axis = waveform.signal(waves, "time")
    swing = waveform.signal(waves, "v(ta)") - waveform.signal(waves, "v(tb)")
    rising = waveform.crossings(time_axis, swing, 0.0, rising=True)
    falling = waveform.crossings(time_axis, swing, 0.0, rising=False)
    return np.sort(np.concatenate([rising, falling])), rising


def kick_steps(crossings, plan):
    """Phase step of each kick in radians, the period and the rms timing residual.

    The crossings from the first kick on are fitted by a straight line and a
    slow cubic drift, with a step in time at each kick. Crossings just after
    a kick are left out.
    """
    first = plan[0][0]
    ahead = crossings[crossings < first]
    if ahead.size < 8:
        raise BenchError("only %d tank crossings before the first kick" % ahead.size)
    half = float(np.median(np.diff(ahead[-8:])))
    period = 2 * half
    times = crossings[crossings > first - 6 * half]
    count = np.arange(times.size, dtype=float)
    kicks = np.array([moment for moment, _ in plan])
    after = np.searchsorted(times, kicks)
    keep = np.ones(times.size, bool)
    for index in after:
        keep[index:index + SKIP_HALF_PERIODS] = False
    scaled = (count - count.mean()) / max(np.ptp(count), 1.0)
    columns = [np.ones_like(count), count, scaled ** 2, scaled ** 3]
    for moment in kicks:
        columns.append((times > moment).astype(float))
    matrix = np.array(columns).T[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("the kick phase fit is singular (rank %d of %d)" % (rank, matrix.shape[1]))
    residual = float(np.std(times[keep] - matrix @ solution))
    steps = solution[4:]

    # A later crossing is a phase lag, so a step in time is minus a step in phase
    phase_steps = -2 * math.pi * steps / period
    return phase_steps, period, residual


def kick_phases(rising, plan, period):
    """Phase of each kick centre after the last rising crossing of the swing, in radians."""
    phases = []
    for moment, _ in plan:
        centre = moment + KICK_RISE_S + KICK_FLAT_S / 2
        before = rising[rising <= centre]
        if before.size == 0:
            raise BenchError("no rising crossing before the kick at %.3f ns" % (centre * 1e9))
        phases.append(2 * math.pi * ((centre - before[-1]) / period % 1.0))
    return np.array(phases)


def fourier_columns(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.array(columns).T


def fit_isf(phases, charges, phase_steps):
    """Sensitivity (rad/C) as a Fourier series, with an even-in-charge artifact taken out.

    Kicks of both signs at each phase separate the response, which is odd in
    the charge, from the phase jump of the shortened time steps at the
    kick's breakpoints, which is even.
    """
    scale = float(np.sqrt(np.mean(np.square(charges))))
    if not scale > 0:
        raise BenchError("the kicks carry no charge")
    odd = fourier_columns(phases, ISF_HARMONICS) * (charges / scale)[:, None]
    even = fourier_columns(phases, ARTIFACT_HARMONICS)
    matrix = np.hstack([odd, even])
    if matrix.shape[0] <= matrix.shape[1]:
        raise BenchError("%d kicks cannot fit %d terms" % (matrix.shape[0], matrix.shape[1]))
    solution, _, rank, _ = np.linalg.lstsq(matrix, phase_steps, rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("the sensitivity fit is singular")
    coefficients_isf = solution[:odd.shape[1]] / scale
    artifact = solution[odd.shape[1]:]
    residual = float(np.std(phase_steps - matrix @ solution))
    return coefficients_isf, artifact, residual


def isf_at(coefficients_isf, phases):
    return fourier_columns(np.asarray(phases, float), (len(coefficients_isf) - 1) // 2) @ coefficients_isf


def bias_points(waves, rising, period):
    """Tank voltages at BIAS_POINTS phases of the last whole cycle, phases in radians."""
    time_axis = waveform.signal(waves, "time")
    start = rising[rising < time_axis[-1] - 1.2 * period]
    if start.size == 0:
        raise BenchError("no whole cycle at the end of the DCO run")
    moments = start[-1] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    volt_a = np.interp(moments, time_axis, waveform.signal(waves, "v(ta)"))
    volt_b = np.interp(moments, time_axis, waveform.signal(waves, "v(tb)"))
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    return phases, list(zip(volt_a, volt_b))


def read_noise_point(path):
    """Frequency and tank current noise density (A^2/Hz) of one wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError("%s was not written" % path.name)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError("%s: %s" % (path.name, error))
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise BenchError("%s holds no usable spectrum" % path.name)
    return table[:, 0], table[:, 1] ** 2


def dco_phase_noise(isf, point_phases, spectra, carrier_hz, offsets_hz):
    """L(f) in dBc/Hz of the free-running DCO from the sensitivity and the noise at each bias point.

    spectra holds (frequency, density) of each point. The density at the
    carrier stands for the white part, which every harmonic of the
    sensitivity folds down. What lies above it at the offset is flicker,
    which only the mean of the sensitivity weighted by its own modulation
    brings to the carrier.
    """
    sensitivity = isf_at(isf, point_phases)
    if any(frequency[-1] < carrier_hz for frequency, _ in spectra):
        raise BenchError("the noise spectra stop below the carrier at %.4g Hz" % carrier_hz)
    white = []
    flicker = []
    for frequency, density in spectra:
        top = float(np.exp(np.interp(math.log(carrier_hz), np.log(frequency), np.log(density))))
        white.append(top)
        at_offset = np.exp(np.interp(np.log(offsets_hz), np.log(frequency), np.log(density)))
        flicker.append(np.maximum(at_offset - top, 0.0))
    white = np.array(white)
    flicker = np.array(flicker)
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    radian = 2 * math.pi * np.asarray(offsets_hz, float)
    return dict(total=10 * np.log10((white_part + flicker_part) / radian ** 2 / 2),
                white=10 * np.log10(white_part / radian ** 2 / 2),
                flicker=10 * np.log10(np.maximum(flicker_part, 1e-300) / radian ** 2 / 2))


def measure_dco(corner, fit, cpu):
    """Free-running phase noise of the DCO at the middle band and fine code, an estimate."""
    band, middle, _ = middle_band(fit)
    name, body, plan = isf_job(band, FINE_MIDDLE, 1.0 / middle)
    lb.run_batch(corner, [(name, body)], cpu, width=1)
    waves = waveform.read_raw(corner.folder / "noise_isf.raw")
    crossings, rising = tank_crossings(waves)
    steps, period, timing_residual = kick_steps(crossings, plan)
    phases = kick_phases(rising, plan, period)
    charges = np.array([charge for _, charge in plan])
    isf, artifact, isf_residual = fit_isf(phases, charges, steps)
    log("DCO band %d fine %d at %.2f MHz: %d kicks of %.0f fC, sensitivity peak %.3g rad/pC, mean %.3g rad/pC, "
        "breakpoint jump %.2g rad, fit residual %.2g rad" % (
            band, FINE_MIDDLE, 1e-6 / period, len(plan), KICK_CHARGE_C * 1e15,
            np.max(np.abs(isf_at(isf, np.linspace(0, 2 * math.pi, 256)))) * 1e-12, isf[0] * 1e-12,
            artifact[0], isf_residual))

    point_phases, points = bias_points(waves, rising, period)
    run_plain(corner, "noise_points", noise_deck(corner, band, FINE_MIDDLE, points), cpu)
    spectra = [read_noise_point(corner.folder / ("noise_point_%d.txt" % index)) for index in range(len(points))]
    levels = dco_phase_noise(isf, point_phases, spectra, 1.0 / period, OFFSETS_HZ)
    for decade in (4, 5, 6, 7):
        log("DCO L(%g Hz) = %.1f dBc/Hz free running (estimate)"
            % (10 ** decade, np.interp(decade, np.log10(OFFSETS_HZ), levels["total"])))
    return dict(band=band, fine=FINE_MIDDLE, carrier_hz=1.0 / period, isf=list(isf), artifact=list(artifact),
                isf_residual_rad=isf_residual, timing_residual_s=timing_residual,
                point_phases=list(point_phases), points=[list(point) for point in points],
                offsets_hz=list(OFFSETS_HZ), l_dbc=list(levels["total"]), l_white_dbc=list(levels["white"]),
                l_flicker_dbc=list(levels["flicker"]))


# Quantization

def quantization_text(case_text):
    """A case of the model bench with the reference jitter turned off."""
    text, count = re.subn(r"^jitter_ps = \S+$", "jitter_ps = 0", case_text, flags=re.M)
    if count != 1:
        raise BenchError("a case sets jitter_ps %d times, not once" % count)
    return text


def quantization_jitter(phase_periods, ratio):
    """Rms jitter in seconds, 10 kHz to 50 MHz, of an output phase record in DCO periods."""
    carrier = ratio * REFERENCE_HZ
    error = np.asarray(phase_periods, float) / carrier
    result = phase_noise.spectrum(error, REFERENCE_HZ, carrier)
    return phase_noise.integrated_jitter(result, BAND_LOW_HZ, BAND_HIGH_HZ), result


def worst_part(figures):
    if not figures:
        raise BenchError("no quantization run was measured")
    return max(figures.items(), key=lambda item: item[1])


# Shaping and integration

def band_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, density):
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def shaped_jitter(offsets_hz, l_dbc, carrier_hz, gain_squared=None, grid=None):
    """Rms jitter in seconds of L(f), interpolated in dB against log f and weighted by |transfer|^2."""
    grid = band_grid() if grid is None else grid
    level = np.interp(np.log(grid), np.log(offsets_hz), l_dbc)
    density = 2 * 10 ** (level / 10)
    if gain_squared is not None:
        density = density * gain_squared(grid)
    return math.sqrt(integrate(grid, density)) / (2 * math.pi * carrier_hz)


def white_time_jitter(sigma_s, sample_hz, gain_squared=None, grid=None):
    """Rms jitter in the band of a white time error of sigma_s sampled at sample_hz."""
    grid = band_grid() if grid is None else grid
    density = np.full(grid.shape, sigma_s ** 2 / (sample_hz / 2))
    if gain_squared is not None:
        density = density * gain_squared(grid)
    return math.sqrt(integrate(grid, density))


class Loop:
    """Linear loop in lock: alpha and beta as used, the TDC step over its gain in lock."""

    def __init__(self, alpha, beta, tdc_step_s, tdc_gain, k_dco_hz, ratio):
        self.args = (alpha, beta, REFERENCE_HZ, tdc_step_s / tdc_gain, k_dco_hz, ratio)

    def low_pass(self, frequency):
        return np.abs(coefficients.closed_loop(frequency, *self.args, latency=LATENCY)) ** 2

    def high_pass(self, frequency):
        return np.abs(1.0 - coefficients.closed_loop(frequency, *self.args, latency=LATENCY)) ** 2

    def bandwidth_hz(self):
        return coefficients.bandwidth(*self.args, latency=LATENCY)


def time_density_jitter(offsets_hz, density, gain_squared=None, grid=None):
    """Rms jitter in the band of a time error density (s^2/Hz), interpolated against log f."""
    grid = band_grid() if grid is None else grid
    values = np.exp(np.interp(np.log(grid), np.log(offsets_hz), np.log(np.maximum(density, 1e-300))))
    if gain_squared is not None:
        values = values * gain_squared(grid)
    return math.sqrt(integrate(grid, values))


def budget(dco, loop, quantization_s, dtc=None, reference_s=REFERENCE_JITTER_S):
    """Each part and the root sum of squares, in seconds."""
    parts = dict(dco=shaped_jitter(dco["offsets_hz"], dco["l_dbc"], dco["carrier_hz"], loop.high_pass),
                 reference=white_time_jitter(reference_s, REFERENCE_HZ, loop.low_pass),
                 quantization=quantization_s)
    if dtc is not None:
        parts["dtc"] = math.hypot(white_time_jitter(dtc["white_s"], REFERENCE_HZ, loop.low_pass),
                                  time_density_jitter(dtc["offsets_hz"], dtc["flicker_s2_hz"], loop.low_pass))
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


# Model bench

def quantization_fractions(bench):
    return [(29, 0)] + list(bench.SPUR_FRACTIONS)


def run_quantization(bench, case, event, fit_path, cases_dir, runs_dir, keep):
    path = cases_dir / (case.name + ".case")
    path.write_text(quantization_text(case.text(fit_path)))
    result = subprocess.run([str(event), str(path), "--out", str(runs_dir)], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise BenchError("%s: eurilo_event exited %d: %s" % (case.name, result.returncode, result.stderr.strip()))
    phase_path = runs_dir / (case.name + ".phase")
    columns = bench.read_phase(phase_path)
    if len(columns["cycle"]) != case.cycles:
        raise BenchError("%s ran %d of %d cycles" % (case.name, len(columns["cycle"]), case.cycles))
    if not keep:
        phase_path.unlink()
    unlocked = bench.unlocked_cycles(columns, QUANTIZATION_START, case.name)
    if unlocked:
        raise BenchError("%s was out of lock for %d cycles of its window" % (case.name, unlocked))
    phase = bench.output_phase(columns, case.ratio)[QUANTIZATION_START:]
    jitter, result = quantization_jitter(phase, case.ratio)
    return jitter, log_binned(result)


def log_binned(result, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, count=60):
    """Mean L(f) in log-spaced bands, for plots."""
    edges = np.logspace(math.log10(low), math.log10(high), count + 1)
    centres = []
    levels = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (result.frequency_hz >= start) & (result.frequency_hz < stop)
        if inside.any():
            centres.append(float(np.sqrt(start * stop)))
            levels.append(float(10 * np.log10(np.mean(10 ** (result.l_dbc[inside] / 10)))))
    return dict(offsets_hz=centres, l_dbc=levels)


def measured_loops(bench, results, fit):
    """Loop in lock at each bandwidth fraction, its TDC gain fitted to the measured response."""
    import lock_gain

    loops = {}
    for nint, nfrac in bench.BANDWIDTH_FRACTIONS:
        responses = []
        words = []
        for mhz in bench.MODULATION_MHZ:
            found = [results.get("bw_%d_%d_%gmhz_%d" % (nint, nfrac, mhz, seed)) for seed in bench.BANDWIDTH_SEEDS]
            if None in found:
                raise BenchError("the loop at %s has no response at %g MHz" % (bench.label(nint, nfrac), mhz))
            responses.append((mhz * 1e6, np.mean([complex(*item["response"]) for item in found])))
            words += [(item["alpha"], item["beta"]) for item in found]
        ratio = bench.ratio_of(nint, nfrac)
        alpha = float(np.mean([word[0] for word in words]))
        beta = float(np.mean([word[1] for word in words]))
        k_dco = lock_gain.dco_gain(fit, ratio * REFERENCE_HZ)
        try:
            gain = lock_gain.fit_gain(responses, alpha, beta, fit["tdc"]["step_s"], k_dco, ratio, LATENCY)
        except ValueError as error:
            raise BenchError("the TDC gain in lock at %s: %s" % (bench.label(nint, nfrac), error))
        loops[bench.label(nint, nfrac)] = Loop(alpha, beta, fit["tdc"]["step_s"], gain, k_dco, ratio)
        log("loop in lock at %s: alpha %.3f, beta %.4f, TDC gain %.2f, bandwidth %.2f MHz"
            % (bench.label(nint, nfrac), alpha, beta, gain, loops[bench.label(nint, nfrac)].bandwidth_hz() / 1e6))
    return loops


def run(bench, corner, fit, fit_path, event, results, out_dir, cpu, keep=False, workers=2):
    """Budget of the corner. Returns the report; raises BenchError when a part cannot be measured."""
    import concurrent.futures

    log("noise budget at %s (an estimate)" % corner.name)
    dco = measure_dco(corner, fit, cpu)
    dtc = measure_dtc(corner, fit, cpu)

    # Quantization, reference jitter off
    cases_dir = out_dir / "cases"
    runs_dir = out_dir / "runs"
    cases = [bench.Case("noise", "noise_%d_%d" % fraction, *fraction, QUANTIZATION_SEED,
                        QUANTIZATION_START + QUANTIZATION_WINDOW) for fraction in quantization_fractions(bench)]
    quantization = {}
    spectra = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_quantization, bench, case, event, fit_path, cases_dir, runs_dir, keep): case
                   for case in cases}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                quantization[bench.label(case.nint, case.nfrac)], spectra[bench.label(case.nint, case.nfrac)] = \
                    future.result()
            except (BenchError, OSError, ValueError, phase_noise.PhaseNoiseError) as error:
                failures.append(str(error))
    for name in sorted(quantization):
        log("quantization %s: %.3f ps rms, 10 kHz to 50 MHz" % (name, quantization[name] * 1e12))
    if failures:
        raise BenchError("; ".join(failures))
    worst_fraction, worst_quantization = worst_part(quantization)

    # Shape by the loop at each bandwidth fraction and keep the worst
    loops = measured_loops(bench, results, fit)
    budgets = {name: budget(dco, loop, worst_quantization, dtc) for name, loop in loops.items()}
    worst_loop = max(budgets, key=lambda name: budgets[name]["total"])
    parts = budgets[worst_loop]
    log("worst loop for the budget: %s" % worst_loop)
    log("worst quantization: %s" % worst_fraction)
    report = dict(corner=corner.name, dco=dco, dtc=dtc, quantization_s=quantization, worst_fraction=worst_fraction,
                  quantization_spectrum=spectra[worst_fraction],
                  worst_loop=worst_loop, loop_args=list(loops[worst_loop].args), latency=LATENCY, parts_s=parts,
                  reference_s=REFERENCE_JITTER_S,
                  totals_s={name: value["total"] for name, value in budgets.items()})
    (out_dir / "noise_budget.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def print_parts(report):
    parts = report["parts_s"]
    print("jitter_dco_ps = %.3f" % (parts["dco"] * 1e12))
    print("jitter_reference_ps = %.3f" % (parts["reference"] * 1e12))
    print("jitter_quantization_ps = %.3f" % (parts["quantization"] * 1e12))
    print("jitter_dtc_ps = %.3f" % (parts["dtc"] * 1e12))
    level = np.interp(6.0, np.log10(report["dco"]["offsets_hz"]), report["dco"]["l_dbc"])
    print("dco_phase_noise_1mhz_dbc = %.1f" % level, flush=True)
