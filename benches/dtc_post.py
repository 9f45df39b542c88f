#!/usr/bin/env python3
"""DTC INL fundamental"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

DCO_FREQUENCY_GHZ = 2.95
CODES = 128
SAMPLES = 4096


class DelayError(Exception):
    pass


def read_delays(path):
    path = Path(path)
    if not path.is_file():
        raise DelayError("%s is missing" % path)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields == ["code", "delay_ps"]:
            continue
        if len(fields) != 2:
            raise DelayError("%s line %d: expected code and delay, read %r" % (path, number, line))
        try:
            code, delay = float(fields[0]), float(fields[1])
        except ValueError:
            raise DelayError("%s line %d: not a number: %r" % (path, number, line)) from None
        if not (math.isfinite(code) and math.isfinite(delay)):
            raise DelayError("%s line %d: not finite: %r" % (path, number, line))
        rows.append((code, delay))

    # Require every code once, in order
    if len(rows) != CODES:
        raise DelayError("%s holds %d codes, expected %d" % (path, len(rows), CODES))
    codes = np.array([row[0] for row in rows])
    if np.any(codes != np.arange(CODES)):
        raise DelayError("%s does not list codes 0 to %d in order" % (path, CODES - 1))
    return np.array([row[1] for row in rows])


def residual(delays, span):
    """Residual of a least-squares line over codes 0 to span, on a uniform grid of the residue r."""
    r = (np.arange(SAMPLES) + 0.5) / SAMPLES

    # Interpolate between codes, as the error feedback averages two adjacent codes
    delay = np.interp(r * span, np.arange(len(delays)), delays)

    basis = np.column_stack([np.ones(SAMPLES), r])
    (offset, slope), *_ = np.linalg.lstsq(basis, delay, rcond=None)
    return r, delay - offset - slope * r, slope


def calibrated_span(delays, period_ps):
    """Codes spanned by one DCO period once the gain fit agrees with the gain word."""
    span = period_ps * (len(delays) - 1) / (delays[-1] - delays[0])
    for _ in range(50):
        if not 0 < span <= len(delays) - 1:
            raise DelayError("one DCO period needs %.1f codes, the DTC has %d"
                             % (span, len(delays) - 1))
        _, _, slope = residual(delays, span)
        updated = span * period_ps / slope
        if abs(updated - span) < 1e-9:
            return updated
        span = updated
    raise DelayError("the gain fit did not settle on a code range")


def fundamental(delays, span):
    """Peak amplitudes of the residual INL at sin 2 pi r and cos 2 pi r, and its peak."""
    r, error, _ = residual(delays, span)
    inphase = 2 * np.mean(error * np.sin(2 * np.pi * r))
    quadrature = 2 * np.mean(error * np.cos(2 * np.pi * r))
    return inphase, quadrature, np.max(np.abs(error))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency-ghz", type=float, default=DCO_FREQUENCY_GHZ)
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dtc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        delays = read_delays(Path(folder) / "dtc_delays.txt")
        print("dtc_post: read %d delays from %s" % (len(delays), folder))
        period_ps = 1e3 / arguments.frequency_ghz
        span = calibrated_span(delays, period_ps)
        inphase, quadrature, peak = fundamental(delays, span)
    except DelayError as error:
        print("dtc_post: %s" % error, file=sys.stderr)
        return 1

    print("dtc_post: fitted codes 0 to %.2f, one period at %.3f GHz" % (span, arguments.frequency_ghz))
    print("inl_fund_inphase_ps = %.4f" % abs(inphase))
    print("inl_fund_quadrature_ps = %.4f" % abs(quadrature))
    print("inl_fit_ps = %.4f" % peak)
    print("fit_codes = %.2f" % span)
    return 0


if __name__ == "__main__":
    sys.exit(main())
