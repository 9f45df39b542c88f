#!/usr/bin/env python3
"""Loop filter coefficients

Closed-form alpha and beta of H(z) = alpha + beta/(z - 1) for a type-II
digital PLL, after Introduction to System Modeling and Verification of
Digital Phase-Locked Loop (translated title), Section II.1, equations (1)
to (9).  The printed equation (9) lost its outer square root in conversion,
and the root is restored here.
"""

import argparse
import math
import sys

import numpy as np

# fb edges from a conversion to the fine code that it sets
LATENCY = 2

# bracket of the latency scale search
SCALE_LOW = 1.0 / 64
SCALE_HIGH = 1.0


def tdc_gain(f_ref, step):
    """Equation (1): codes per radian of reference phase."""
    _require_positive(f_ref=f_ref, step=step)
    return 1.0 / (2.0 * math.pi * f_ref * step)


def natural_frequency(f_3db, zeta):
    """Equation (9): natural frequency of the two-pole loop, rad/s."""
    _require_positive(f_3db=f_3db, zeta=zeta)
    spread = 1.0 + 2.0 * zeta ** 2
    return 2.0 * math.pi * f_3db / math.sqrt(spread + math.sqrt(1.0 + spread ** 2))


def coefficients(f_ref, step, k_dco, n_div, f_3db, zeta):
    """Equations (7) and (8): alpha and beta of the filter."""
    _require_positive(k_dco=k_dco, n_div=n_div)
    omega_n = natural_frequency(f_3db, zeta)
    k_tdc = tdc_gain(f_ref, step)
    alpha = 2.0 * zeta * omega_n * n_div / (2.0 * math.pi * k_tdc * k_dco)
    beta = omega_n ** 2 * n_div / (2.0 * math.pi * f_ref * k_tdc * k_dco)
    return alpha, beta


def scaled_coefficients(f_ref, step, k_dco, n_div, f_3db, zeta, latency=LATENCY):
    """Alpha, beta and their common scale that put the z-domain loop at f_3db.

    The closed form is an s-domain design, and the latency and the hold of
    the fine code widen the loop and raise its peaking, so alpha and beta
    are scaled down together until the z-domain bandwidth is f_3db again.
    """
    require_latency(latency)
    alpha, beta = coefficients(f_ref, step, k_dco, n_div, f_3db, zeta)
    if latency == 0:
        return alpha, beta, 1.0
    plant = (f_ref, step, k_dco, n_div)

    def excess(scale):
        return bandwidth(scale * alpha, scale * beta, *plant, latency=latency) - f_3db

    scale = _bisect(excess, SCALE_LOW, SCALE_HIGH, iterations=60)
    return scale * alpha, scale * beta, scale


def open_loop(freq, alpha, beta, f_ref, step, k_dco, n_div, latency=0):
    """Loop gain H_open/N at freq (Hz), equations (1) to (5).

    With latency > 0 the filter is taken in z with that many reference
    cycles of delay, otherwise in the s-domain approximation (3).
    """
    require_latency(latency)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    k_tdc = tdc_gain(f_ref, step)
    dco = 2.0 * math.pi * k_dco / s
    if latency:
        z = np.exp(s / f_ref)
        loop_filter = (alpha + beta / (z - 1.0)) * z ** (-latency)
        # zero-order hold of the DCO code over one reference period
        hold = (1.0 - np.exp(-s / f_ref)) / (s / f_ref)
        return k_tdc * loop_filter * hold * dco / n_div
    loop_filter = alpha + beta * f_ref / s
    return k_tdc * loop_filter * dco / n_div


def closed_loop(freq, *args, **kwargs):
    """Equation (5): feedback phase over reference phase."""
    gain = open_loop(freq, *args, **kwargs)
    return gain / (1.0 + gain)


def phase_margin(alpha, beta, f_ref, step, k_dco, n_div, latency=0):
    """Phase margin in degrees at the unity-gain crossing of H_open/N."""
    args = (alpha, beta, f_ref, step, k_dco, n_div)
    crossing = _bisect(lambda f: abs(open_loop(f, *args, latency=latency)) - 1.0,
                       1e3, f_ref / 2.0)
    return 180.0 + math.degrees(np.angle(open_loop(crossing, *args, latency=latency)))


def bandwidth(alpha, beta, f_ref, step, k_dco, n_div, latency=0):
    """Closed-loop -3 dB frequency in Hz, above any peaking."""
    args = (alpha, beta, f_ref, step, k_dco, n_div)
    grid = np.logspace(3, math.log10(f_ref / 2.0), 4000)
    magnitude = np.abs(closed_loop(grid, *args, latency=latency))
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB below Nyquist")
    upper = grid[below[0]]
    lower = grid[below[0] - 1]
    return _bisect(lambda f: abs(closed_loop(f, *args, latency=latency)) - 1.0 / math.sqrt(2.0),
                   lower, upper)


def peaking_db(alpha, beta, f_ref, step, k_dco, n_div, latency=0):
    """Largest closed-loop gain in dB."""
    grid = np.logspace(3, math.log10(f_ref / 2.0), 4000)
    magnitude = np.abs(closed_loop(grid, alpha, beta, f_ref, step, k_dco, n_div, latency=latency))
    return 20.0 * math.log10(magnitude.max())


def quantize(alpha, beta, alpha_bits=8, beta_bits=12):
    """Register words of alpha and beta with their fractional widths."""
    return round(alpha * 2 ** alpha_bits), round(beta * 2 ** beta_bits)


def _bisect(function, low, high, iterations=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no crossing between %g and %g" % (low, high))
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if function(middle) * f_low > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def require_latency(latency):
    if not isinstance(latency, int) or isinstance(latency, bool):
        raise TypeError("latency must be a whole number of cycles, got %r" % (latency,))
    if latency < 0:
        raise ValueError("latency must not be negative, got %d" % latency)


def _require_positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TypeError("%s must be a number, got %r" % (name, value))
        if not math.isfinite(value) or value <= 0:
            raise ValueError("%s must be positive and finite, got %r" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-form loop filter coefficients and their latency scale")
    parser.add_argument("--f-ref", type=float, default=100e6, help="reference frequency, Hz")
    parser.add_argument("--step", type=float, default=8e-12, help="TDC step, s")
    parser.add_argument("--k-dco", type=float, default=150e3, help="DCO fine gain, Hz per code")
    parser.add_argument("--n", type=float, default=29.5, help="division ratio")
    parser.add_argument("--bandwidth", type=float, default=2e6, help="target -3 dB bandwidth, Hz")
    parser.add_argument("--zeta", type=float, default=1.0)
    parser.add_argument("--latency", type=int, default=LATENCY, help="loop latency, reference cycles")
    options = parser.parse_args(argv)
    if options.latency < 1:
        parser.error("--latency must be 1 or more")

    # closed form and its figures
    plant = (options.f_ref, options.step, options.k_dco, options.n)
    alpha, beta = coefficients(*plant, options.bandwidth, options.zeta)
    alpha_word, beta_word = quantize(alpha, beta)
    print("alpha = %.5f" % alpha)
    print("beta = %.6f" % beta)
    print("alpha_word = %d" % alpha_word)
    print("beta_word = %d" % beta_word)
    for latency in (0, options.latency):
        tag = "s_domain" if latency == 0 else "latency_%d" % latency
        print("bandwidth_mhz_%s = %.4f" % (tag, bandwidth(alpha, beta, *plant, latency=latency) / 1e6))
        print("phase_margin_deg_%s = %.2f" % (tag, phase_margin(alpha, beta, *plant, latency=latency)))
        print("peaking_db_%s = %.3f" % (tag, peaking_db(alpha, beta, *plant, latency=latency)))

    # scaled words and their figures at the latency
    alpha, beta, scale = scaled_coefficients(*plant, options.bandwidth, options.zeta, options.latency)
    alpha_word, beta_word = quantize(alpha, beta)
    words = (alpha_word / 2.0 ** 8, beta_word / 2.0 ** 12)
    print("latency = %d" % options.latency)
    print("scale = %.5f" % scale)
    print("scaled_alpha = %.5f" % alpha)
    print("scaled_beta = %.6f" % beta)
    print("scaled_alpha_word = %d" % alpha_word)
    print("scaled_beta_word = %d" % beta_word)
    print("scaled_bandwidth_mhz = %.4f" % (bandwidth(*words, *plant, latency=options.latency) / 1e6))
    print("scaled_phase_margin_deg = %.2f" % phase_margin(*words, *plant, latency=options.latency))
    print("scaled_peaking_db = %.3f" % peaking_db(*words, *plant, latency=options.latency))
    return 0


if __name__ == "__main__":
    sys.exit(main())
