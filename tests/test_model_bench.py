"""Measurement arithmetic of the model bench."""

import importlib.util
import math
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCIES = [0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 5e6, 6e6, 8e6, 12e6]


def first_order_db(frequency, corner):
    return -10.0 * math.log10(1.0 + (frequency / corner) ** 2)


def second_order_db(frequency, natural, damping=1.0):
    s = 2j * math.pi * frequency
    w = 2 * math.pi * natural
    response = (2 * damping * w * s + w * w) / (s * s + 2 * damping * w * s + w * w)
    return 20.0 * math.log10(abs(response))


# -3 dB point

def test_first_order_corner():
    print("first-order response with its corner at 2.2 MHz")
    gains = [first_order_db(f, 2.2e6) for f in FREQUENCIES]
    assert bench.minus_3db_frequency(FREQUENCIES, gains) == pytest.approx(2.2e6, rel=0.01)


def test_second_order_corner_with_peaking():
    # A type-II loop at damping 1 peaks by about 2 dB and crosses -3 dB at
    # 2.482 times its natural frequency
    print("second-order response, natural frequency 0.8 MHz, damping 1")
    gains = [second_order_db(f, 0.8e6) for f in FREQUENCIES]
    assert max(gains) > 1.0
    assert bench.minus_3db_frequency(FREQUENCIES, gains) == pytest.approx(2.482 * 0.8e6, rel=0.02)


def test_corner_does_not_depend_on_order_of_points():
    gains = [first_order_db(f, 1.7e6) for f in FREQUENCIES]
    forward = bench.minus_3db_frequency(FREQUENCIES, gains)
    backward = bench.minus_3db_frequency(FREQUENCIES[::-1], gains[::-1])
    assert forward == backward


def test_first_crossing_is_taken():
    gains = [0.0, 1.0, -4.0, 0.5, -6.0]
    frequencies = [1e6, 2e6, 3e6, 4e6, 5e6]
    found = bench.minus_3db_frequency(frequencies, gains)
    assert 2e6 < found < 3e6


@pytest.mark.parametrize("gains", [[0.0, -1.0, -2.0], [-4.0, -5.0, -6.0], [0.0, math.nan, -6.0]])
def test_response_without_a_crossing_fails(gains):
    with pytest.raises(bench.BenchError):
        bench.minus_3db_frequency([1e6, 2e6, 3e6], gains)


def test_transfer_of_a_delayed_scaled_tone():
    print("tone at 2 MHz scaled by 0.6 and delayed by 30 degrees")
    cycles = np.arange(24000)
    stimulus = np.sin(2 * np.pi * 2e6 * cycles / 1e8)
    response = 0.6 * np.sin(2 * np.pi * 2e6 * cycles / 1e8 - math.radians(30)) + 5.0
    found = bench.transfer(response, stimulus, 2e6)
    assert abs(found) == pytest.approx(0.6, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(-30.0, abs=0.1)


def test_transfer_needs_matching_records():
    with pytest.raises(bench.BenchError):
        bench.transfer(np.zeros(100), np.zeros(90), 1e6)
    with pytest.raises(bench.BenchError):
        bench.transfer(np.ones(100), np.ones(100), 1e6)


# Output phase

def test_output_phase_of_a_following_dco():
    # A DCO that follows a late reference edge exactly shows no error, and
    # one that ignores it shows the whole offset at the carrier
    ratio = 29.5
    cycles = np.arange(1000, dtype=float)
    offsets = 3.0 * np.sin(2 * np.pi * cycles / 50)
    carrier = ratio * bench.REFERENCE_HZ
    following = dict(cycle=cycles, ref_offset_ps=offsets, dco_cycles=ratio * (cycles + 1))
    ignoring = dict(cycle=cycles, ref_offset_ps=offsets,
                    dco_cycles=ratio * (cycles + 1) + carrier * offsets * 1e-12)
    assert np.allclose(bench.output_phase(following, ratio), carrier * offsets * 1e-12)
    assert np.allclose(bench.output_phase(ignoring, ratio), 0.0)


# Spur level

def test_spur_of_a_known_tone():
    # 1 ps peak at 2.95 GHz is -40.7 dBc a sideband. The drift of 0.2 DCO
    # periods over the record must not leak into the low bins.
    nfrac = 24248
    length = bench.spur_window(nfrac)
    bins = bench.fractional_bins(nfrac, length)
    tone = bins[3]
    print("1 ps tone on bin %d of %d" % (tone, length))
    rng = np.random.default_rng(7)
    cycles = np.arange(length)
    phase = 1e-12 * 2.95e9 * np.sin(2 * np.pi * tone * cycles / length + 0.4)
    phase += 1e-4 * rng.standard_normal(length) + 0.2 * cycles / length
    level, found = bench.worst_spur(phase, nfrac)
    assert found == tone
    assert level == pytest.approx(-40.66, abs=0.05)


def test_spur_ignores_tones_off_the_fractional_bins():
    nfrac = 8
    length = bench.spur_window(nfrac)
    bins = bench.fractional_bins(nfrac, length)
    cycles = np.arange(length)
    phase = 0.01 * np.sin(2 * np.pi * (bins[0] + 2) * cycles / length)
    phase += 0.001 * np.sin(2 * np.pi * bins[1] * cycles / length)
    level, found = bench.worst_spur(phase, nfrac)
    assert found == bins[1]
    assert level == pytest.approx(20 * math.log10(math.pi * 0.001), abs=0.05)


@pytest.mark.parametrize("nfrac", [1, 2, 8, 66, 13117, 32775, 65470])
def test_spur_window_resolves_the_fraction(nfrac):
    length = bench.spur_window(nfrac)
    bins = bench.fractional_bins(nfrac, length)
    tone = round(length * min(nfrac, 65536 - nfrac) / 65536)
    assert bins[0] >= bench.SPUR_LOWEST_BIN
    assert tone in bins
    assert length & (length - 1) == 0


def test_integer_has_no_fractional_spur():
    with pytest.raises(bench.BenchError):
        bench.fractional_bins(0, 32768)


def test_dbc_of_phase_amplitude():
    assert bench.dbc_of(1e-12 * 2.95e9) == pytest.approx(-40.66, abs=0.01)
    assert bench.dbc_of(0.0) == -math.inf


# Lock time

def test_lock_time_leaves_out_calibration():
    # ENABLE at cycle 10, calibration from cycle 600 to 899, lock from 1000
    status = np.full(1200, 1)
    status[:11] = 0
    status[200:600] = 3
    status[600:900] = 4
    status[900:1000] = 5
    status[1000:] = 6 | bench.LOCKED_BIT
    case = bench.Case("lock", "made_up", 29, 32768, 1, 1200)
    found = bench.analyse_lock(case, dict(status=status), {"CTRL": 10})
    assert found["calibration_us"] == pytest.approx(3.00)
    assert found["total_us"] == pytest.approx(9.91)
    assert found["lock_us"] == pytest.approx(6.91)


def test_lock_time_without_lock_fails():
    case = bench.Case("lock", "made_up", 29, 32768, 1, 500)
    with pytest.raises(bench.BenchError):
        bench.analyse_lock(case, dict(status=np.full(500, 3)), {"CTRL": 10})


# Worst of

@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_furthest_outside(order):
    figures = dict(list({"a": 2.0, "b": 3.6, "c": 1.2}.items())[::order])
    assert bench.worst_bandwidth(figures) == ("b", 3.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_low_side(order):
    figures = dict(list({"a": 1.0, "b": 2.9}.items())[::order])
    assert bench.worst_bandwidth(figures) == ("a", 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_inside_is_nearest_a_limit(order):
    figures = dict(list({"a": 2.0, "b": 1.4}.items())[::order])
    assert bench.worst_bandwidth(figures) == ("b", 1.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_highest(order):
    figures = dict(list({"a": -52.0, "b": -38.5, "c": -45.0}.items())[::order])
    assert bench.worst_highest(figures) == ("b", -38.5)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_highest({})
    with pytest.raises(bench.BenchError):
        bench.worst_bandwidth({})


# Inputs

def test_phase_trace_is_read():
    columns = bench.read_phase(CASES / "model_phase_good.phase")
    assert list(columns["cycle"]) == [0, 1, 2, 3]
    assert columns["dco_cycles"][3] == pytest.approx(118.0)


@pytest.mark.parametrize("name", ["model_phase_garbled.phase", "model_phase_header.phase",
                                  "model_phase_gap.phase", "model_phase_missing.phase"])
def test_bad_phase_trace_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_phase(CASES / name)


def test_summary_is_read():
    summary = bench.read_summary(CASES / "model_summary_good.summary")
    assert bench.summary_number(summary, "final_alpha_used", "good") == 584


@pytest.mark.parametrize("name", ["model_summary_garbled.summary", "model_summary_missing.summary"])
def test_bad_summary_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_summary(CASES / name)


def test_summary_without_the_number_fails():
    summary = bench.read_summary(CASES / "model_summary_good.summary")
    with pytest.raises(bench.BenchError):
        bench.summary_number(summary, "final_beta_used", "good")


def test_garbled_events_fail(tmp_path):
    path = tmp_path / "run.events"
    path.write_text("10 write 8 CTRL 29\n12 wrote 8 NINT\n")
    with pytest.raises(bench.BenchError):
        bench.read_events(path)


# Cases

def test_band_edges_of_the_typical_fit():
    fit = json.loads((ROOT / "model" / "fits" / "tt.json").read_text())
    band, edges = bench.band_edge_fractions(fit)
    top, bottom = (nint * bench.REFERENCE_HZ + nfrac * bench.REFERENCE_HZ / 65536 for nint, nfrac in edges)
    assert top == pytest.approx(fit["dco"]["band_fine0_hz"][band], abs=1e3)
    assert bottom == pytest.approx(fit["dco"]["band_fine255_hz"][band], abs=1e3)
    assert 2.88e9 < bottom < top < 3.02e9


def test_case_text():
    case = bench.Case("spur_moved", "example", 29, 8, 5, 40000, moves=bench.supply_moves(1.03, 0.999))
    text = case.text("/tmp/fit.json")
    assert "write = 8 NFRAC 8" in text
    assert "move = LOCKED+500 dtc_factor 1.030000" in text
    assert "phase_trace = on" in text


def test_spur_run_out_of_lock_counts_as_the_carrier():
    nfrac = 32768 + 7
    length = bench.spur_window(nfrac)
    cycles = length + bench.LOCK_SETTLE_CYCLES + 100
    status = np.full(cycles, 6 | bench.LOCKED_BIT)
    status[:50] = 3
    status[cycles - 10:] = 2
    case = bench.Case("spur", "made_up", 29, nfrac, 1, cycles)
    found = bench.analyse_spur(case, dict(status=status), {}, None, 1.0)
    assert found["spur_dbc"] == 0.0 and found["unlocked"] == 10
    status[:] = 3
    with pytest.raises(bench.BenchError):
        bench.analyse_spur(case, dict(status=status), {}, None, 1.0)
