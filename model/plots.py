#!/usr/bin/env python3
"""Noise budget and DCO plots"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coefficients  # noqa: E402
import noise_budget  # noqa: E402

BAND_HZ = (2.88e9, 3.02e9)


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
    closed = coefficients.closed_loop(offsets, *args, latency=noise_budget.LATENCY)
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


def plot_phase_noise(pyplot, report, path):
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
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_tuning(pyplot, fits, path):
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
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the noise budget and the DCO tuning")
    parser.add_argument("--budget", nargs="+", required=True, help="noise_budget.json of each corner")
    parser.add_argument("--fit", nargs="+", required=True, help="model_fit.json of each corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    options = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plots: matplotlib is not installed, no plot was made", file=sys.stderr)
        return 1

    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    reports = [load(path) for path in options.budget]
    worst = max(reports, key=lambda report: report["parts_s"]["total"])
    print("worst corner %s, %.3f ps" % (worst["corner"], worst["parts_s"]["total"] * 1e12), flush=True)
    plot_phase_noise(pyplot, worst, out / "phase_noise_by_source.png")
    print("wrote %s" % (out / "phase_noise_by_source.png"), flush=True)
    fits = {}
    for path in options.fit:
        fit = load(path)
        fits[fit["corner"]] = fit
    plot_tuning(pyplot, fits, out / "dco_tuning.png")
    print("wrote %s" % (out / "dco_tuning.png"), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
