"""Coefficient script tests"""

import math

import pytest

import coefficients as c

# worked example of the reference, Section II.1
EXAMPLE = dict(f_ref=52e6, step=2e-12, k_dco=500e3, n_div=46.1538)
EXAMPLE_PLANT = (EXAMPLE["f_ref"], EXAMPLE["step"], EXAMPLE["k_dco"], EXAMPLE["n_div"])


def example_coefficients():
    return c.coefficients(*EXAMPLE_PLANT, f_3db=2e6, zeta=1.0)


def test_known_alpha_beta():
    alpha, beta = example_coefficients()
    print("alpha %.5f beta %.6f" % (alpha, beta))
    assert alpha == pytest.approx(0.0972, abs=5e-5)
    assert beta == pytest.approx(0.0047, abs=5e-5)


def test_known_phase_margin():
    alpha, beta = example_coefficients()
    margin = c.phase_margin(alpha, beta, *EXAMPLE_PLANT)
    print("phase margin %.3f deg" % margin)
    assert margin == pytest.approx(76.36, abs=0.02)


def test_known_bandwidth():
    alpha, beta = example_coefficients()
    f_3db = c.bandwidth(alpha, beta, *EXAMPLE_PLANT)
    print("bandwidth %.4f MHz" % (f_3db / 1e6))
    assert f_3db == pytest.approx(2e6, rel=1e-3)


def test_natural_frequency_root():
    # the outer root of equation (9): 2 MHz at zeta 1 gives 5.062 Mrad/s
    assert c.natural_frequency(2e6, 1.0) == pytest.approx(5.0622e6, rel=1e-4)


def test_factor_of_two_is_caught():
    alpha, beta = example_coefficients()
    doubled = c.bandwidth(2 * alpha, 2 * beta, *EXAMPLE_PLANT)
    halved_step = c.coefficients(EXAMPLE["f_ref"], EXAMPLE["step"] / 2, EXAMPLE["k_dco"],
                                 EXAMPLE["n_div"], 2e6, 1.0)
    assert abs(doubled / 2e6 - 1) > 0.3
    assert halved_step[0] == pytest.approx(alpha / 2, rel=1e-9)
    assert halved_step[0] != pytest.approx(0.0972, abs=5e-4)


def test_swapped_alpha_beta_is_caught():
    alpha, beta = example_coefficients()
    swapped_margin = c.phase_margin(beta, alpha, *EXAMPLE_PLANT)
    print("swapped phase margin %.2f deg" % swapped_margin)
    assert abs(swapped_margin - 76.36) > 10


def test_bandwidth_scales_with_target():
    for target in (1.3e6, 3.0e6):
        alpha, beta = c.coefficients(*EXAMPLE_PLANT, f_3db=target, zeta=1.0)
        assert c.bandwidth(alpha, beta, *EXAMPLE_PLANT) == pytest.approx(target, rel=1e-3)


def test_eurilo_nominal():
    plant = (100e6, 8e-12, 150e3, 29.5)
    alpha, beta = c.coefficients(*plant, f_3db=2e6, zeta=1.0)
    print("eurilo alpha %.4f beta %.5f" % (alpha, beta))
    assert alpha == pytest.approx(1.593, abs=1e-3)
    assert beta == pytest.approx(0.0403, abs=1e-4)
    assert c.quantize(alpha, beta) == (408, 165)
    with_latency = c.bandwidth(alpha, beta, *plant, latency=1)
    assert 1.3e6 < with_latency < 3.0e6


@pytest.mark.parametrize("bad", [None, "52e6", float("nan"), -1.0, 0.0, True])
def test_missing_or_garbled_input_fails(bad):
    with pytest.raises((TypeError, ValueError)):
        c.coefficients(bad, 2e-12, 500e3, 46.1538, 2e6, 1.0)
    with pytest.raises((TypeError, ValueError)):
        c.coefficients(52e6, 2e-12, 500e3, 46.1538, bad, 1.0)


def test_command_line_garbled_argument_fails():
    with pytest.raises(SystemExit) as exit_info:
        c.main(["--step", "eight"])
    assert exit_info.value.code != 0


def test_command_line_prints_words(capsys):
    assert c.main([]) == 0
    out = capsys.readouterr().out
    assert "alpha_word = 408" in out
    assert "beta_word = 165" in out
