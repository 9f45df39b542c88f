"""Phase noise tool tests"""

import math
import pathlib

import numpy as np
import pytest

import phase_noise as pn

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RATE = 100e6
CARRIER = 2.95e9


def sideband_dbc(amplitude_s, carrier=CARRIER):
    return 20 * math.log10(2 * math.pi * carrier * amplitude_s / 2)


def sine(amplitude_s, frequency_hz, length=4096):
    return amplitude_s * np.sin(2 * math.pi * frequency_hz * np.arange(length) / RATE)


def test_sine_file_spur():
    error, rate = pn.time_error_of_edges(pn.read_column(CASES / "noise_sine_edges.txt", "time"))
    level, offset, bin_hz = pn.largest_spur(error, rate, CARRIER)
    print("spur %.3f dBc at %.1f Hz, bin %.1f Hz" % (level, offset, bin_hz))
    assert rate == pytest.approx(RATE, rel=1e-9)
    assert level == pytest.approx(sideband_dbc(1e-12), abs=0.5)
    assert abs(offset - 3.1e6) <= bin_hz


@pytest.mark.parametrize("frequency", [3.1e6, 127 * RATE / 4096, 17.77e6])
def test_doubling_adds_6db(frequency):
    small, offset, bin_hz = pn.largest_spur(sine(0.5e-12, frequency), RATE, CARRIER)
    large, _, _ = pn.largest_spur(sine(1e-12, frequency), RATE, CARRIER)
    print("%.4g Hz: %.3f and %.3f dBc" % (frequency, small, large))
    assert large - small == pytest.approx(6.02, abs=0.01)
    assert small == pytest.approx(sideband_dbc(0.5e-12), abs=0.5)
    assert abs(offset - frequency) <= bin_hz


def test_larger_of_two_tones_in_both_orders():
    for first, second in ((1e-12, 0.3e-12), (0.3e-12, 1e-12)):
        record = sine(first, 2e6) + sine(second, 9e6)
        level, offset, _ = pn.largest_spur(record, RATE, CARRIER)
        assert offset == pytest.approx(2e6 if first > second else 9e6, rel=0.01)
        assert level == pytest.approx(sideband_dbc(max(first, second)), abs=0.5)


def test_spectrum_of_tone_integrates_to_its_power():
    amplitude = 1e-12
    result = pn.spectrum(sine(amplitude, 127 * RATE / 4096), RATE, CARRIER)
    jitter = pn.integrated_jitter(result, 1e6, 50e6)
    print("tone jitter %.4f ps, bin %.1f Hz" % (jitter * 1e12, result.bin_hz))
    assert result.bin_hz == pytest.approx(RATE / 4096)
    assert jitter == pytest.approx(amplitude / math.sqrt(2), rel=0.01)


def test_white_time_error_level_and_jitter():
    sigma = 0.3e-12
    record = np.random.default_rng(7).normal(0, sigma, 65536)
    result = pn.spectrum(record, RATE, CARRIER, segments=15)
    expected = 10 * math.log10((2 * math.pi * CARRIER * sigma) ** 2 / (RATE / 2) / 2)
    median = float(np.median(result.l_dbc))
    print("white L %.2f dBc/Hz against %.2f" % (median, expected))
    assert abs(np.mean(10 ** (result.l_dbc / 10)) / 10 ** (expected / 10) - 1) < 0.05
    full = pn.integrated_jitter(pn.spectrum(record, RATE, CARRIER), 10e3, 50e6)
    assert full == pytest.approx(sigma * math.sqrt(1 - 10e3 / 50e6), rel=0.03)
    half = pn.integrated_jitter(pn.spectrum(record, RATE, CARRIER), 10e3, 25e6)
    assert half == pytest.approx(sigma / math.sqrt(2), rel=0.03)


def test_band_below_resolution_fails():
    result = pn.spectrum(sine(1e-12, 3e6, length=1024), RATE, CARRIER)
    with pytest.raises(pn.PhaseNoiseError, match="cannot resolve"):
        pn.integrated_jitter(result, 10e3, 50e6)


def test_missing_file_fails():
    with pytest.raises(pn.PhaseNoiseError, match="no such file"):
        pn.read_column(CASES / "noise_edges_absent.txt", "time")


def test_garbled_line_fails():
    with pytest.raises(pn.PhaseNoiseError, match="line 80"):
        pn.read_column(CASES / "noise_edges_garbled.txt", "time")


def test_too_few_samples_fail():
    with pytest.raises(pn.PhaseNoiseError, match="at least"):
        pn.read_column(CASES / "noise_edges_short.txt", "time")
    with pytest.raises(pn.PhaseNoiseError, match="at least"):
        pn.spectrum(np.zeros(10), RATE, CARRIER)


def test_command_line(capsys):
    assert pn.main([str(CASES / "noise_sine_edges.txt"), "--carrier", str(CARRIER), "--band", "30e3", "50e6"]) == 0
    text = capsys.readouterr().out
    assert "spur_dbc = -40.6" in text
    assert pn.main([str(CASES / "noise_edges_garbled.txt")]) == 1
