#!/usr/bin/env python3
"""TDC gain in lock, and the lock scale of alpha and beta

In lock the error at the TDC stays within about one step, where the TDC's
gain is not its nominal one code a step. The Frequency plan section of the
architecture has the closed form take the gain that the model measures in
lock. This script measures it with the event-driven loop at one fit:

1. Small phase modulation of the reference at the bandwidth fractions and
   frequencies of the model bench, with the logic's words in lock.
2. For each fraction, the TDC gain g (in units of 1/step) is the one for
   which the linear loop of model/coefficients.py, with the alpha and beta
   that the logic used, the loop's latency and the fit's DCO gain, comes
   closest to the measured closed-loop response (least squares over the
   modulation frequencies).
3. The closed form with the largest g over the fractions gives alpha and
   beta divided by g, so the lock scale word for it is 1024 / g (Q1.10).

The TDC gain in lock depends on the loop's own error spread: near an
integer most conversions sit within the reference jitter of the sign
boundary, so the TDC acts partly as a sign detector whose gain falls as
alpha rises. Set again from its own measurement (half-way in ratio between
the word used and the word for the gain measured), the word creeps up by
about 3 % a run from 310 and has no fixed point. The script therefore runs
a fixed series of RUNS such runs from START and takes the closed form for
the mean of the largest gains of the series.

It runs outside CI (make lock-gain) and writes model/lock_gain.txt, whose
word is the reset value of LOCKSCALE in rtl/eurilo_registers.sv and
rtl/eurilo_logic.sv.
"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import coefficients  # noqa: E402
import model_bench  # noqa: E402

LOCK_SCALE_ONE = 1024
SEEDS = [101, 102, 103, 104, 105, 106]
GAIN_GRID = np.linspace(0.1, 12.0, 477)
LATENCY = coefficients.LATENCY
START = 310
RUNS = 4


def dco_gain(fit, frequency_hz):
    """Fine gain in Hz a code of the band whose middle is nearest the frequency."""
    dco = fit["dco"]
    bands = range(len(dco["band_fine0_hz"]))
    band = min(bands, key=lambda b: abs((dco["band_fine0_hz"][b] + dco["band_fine255_hz"][b]) / 2 - frequency_hz))
    return (dco["band_fine0_hz"][band] - dco["band_fine255_hz"][band]) / 255.0


def fit_gain(responses, alpha, beta, step_s, k_dco, ratio, latency=LATENCY):
    """TDC gain (units of 1/step) whose linear loop best matches the responses.

    responses: list of (frequency in Hz, complex closed-loop response).
    """
    if not responses:
        raise ValueError("no responses to fit")
    best = None
    for gain in GAIN_GRID:
        error = sum(abs(measured - coefficients.closed_loop(frequency, alpha, beta, model_bench.REFERENCE_HZ,
                                                              step_s / gain, k_dco, ratio, latency=latency)) ** 2
                    for frequency, measured in responses)
        if best is None or error < best[0]:
            best = (error, gain)
    if best[1] in (GAIN_GRID[0], GAIN_GRID[-1]):
        raise ValueError("the fitted TDC gain %.2f sits at the end of the grid" % best[1])
    return float(best[1])


def run_case(case, event, fit_path, lock_scale, folder):
    text = case.text(fit_path).replace("write = 8 CTRL", "write = 8 LOCKSCALE %d\nwrite = 8 CTRL" % lock_scale)
    path = folder / (case.name + ".case")
    path.write_text(text)
    result = subprocess.run([str(event), str(path), "--out", str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise model_bench.BenchError("%s: eurilo_event exited %d: %s"
                                     % (case.name, result.returncode, result.stderr.strip()))
    columns = model_bench.read_phase(folder / (case.name + ".phase"))
    summary = model_bench.read_summary(folder / (case.name + ".summary"))
    (folder / (case.name + ".phase")).unlink()
    return model_bench.analyse_bandwidth(case, columns, summary)


def measure(event, fit_path, fit, lock_scale, folder, workers):
    """Fitted TDC gain and -3 dB frequency at each bandwidth fraction."""
    cases = []
    for nint, nfrac in model_bench.BANDWIDTH_FRACTIONS:
        for mhz in model_bench.MODULATION_MHZ:
            for seed in SEEDS:
                cases.append(model_bench.Case("bandwidth", "lg_%d_%d_%gmhz_%d" % (nint, nfrac, mhz, seed), nint,
                                              nfrac, seed, model_bench.BANDWIDTH_START + model_bench.BANDWIDTH_WINDOW,
                                              modulation_hz=mhz * 1e6))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_case, case, event, fit_path, lock_scale, folder): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future].name] = future.result()
    rows = []
    step = fit["tdc"]["step_s"]
    for nint, nfrac in model_bench.BANDWIDTH_FRACTIONS:
        ratio = model_bench.ratio_of(nint, nfrac)
        responses = []
        gains_db = []
        words = []
        for mhz in model_bench.MODULATION_MHZ:
            found = [results["lg_%d_%d_%gmhz_%d" % (nint, nfrac, mhz, seed)] for seed in SEEDS]
            mean = np.mean([complex(*item["response"]) for item in found])
            responses.append((mhz * 1e6, mean))
            gains_db.append(20.0 * math.log10(abs(mean)))
            words += [(item["alpha"], item["beta"]) for item in found]
        alpha = float(np.mean([word[0] for word in words]))
        beta = float(np.mean([word[1] for word in words]))
        gain = fit_gain(responses, alpha, beta, step, dco_gain(fit, ratio * model_bench.REFERENCE_HZ), ratio)
        try:
            bandwidth = model_bench.minus_3db_frequency([f for f, _ in responses], gains_db) / 1e6
        except model_bench.BenchError:
            bandwidth = float("nan")
        rows.append(dict(fraction=model_bench.label(nint, nfrac), gain=gain, alpha=alpha, beta=beta,
                         bandwidth_mhz=bandwidth))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the TDC gain in lock and set the lock scale word")
    parser.add_argument("--fit", default=str(ROOT / "model" / "fits" / "tt_model_bench.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lock_gain"))
    parser.add_argument("--record", default=str(ROOT / "model" / "lock_gain.txt"))
    parser.add_argument("--workers", type=int, default=6)
    options = parser.parse_args(argv)

    event = ROOT / "build" / "event" / "eurilo_event"
    if not event.exists():
        raise SystemExit("lock_gain: %s is missing; run make event" % event)
    fit_path = pathlib.Path(options.fit).resolve()
    fit = json.loads(fit_path.read_text())
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)

    lines = ["# Generated by model/lock_gain.py; do not edit. TDC gain in lock of the event-driven model",
             "# fit: %s" % (fit_path.relative_to(ROOT) if ROOT in fit_path.parents else fit_path),
             "# seeds %s, modulation %.1f ps at %s MHz, latency %d cycles in the linear fit"
             % (" ".join(map(str, SEEDS)), model_bench.MODULATION_PS,
                " ".join("%g" % f for f in model_bench.MODULATION_MHZ), LATENCY)]
    word = START
    largest_gains = []
    for run in range(1, RUNS + 1):
        rows = measure(event, str(fit_path), fit, word, folder, options.workers)
        largest = max(row["gain"] for row in rows)
        largest_gains.append(largest)
        implied = round(LOCK_SCALE_ONE / largest)
        for row in rows:
            line = ("run %d lock_scale %d: %s: tdc_gain %.2f, bandwidth %.2f MHz, alpha %.3f, beta %.4f"
                    % (run, word, row["fraction"], row["gain"], row["bandwidth_mhz"], row["alpha"], row["beta"]))
            print(line, flush=True)
            lines.append(line)
        line = "run %d lock_scale %d: largest tdc_gain %.2f, lock_scale %d for it" % (run, word, largest, implied)
        print(line, flush=True)
        lines.append(line)
        word = round(math.sqrt(word * implied))
    mean = sum(largest_gains) / len(largest_gains)
    lines.append("mean of the largest gains %.3f" % mean)
    lines.append("lock_scale = %d" % round(LOCK_SCALE_ONE / mean))
    pathlib.Path(options.record).write_text("\n".join(lines) + "\n")
    print(lines[-2] + "\n" + lines[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
