"""Coefficient script tests"""

import pathlib
import re

import pytest

import coefficients as c

ROOT = pathlib.Path(__file__).resolve().parents[1]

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


EURILO_PLANT = (100e6, 8e-12, 150e3, 29.5)
# the figures that the reset words came from, 8.57 ps and 113.5 kHz a fine code at tt
TYPICAL_PLANT = (100e6, 8.57e-12, 113.5e3, 29.5)


def test_eurilo_nominal():
    alpha, beta = c.coefficients(*EURILO_PLANT, f_3db=2e6, zeta=1.0)
    print("eurilo alpha %.4f beta %.5f" % (alpha, beta))
    assert alpha == pytest.approx(1.593, abs=1e-3)
    assert beta == pytest.approx(0.0403, abs=1e-4)
    assert c.quantize(alpha, beta) == (408, 165)


@pytest.mark.parametrize("latency, f_3db, margin, peaking", [(2, 2.7009e6, 61.28, 1.600), (1, 2.3453e6, 67.18, 1.447)])
def test_closed_form_widens_with_latency(latency, f_3db, margin, peaking):
    alpha, beta = c.coefficients(*EURILO_PLANT, f_3db=2e6, zeta=1.0)
    found = (c.bandwidth(alpha, beta, *EURILO_PLANT, latency=latency),
             c.phase_margin(alpha, beta, *EURILO_PLANT, latency=latency),
             c.peaking_db(alpha, beta, *EURILO_PLANT, latency=latency))
    print("latency %d: %.4f MHz, %.2f deg, %.3f dB" % (latency, found[0] / 1e6, found[1], found[2]))
    assert found[0] == pytest.approx(f_3db, rel=2e-4)
    assert found[1] == pytest.approx(margin, abs=0.02)
    assert found[2] == pytest.approx(peaking, abs=0.002)


def test_latency_scale_known_answer():
    alpha, beta, scale = c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=2)
    margin = c.phase_margin(alpha, beta, *EURILO_PLANT, latency=2)
    peaking = c.peaking_db(alpha, beta, *EURILO_PLANT, latency=2)
    print("scale %.5f: alpha %.5f beta %.6f, %.2f deg, %.3f dB" % (scale, alpha, beta, margin, peaking))
    assert scale == pytest.approx(0.76682, abs=5e-5)
    assert alpha == pytest.approx(1.22148, abs=5e-5)
    assert beta == pytest.approx(0.030917, abs=5e-6)
    assert c.bandwidth(alpha, beta, *EURILO_PLANT, latency=2) == pytest.approx(2e6, rel=1e-6)
    assert margin == pytest.approx(60.81, abs=0.02)
    assert peaking == pytest.approx(1.893, abs=0.002)


def test_latency_scale_catches_a_wrong_latency_or_a_factor_of_two():
    _, _, one = c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=1)
    _, _, three = c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=3)
    print("scale %.5f at latency 1, %.5f at latency 3" % (one, three))
    assert one == pytest.approx(0.85045, abs=5e-5)
    assert abs(one - 0.76682) > 0.05 and abs(three - 0.76682) > 0.05
    assert c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=0)[2] == 1.0
    alpha, beta, _ = c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=2)
    doubled = c.bandwidth(2 * alpha, 2 * beta, *EURILO_PLANT, latency=2)
    halved = c.bandwidth(alpha / 2, beta / 2, *EURILO_PLANT, latency=2)
    assert doubled > 2.6e6 and halved < 1.2e6


def test_latency_scale_does_not_depend_on_the_plant():
    _, _, nominal = c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=2)
    alpha, beta, typical = c.scaled_coefficients(*TYPICAL_PLANT, 2e6, 1.0, latency=2)
    assert typical == pytest.approx(nominal, rel=1e-9)
    assert alpha == pytest.approx(1.72931, abs=5e-5)
    assert beta == pytest.approx(0.043770, abs=5e-6)


def test_reset_words_are_the_scaled_closed_form_at_tt():
    words = c.quantize(*c.scaled_coefficients(*TYPICAL_PLANT, 2e6, 1.0, latency=2)[:2])
    print("reset words ALPHA %d BETA %d" % words)
    assert words == (443, 179)
    registers = (ROOT / "rtl" / "eurilo_registers.sv").read_text()
    assert re.findall(r"\balpha\s*<=\s*12'd(\d+);", registers) == [str(words[0])]
    assert re.findall(r"\bbeta\s*<=\s*12'd(\d+);", registers) == [str(words[1])]
    datasheet = (ROOT / "doc" / "datasheet.rst").read_text()
    for name, word in (("ALPHA", words[0]), ("BETA", words[1]), ("ALPHAUSED", words[0]), ("BETAUSED", words[1])):
        assert re.search(r"- %s\n\s+- R[W]?\n\s+- (\d+)\n" % name, datasheet)[1] == str(word)


@pytest.mark.parametrize("latency", [-1, 1.5, "2", None, True])
def test_latency_scale_refuses_a_bad_latency(latency):
    with pytest.raises((TypeError, ValueError)):
        c.scaled_coefficients(*EURILO_PLANT, 2e6, 1.0, latency=latency)
    with pytest.raises((TypeError, ValueError)):
        c.open_loop(1e6, 1.2, 0.03, *EURILO_PLANT, latency=latency)


@pytest.mark.parametrize("bad", [None, "2e6", float("nan"), -2e6, 0.0])
def test_latency_scale_refuses_a_bad_target(bad):
    with pytest.raises((TypeError, ValueError)):
        c.scaled_coefficients(*EURILO_PLANT, bad, 1.0, latency=2)


def test_latency_scale_fails_outside_its_bracket():
    # a target beyond Nyquist has no crossing, and must fail rather than return an end of the bracket
    with pytest.raises(ValueError):
        c.scaled_coefficients(*EURILO_PLANT, 60e6, 1.0, latency=2)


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
    print(out)
    assert "alpha_word = 408" in out
    assert "beta_word = 165" in out
    assert "latency = 2" in out
    assert "scale = 0.76682" in out
    assert "scaled_alpha_word = 313" in out
    assert "scaled_beta_word = 127" in out
    assert re.search(r"^scaled_bandwidth_mhz = 2\.00\d\d$", out, re.M)


def test_command_line_words_at_tt(capsys):
    assert c.main(["--step", "8.57e-12", "--k-dco", "113.5e3"]) == 0
    out = capsys.readouterr().out
    assert "scaled_alpha_word = 443" in out
    assert "scaled_beta_word = 179" in out


@pytest.mark.parametrize("latency", ["0", "-1", "two"])
def test_command_line_bad_latency_fails(latency):
    with pytest.raises(SystemExit) as exit_info:
        c.main(["--latency", latency])
    assert exit_info.value.code != 0
