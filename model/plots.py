#!/usr/bin/env python3
"""Noise budget, DCO, lock and spur plots"""

import argparse
import json
import math
import pathlib
import re
import sys
import textwrap

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import coefficients  # noqa: E402
import logic_bench  # noqa: E402
import model_bench  # noqa: E402
import noise_budget  # noqa: E402

BAND_HZ = (2.88e9, 3.02e9)

# Cold start of the lock plot: the slowest lock fraction of the model bench at tt
LOCK_FRACTION = (29, 32768)
LOCK_SHOWN_US = 20.0

STATE_COLOURS = {"POWERUP": "0.85", "SEARCH": "#c6dbef", "ACQUIRE": "#fdd0a2", "CALIBRATE": "#d9f0a3",
                 "DETECT": "#dadaeb", "LOCKED": "#f0f0f0", "FAILED": "#fcbba1"}


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit("plots: %s is missing" % path)
    return json.loads(path.read_text())


def source_levels(report):
    """L(f) of each source at the output, in dBc/Hz, on the DCO's offset grid."""
    dco = report["dco"]
    offsets = np.array(dco["offsets_hz"])
    args = tuple(report["loop_args"])
    # Shape with the latency that the budget used, and refuse a report that does not record it
    if report.get("latency") != noise_budget.LATENCY:
        raise SystemExit("plots: the budget of %s was made at latency %s, not %d; run the model bench again"
                         % (report.get("corner"), report.get("latency"), noise_budget.LATENCY))
    closed = coefficients.closed_loop(offsets, *args, latency=report["latency"])
    carrier = dco["carrier_hz"]
    reference = (report["reference_s"] ** 2 / (noise_budget.REFERENCE_HZ / 2) * np.abs(closed) ** 2
                 * (2 * math.pi * carrier) ** 2 / 2)
    dtc = report["dtc"]
    dtc_density = (dtc["white_s"] ** 2 / (noise_budget.REFERENCE_HZ / 2)
                   + np.interp(np.log(offsets), np.log(dtc["offsets_hz"]), dtc["flicker_s2_hz"]))
    dtc_level = 10 * np.log10(dtc_density * np.abs(closed) ** 2 * (2 * math.pi * carrier) ** 2 / 2)
    return offsets, dict(dco_free=np.array(dco["l_dbc"]), dtc=dtc_level,
                         dco=np.array(dco["l_dbc"]) + 10 * np.log10(np.abs(1 - closed) ** 2),
                         reference=10 * np.log10(reference))


def footnote(figure, text):
    if text:
        figure.text(0.01, 0.01, textwrap.fill(text, 150), fontsize=6, color="0.35", ha="left", va="bottom")


def plot_phase_noise(pyplot, report, path, source=None):
    offsets, levels = source_levels(report)
    parts = report["parts_s"]
    quantization = report["quantization_spectrum"]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(offsets, levels["dco_free"], color="0.6", linestyle="--", label="DCO, free running")
    axes.semilogx(offsets, levels["dco"], label="DCO, in loop (%.2f ps)" % (parts["dco"] * 1e12))
    axes.semilogx(offsets, levels["reference"], label="reference path (%.2f ps)" % (parts["reference"] * 1e12))
    axes.semilogx(offsets, levels["dtc"], label="DTC ramp (%.2f ps)" % (parts["dtc"] * 1e12))
    axes.semilogx(quantization["offsets_hz"], quantization["l_dbc"],
                  label="quantization, %s (%.2f ps)" % (report["worst_fraction"].split(" ")[0],
                                                        parts["quantization"] * 1e12))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at %s, estimate (total %.2f ps rms)" % (report["corner"],
                                                                                  parts["total"] * 1e12), fontsize=9)
    axes.set_xlim(noise_budget.BAND_LOW_HZ, noise_budget.BAND_HIGH_HZ)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03 if source else 0, 1, 1))
    footnote(figure, source and "Noise budget of the model bench, %s" % source)
    figure.savefig(path)
    pyplot.close(figure)


def plot_tuning(pyplot, fits, path, source=None):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, fit, colour in zip(fits, fits.values(), ("C0", "C1", "C2")):
        dco = fit["dco"]
        for band, (top, bottom) in enumerate(zip(dco["band_fine0_hz"], dco["band_fine255_hz"])):
            axes.plot([band, band + 0.8], [top / 1e9, bottom / 1e9], color=colour,
                      label=name if band == 0 else None, linewidth=1)
    for edge in BAND_HZ:
        axes.axhline(edge / 1e9, color="0.4", linestyle=":", linewidth=0.8)
    axes.set_xlabel("coarse code (each line runs from fine 0 to fine 255)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning from the block fits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03 if source else 0, 1, 1))
    footnote(figure, source and "Block fits of the model bench (schematic), %s" % source)
    figure.savefig(path)
    pyplot.close(figure)


# Runs of the event-driven loop

class TracedCase(model_bench.Case):
    """A model bench case that also writes the cycle trace."""

    def text(self, fit_path):
        text, count = re.subn(r"^cycle_trace = off$", "cycle_trace = on", super().text(fit_path), flags=re.M)
        if count != 1:
            raise model_bench.BenchError("the case of %s sets cycle_trace %d times, not once" % (self.name, count))
        return text


def work_folders(work):
    cases_dir = pathlib.Path(work) / "cases"
    runs_dir = pathlib.Path(work) / "runs"
    cases_dir.mkdir(parents=True, exist_ok=True)
    runs_dir.mkdir(parents=True, exist_ok=True)
    return cases_dir, runs_dir


def run_lock(event, fit_path, fit, work):
    nint, nfrac = LOCK_FRACTION
    case = TracedCase("lock", "lock_%d_%d_%d" % (nint, nfrac, model_bench.LOCK_SEEDS[0]), nint, nfrac,
                      model_bench.LOCK_SEEDS[0], model_bench.LOCK_CYCLES)
    cases_dir, runs_dir = work_folders(work)
    print("running %s with %s" % (case.name, event), flush=True)
    result = model_bench.run_case(case, event, fit_path, fit, 1.0, cases_dir, runs_dir, True)
    trace = logic_bench.read_trace(runs_dir / (case.name + ".csv"))
    print("%s: lock %.2f us after ENABLE without %.2f us of calibration"
          % (case.name, result["lock_us"], result["calibration_us"]), flush=True)
    return case, result, trace


def state_spans(cycles, states):
    """(first cycle, last cycle, state name) of each run of one STATUS state."""
    spans = []
    start = 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            spans.append((cycles[start], cycles[index - 1], logic_bench.STATES[states[start]]))
            start = index
    return spans


def plot_lock(pyplot, case, result, trace, path, source):
    cycles = np.array(trace["cycle"])
    time_us = (cycles + 1) * model_bench.PERIOD_S * 1e6
    error_mhz = (np.array(trace["dco_hz"]) - case.ratio * model_bench.REFERENCE_HZ) / 1e6
    states = [status & 7 for status in trace["status"]]
    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                   gridspec_kw=dict(height_ratios=[1.3, 1, 1]))
    axes[0].plot(time_us, error_mhz, linewidth=0.7, color="C0")
    axes[0].set_yscale("symlog", linthresh=1.0)
    axes[0].set_ylabel("DCO error (MHz)")
    axes[1].plot(time_us, trace["fine"], linewidth=0.7, color="C1")
    axes[1].set_ylabel("fine code")
    axes[2].plot(time_us, trace["tdc_code"], linewidth=0.5, color="C2")
    axes[2].set_ylabel("TDC code\n(half steps)")
    axes[2].set_xlabel("time after reset (us)")

    # Shade each sequencer state and label it once
    labelled = set()
    for first, last, name in state_spans(cycles, states):
        if name == "OFF":
            continue
        left, right = (first + 0.5) * model_bench.PERIOD_S * 1e6, (last + 1.5) * model_bench.PERIOD_S * 1e6
        for axis in axes:
            axis.axvspan(left, right, color=STATE_COLOURS.get(name, "white"), linewidth=0, zorder=0,
                         label=None if name in labelled or axis is not axes[0] else name.lower())
        labelled.add(name)

    locked = np.nonzero(np.array(trace["locked"]))[0]
    if locked.size:
        for axis in axes:
            axis.axvline(time_us[locked[0]], color="0.3", linestyle="--", linewidth=0.8,
                         label="lock detected" if axis is axes[0] else None)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(0, min(LOCK_SHOWN_US, time_us[-1]))
    axes[0].legend(fontsize=6.5, ncol=4, loc="lower right")
    figure.suptitle("Cold start at %.4f, tt fit: lock %.2f us after ENABLE, %.2f us without calibration"
                    % (case.ratio, result["total_us"], result["lock_us"]), fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "Model: event-driven loop with the RTL, %s" % source)
    figure.savefig(path)
    pyplot.close(figure)


def run_factors(model_run, name):
    """dtc_factor and dco_factor of a case of the model bench run, from its case file."""
    path = pathlib.Path(model_run) / "cases" / (name + ".case")
    if not path.is_file():
        raise model_bench.BenchError("%s is missing" % path)
    text = path.read_text()
    factors = dict(re.findall(r"^move = \S+ (dtc_factor|dco_factor) (\S+)$", text, flags=re.M))
    return float(factors.get("dtc_factor", 1.0)), float(factors.get("dco_factor", 1.0)), text


def run_worst_spur(model_run, event, fit_path, fit, work):
    results = load(pathlib.Path(model_run) / "model_results.json")
    spurs = {name: found["spur_dbc"] for name, found in results.items() if name.startswith("spur")}
    name, level = model_bench.worst_highest(spurs)
    print("worst spur of %s: %s at %.2f dBc" % (model_run, name, level), flush=True)
    dtc_factor, dco_factor, run_text = run_factors(model_run, name)
    cases = {case.name: case for case in model_bench.plan_cases(fit, dtc_factor, dco_factor)}
    if name not in cases:
        raise model_bench.BenchError("the model bench plans no case %s" % name)
    case = cases[name]
    if case.text(fit_path) != run_text:
        raise model_bench.BenchError("the case %s differs from the one of %s" % (name, model_run))
    cases_dir, runs_dir = work_folders(work)
    print("running %s with %s" % (name, event), flush=True)
    result = model_bench.run_case(case, event, fit_path, fit, dtc_factor, cases_dir, runs_dir, True)
    print("%s: %.2f dBc at %.2f kHz, the model bench run read %.2f dBc"
          % (name, result["spur_dbc"], result["offset_khz"], level), flush=True)
    columns = model_bench.read_phase(runs_dir / (name + ".phase"))
    phase = model_bench.output_phase(columns, case.ratio)[case.cycles - result["window"]:]
    return case, result, phase


def plot_spur(pyplot, case, result, phase, path, source):
    amplitudes = model_bench.tone_amplitudes(phase)
    with np.errstate(divide="ignore"):
        levels = 20.0 * np.log10(math.pi * amplitudes)
    offsets_khz = np.arange(levels.size) * model_bench.REFERENCE_HZ / phase.size / 1e3
    tones = model_bench.fractional_bins(case.nfrac, phase.size)
    worst = int(tones[np.argmax(levels[tones])])
    if abs(levels[worst] - result["spur_dbc"]) > 0.01:
        raise model_bench.BenchError("the spectrum's worst tone, %.2f dBc, is not the run's %.2f dBc"
                                     % (levels[worst], result["spur_dbc"]))
    shown = slice(model_bench.SPUR_LOWEST_BIN, None)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(offsets_khz[shown], levels[shown], color="0.55", linewidth=0.4, label="every bin")
    axes.semilogx(offsets_khz[tones], levels[tones], ".", color="C0", markersize=1.5,
                  label="fractional tones, %.2f kHz apart" % (offsets_khz[tones[0]]))
    axes.plot(offsets_khz[worst], levels[worst], "o", color="C3", markersize=4,
              label="worst, %.1f dBc at %.2f kHz" % (levels[worst], offsets_khz[worst]))
    axes.axhline(-40, color="C3", linestyle=":", linewidth=0.8, label="limit, -40 dBc")
    axes.set_xlabel("offset from the carrier (kHz)")
    axes.set_ylabel("sideband (dBc)")
    axes.set_ylim(max(-120, np.min(levels[shown]) - 5), 0)
    moved = ", supply moved 5% after calibration" if case.moves else ""
    axes.set_title("Worst spur at tt: NINT %d, NFRAC %d%s, %d cycles"
                   % (case.nint, case.nfrac, moved, phase.size), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "Model: event-driven loop with the RTL, %s" % source)
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the noise budget, the DCO tuning, a cold start "
                                                 "and the worst spur")
    parser.add_argument("--budget", nargs="+", help="noise_budget.json of each corner")
    parser.add_argument("--fit", nargs="+", help="model_fit.json of each corner")
    parser.add_argument("--model-run", help="model bench folder at tt (model_fit.json, model_results.json, "
                                            "cases/) for the lock and spur plots")
    parser.add_argument("--event", default=str(ROOT / "build" / "event" / "eurilo_event"),
                        help="event-driven loop binary for the lock and spur plots")
    parser.add_argument("--work", default=str(ROOT / "build" / "plots"), help="folder for the runs")
    parser.add_argument("--source", help="the run that made the inputs, printed under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    options = parser.parse_args(argv)
    if bool(options.budget) != bool(options.fit):
        parser.error("--budget and --fit go together")
    if not options.budget and not options.model_run:
        parser.error("give --budget and --fit, or --model-run, or both")
    if options.model_run and not options.source:
        parser.error("--model-run needs --source to name the run under the plots")

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plots: matplotlib is not installed, no plot was made", file=sys.stderr)
        return 1

    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    if options.budget:
        reports = [load(path) for path in options.budget]
        worst = max(reports, key=lambda report: report["parts_s"]["total"])
        print("worst corner %s, %.3f ps" % (worst["corner"], worst["parts_s"]["total"] * 1e12), flush=True)
        plot_phase_noise(pyplot, worst, out / "phase_noise_by_source.png", options.source)
        print("wrote %s" % (out / "phase_noise_by_source.png"), flush=True)
        fits = {}
        for path in options.fit:
            fit = load(path)
            fits[fit["corner"]] = fit
        plot_tuning(pyplot, fits, out / "dco_tuning.png", options.source)
        print("wrote %s" % (out / "dco_tuning.png"), flush=True)

    if options.model_run:
        event = pathlib.Path(options.event)
        if not event.is_file():
            raise SystemExit("plots: %s is missing, build it with make event" % event)
        fit_path = pathlib.Path(options.model_run).resolve() / "model_fit.json"
        fit = load(fit_path)
        if fit.get("corner") != "tt":
            raise SystemExit("plots: %s is a fit of %s, not tt" % (fit_path, fit.get("corner")))
        try:
            case, result, trace = run_lock(event, fit_path, fit, options.work)
            plot_lock(pyplot, case, result, trace, out / "lock_transient.png", options.source)
            print("wrote %s" % (out / "lock_transient.png"), flush=True)
            case, result, phase = run_worst_spur(options.model_run, event, fit_path, fit, options.work)
            plot_spur(pyplot, case, result, phase, out / "spur_spectrum.png", options.source)
            print("wrote %s" % (out / "spur_spectrum.png"), flush=True)
        except (model_bench.BenchError, logic_bench.BenchError, OSError, KeyError) as error:
            raise SystemExit("plots: %s" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
