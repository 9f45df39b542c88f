"""Noise budget tests"""

import math
import pathlib

import numpy as np
import pytest

import coefficients
import noise_budget as nb

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER = 2.95e9
LOW = nb.BAND_LOW_HZ
HIGH = nb.BAND_HIGH_HZ


def flat_dco(level_dbc):
    offsets = list(np.logspace(4, math.log10(50e6), 9))
    return dict(offsets_hz=offsets, l_dbc=[level_dbc] * len(offsets), carrier_hz=CARRIER)


# Integration and shaping

def test_flat_phase_noise_integrates():
    jitter = nb.shaped_jitter(*flat_dco(-100.0).values())
    expected = math.sqrt(2 * 1e-10 * (HIGH - LOW)) / (2 * math.pi * CARRIER)
    print("flat -100 dBc/Hz: %.4f ps" % (jitter * 1e12))
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_through_high_pass():
    # L = K/f^2 through |1 - H|^2 = f^2/(f^2 + a^2) has a closed-form integral
    corner = 2e6
    scale = 1e-12 * (1e6) ** 2
    offsets = np.logspace(4, math.log10(50e6), 31)
    levels = 10 * np.log10(scale / offsets ** 2)
    jitter = nb.shaped_jitter(offsets, levels, CARRIER, lambda f: f ** 2 / (f ** 2 + corner ** 2))
    power = 2 * scale / corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    expected = math.sqrt(power) / (2 * math.pi * CARRIER)
    print("1/f^2 high-passed: %.5f ps against %.5f" % (jitter * 1e12, expected * 1e12))
    assert jitter == pytest.approx(expected, rel=2e-3)
    unshaped = nb.shaped_jitter(offsets, levels, CARRIER)
    assert unshaped > 3 * jitter


def test_white_reference_jitter():
    sigma = 0.5e-12
    assert nb.white_time_jitter(sigma, 100e6) == pytest.approx(sigma * math.sqrt((HIGH - LOW) / HIGH), rel=1e-6)
    low_pass = nb.white_time_jitter(sigma, 100e6, lambda f: 1.0 / (1 + (f / 2e6) ** 2))
    expected = sigma * math.sqrt((math.atan(HIGH / 2e6) - math.atan(LOW / 2e6)) * 2e6 / (100e6 / 2))
    assert low_pass == pytest.approx(expected, rel=2e-3)


def nominal_loop():
    alpha, beta = coefficients.coefficients(100e6, 8e-12, 150e3, 29.5, 2e6, 1.0)
    return nb.Loop(alpha, beta, 8e-12, 1.0, 150e3, 29.5), alpha, beta


def test_loop_shapes_are_complementary():
    loop, alpha, beta = nominal_loop()
    frequency = np.array([1e4, 50e6])
    low = loop.low_pass(frequency)
    high = loop.high_pass(frequency)
    print("low pass %s, high pass %s" % (low, high))
    assert low[0] == pytest.approx(1.0, abs=1e-3) and high[0] < 1e-4
    assert low[1] < 0.05 and high[1] == pytest.approx(1.0, abs=0.2)
    expected = coefficients.bandwidth(alpha, beta, 100e6, 8e-12, 150e3, 29.5, latency=2)
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=1e-6)


def test_loop_has_two_cycles_of_latency():
    # the unscaled closed form reads 2.70 MHz at two cycles and 2.35 MHz at one
    loop, _, _ = nominal_loop()
    print("nominal loop %.4f MHz" % (loop.bandwidth_hz() / 1e6))
    assert loop.bandwidth_hz() == pytest.approx(2.7009e6, rel=2e-4)
    alpha, beta, _ = coefficients.scaled_coefficients(100e6, 8e-12, 150e3, 29.5, 2e6, 1.0, latency=2)
    assert nb.Loop(alpha, beta, 8e-12, 1.0, 150e3, 29.5).bandwidth_hz() == pytest.approx(2e6, rel=1e-6)


def test_tdc_gain_widens_the_loop():
    alpha, beta = coefficients.coefficients(100e6, 8e-12, 150e3, 29.5, 2e6, 1.0)
    single = nb.Loop(alpha, beta, 8e-12, 1.0, 150e3, 29.5).bandwidth_hz()
    double = nb.Loop(alpha, beta, 8e-12, 2.0, 150e3, 29.5).bandwidth_hz()
    print("bandwidth %.2f MHz at gain 1, %.2f MHz at gain 2" % (single / 1e6, double / 1e6))
    assert double > 1.5 * single


def test_budget_adds_in_squares():
    loop, _, _ = nominal_loop()
    parts = nb.budget(flat_dco(-300.0), loop, 0.6e-12, reference_s=0.0)
    assert parts["total"] == pytest.approx(0.6e-12, rel=1e-6)
    parts = nb.budget(flat_dco(-120.0), loop, 0.3e-12)
    expected = math.sqrt(parts["dco"] ** 2 + parts["reference"] ** 2 + (0.3e-12) ** 2)
    assert parts["total"] == pytest.approx(expected)
    assert 0.1e-12 < parts["reference"] < 0.3e-12


def test_worst_part_in_both_orders():
    assert nb.worst_part({"a": 0.4e-12, "b": 0.7e-12}) == ("b", 0.7e-12)
    assert nb.worst_part({"a": 0.7e-12, "b": 0.4e-12}) == ("a", 0.7e-12)
    with pytest.raises(nb.BenchError):
        nb.worst_part({})


# Quantization record

def test_quantization_of_a_tone():
    ratio = 29.5
    carrier = ratio * nb.REFERENCE_HZ
    amplitude_s = 1e-12
    phase = amplitude_s * carrier * np.sin(2 * math.pi * 2e6 * np.arange(65536) / nb.REFERENCE_HZ)
    jitter, result = nb.quantization_jitter(phase, ratio)
    assert jitter == pytest.approx(amplitude_s / math.sqrt(2), rel=0.01)
    assert result.carrier_hz == pytest.approx(carrier)


def test_quantization_case_turns_jitter_off():
    text = "fit = x\ncycles = 10\njitter_ps = 0.5\ncycle_trace = off\n"
    assert "jitter_ps = 0\n" in nb.quantization_text(text)
    with pytest.raises(nb.BenchError):
        nb.quantization_text("fit = x\ncycles = 10\n")


# DCO sensitivity and noise

def test_kick_steps_recovered():
    period = 1 / CARRIER
    plan, _ = nb.kick_plan(period)
    crossings = np.arange(int(plan[-1][0] / (period / 2)) + 40) * period / 2
    truth = np.random.default_rng(3).normal(0, 0.3e-12, len(plan))
    delayed = crossings.copy()
    for (moment, _), step in zip(plan, truth):
        delayed[crossings > moment + 1e-13] += step
    steps, measured_period, residual = nb.kick_steps(delayed, plan)
    assert measured_period == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16
    # a late edge is a lag in phase
    assert np.allclose(steps, -2 * math.pi * truth / period, atol=1e-6)


def test_isf_fit_separates_the_artifact():
    phases = np.tile(np.linspace(0, 2 * math.pi, 20, endpoint=False), 2).repeat(2)
    charges = np.tile([50e-15, -50e-15], 40)
    truth = np.array([1e9, -4e11, 1.2e11, 0, 0, 3e9, 0, 0, 0, 0, 0, 0, 0])
    artifact = 1e-3
    steps = nb.isf_at(truth, phases) * charges + artifact
    isf, even, residual = nb.fit_isf(phases, charges, steps)
    assert np.allclose(isf, truth, rtol=1e-6, atol=1e3)
    assert even[0] == pytest.approx(artifact)
    flipped, _, _ = nb.fit_isf(phases, -charges, steps)
    assert np.allclose(flipped, -truth, rtol=1e-6, atol=1e3)


def white_spectra(density, count):
    frequency = np.logspace(4, 10, 25)
    return [(frequency, np.full(frequency.shape, density)) for _ in range(count)]


def test_dco_white_noise_known_answer():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    density = 1e-22
    sensitivity = 4e11
    offsets = np.array([1e5, 1e6])
    levels = nb.dco_phase_noise([0.0, sensitivity, 0.0], phases, white_spectra(density, 16), CARRIER, offsets)
    expected = 10 * np.log10(sensitivity ** 2 / 2 * density / (2 * math.pi * offsets) ** 2 / 2)
    assert np.allclose(levels["total"], expected, atol=1e-6)
    assert np.all(levels["flicker"] < -250)


def test_dco_flicker_needs_a_mean_sensitivity():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    frequency = np.logspace(4, 10, 25)
    spectra = [(frequency, 1e-22 + 1e-22 * 1e9 / frequency)] * 16
    offsets = np.array([1e5])
    centred = nb.dco_phase_noise([0.0, 4e11, 0.0], phases, spectra, CARRIER, offsets)
    shifted = nb.dco_phase_noise([4e10, 4e11, 0.0], phases, spectra, CARRIER, offsets)
    flicker = 1e-22 * 1e9 / 1e5 - 1e-22 * 1e9 / CARRIER
    expected = 10 * math.log10((4e10) ** 2 * flicker / (2 * math.pi * 1e5) ** 2 / 2)
    assert centred["flicker"][0] < -250
    assert shifted["flicker"][0] == pytest.approx(expected, abs=0.05)


def test_spectra_must_reach_the_carrier():
    frequency = np.logspace(4, 9, 10)
    with pytest.raises(nb.BenchError, match="below the carrier"):
        nb.dco_phase_noise([0.0, 1.0, 0.0], [0.0], [(frequency, frequency * 0 + 1e-22)], CARRIER, [1e6])


def test_noise_point_files():
    frequency, density = nb.read_noise_point(CASES / "noise_point_good.txt")
    assert frequency[0] == pytest.approx(1e4)
    assert density[0] == pytest.approx(6.38503014e-10 ** 2)
    with pytest.raises(nb.BenchError):
        nb.read_noise_point(CASES / "noise_point_garbled.txt")
    with pytest.raises(nb.BenchError, match="not written"):
        nb.read_noise_point(CASES / "noise_point_absent.txt")


def test_middle_band_picks_nearest():
    fit = dict(dco=dict(band_fine0_hz=[3.05e9, 2.97e9, 2.90e9], band_fine255_hz=[3.02e9, 2.94e9, 2.87e9]))
    band, middle, gain = nb.middle_band(fit)
    assert band == 1 and middle == pytest.approx(2.955e9)
    assert gain == pytest.approx(30e6 / 255)
    fit["dco"]["band_fine0_hz"].reverse()
    fit["dco"]["band_fine255_hz"].reverse()
    assert nb.middle_band(fit)[0] == 1


# DTC ramp

def test_dtc_white_jitter_known_answer():
    frequency = np.logspace(4, 10, 25)
    density = np.full(frequency.shape, 4e-23)
    sigma, flicker = nb.dtc_jitter(frequency, density, 1e-3, 1e-9, np.array([1e5, 1e6]))
    assert sigma == pytest.approx(math.sqrt(4e-23 * 1e-9 / 2) / 1e-3)
    assert np.all(flicker < 1e-12 * (1e-9) ** 2 / (1e-3) ** 2 * 4e-23)
    doubled, _ = nb.dtc_jitter(frequency, density, 2e-3, 1e-9, np.array([1e5]))
    assert doubled == pytest.approx(sigma / 2)


def test_dtc_flicker_scales_the_delay():
    frequency = np.logspace(4, 10, 25)
    density = 4e-23 + 4e-23 * 1e8 / frequency
    _, flicker = nb.dtc_jitter(frequency, density, 1e-3, 1e-9, np.array([1e6]))
    assert flicker[0] == pytest.approx(4e-23 * 1e2 * (1e-9) ** 2 / (1e-3) ** 2, rel=0.02)


def test_time_density_integrates():
    offsets = np.logspace(4, math.log10(50e6), 9)
    jitter = nb.time_density_jitter(offsets, np.full(offsets.shape, 1e-32))
    assert jitter == pytest.approx(math.sqrt(1e-32 * (HIGH - LOW)), rel=1e-6)


def test_budget_counts_the_dtc():
    loop, _, _ = nominal_loop()
    offsets = list(np.logspace(4, math.log10(50e6), 9))
    dtc = dict(white_s=0.2e-12, offsets_hz=offsets, flicker_s2_hz=[0.0] * 9)
    parts = nb.budget(flat_dco(-300.0), loop, 0.0, dtc=dtc, reference_s=0.0)
    assert parts["dtc"] == pytest.approx(nb.white_time_jitter(0.2e-12, 100e6, loop.low_pass))
    assert parts["total"] == pytest.approx(parts["dtc"], rel=1e-6)


def test_noise_decks_leave_klu_out():
    import types

    corner = types.SimpleNamespace(header=pathlib.Path("header.spice"), netlist=pathlib.Path("cells.spice"))
    decks = [nb.noise_deck(corner, 11, 128, [(0.8, 0.8), (1.2, 0.3)]), nb.dtc_noise_deck(corner, 64)]
    for deck in decks:
        assert "klu" not in deck.lower()
        assert "num_threads=1" in deck
    assert "noise3.inoise_spectrum" in decks[0] and "alter vforce_a dc = 1.200000" in decks[0]
