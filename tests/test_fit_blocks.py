"""Block fit tests"""

import copy
import json
import math
import pathlib
import types

import numpy as np
import pytest

import fit_blocks as fb
import loop_bench as lb

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
CORNER = types.SimpleNamespace(vdd=VDD, name="tt")

# Made-up tank: 1.5 nH, binary MIM bits of 45 fF less 0.2 fF each, 0.13 fF a fine code
INDUCTANCE = 1.5e-9
FIXED = 1.60e-12
BITS = [45e-15 * 2 ** k - 0.2e-15 for k in range(5)]
FINE_UNIT = 0.13e-15


def tank_frequency(coarse, fine, bits=BITS, fixed=FIXED, unit=FINE_UNIT):
    load = fixed + sum(c for k, c in enumerate(bits) if (coarse >> k) & 1) + fine * unit
    return 1.0 / (2 * math.pi * math.sqrt(INDUCTANCE * load))


def segment_codes(name):
    for segment_name, coarse, fine, _ in fb.DCO_SEGMENTS:
        if segment_name == name:
            return coarse, fine
    raise KeyError(name)


def tank_points(bits=BITS):
    return [segment_codes(name) + (tank_frequency(*segment_codes(name), bits=bits),)
            for name in fb.TANK_POINTS]


def band_tables(parameters):
    return (np.array([fb.tank_frequency(parameters, c, 0) for c in range(32)]),
            np.array([fb.tank_frequency(parameters, c, 255) for c in range(32)]))


# Tank fit

def test_tank_fit_recovers_band_table():
    fine0, fine255 = band_tables(fb.fit_tank(tank_points()))
    true0 = np.array([tank_frequency(c, 0) for c in range(32)])
    true255 = np.array([tank_frequency(c, 255) for c in range(32)])
    print("worst band error %.3f kHz" % (max(np.max(abs(fine0 - true0)), np.max(abs(fine255 - true255))) / 1e3))
    assert np.allclose(fine0, true0, atol=1.0)
    assert np.allclose(fine255, true255, atol=1.0)


@pytest.mark.parametrize("bit", range(5))
def test_tank_fit_catches_a_doubled_bit(bit):
    bits = list(BITS)
    bits[bit] *= 2
    parameters = fb.fit_tank(tank_points(bits))
    held = [fb.tank_frequency(parameters, 12, fine) - tank_frequency(12, fine, bits) for fine in (0, 255)]
    print("bit %d doubled: held-out band off by %.0f and %.0f kHz" % (bit, held[0] / 1e3, held[1] / 1e3))
    assert abs(fb.worst_error(held)) > 10 * fb.HELD_LIMIT


def test_tank_fit_takes_up_curvature():
    # 1/f^2 quadratic in the load, as the swing moves the MOS capacitance
    def curved(coarse, fine):
        load = sum(BITS[k] for k in range(5) if (coarse >> k) & 1) + fine * FINE_UNIT
        value = INDUCTANCE * (FIXED + load + 0.3 * load * load / FIXED)
        return 1.0 / (2 * math.pi * math.sqrt(value))
    points = [segment_codes(name) + (curved(*segment_codes(name)),) for name in fb.TANK_POINTS]
    parameters = fb.fit_tank(points)
    for coarse in range(32):
        for fine in (0, 128, 255):
            assert fb.tank_frequency(parameters, coarse, fine) == pytest.approx(curved(coarse, fine), abs=2e3)


def test_tank_fit_follows_the_fine_gain_across_bands():
    # the fine units weigh 10% more in the bottom band than in the top one, most of it low down
    def drifting(coarse, fine):
        band = coarse / 31
        return tank_frequency(coarse, fine, unit=FINE_UNIT * (1 + 0.03 * band + 0.07 * band * band))
    points = [segment_codes(name) + (drifting(*segment_codes(name)),) for name in fb.TANK_POINTS]
    parameters = fb.fit_tank(points)
    for coarse in range(32):
        assert fb.tank_frequency(parameters, coarse, 255) == pytest.approx(drifting(coarse, 255), abs=2e3)


def test_tank_fit_needs_points_that_separate_the_law():
    points = tank_points()
    with pytest.raises(lb.BenchError):
        fb.fit_tank(points[:6])
    # code 15 for 16 leaves the bit count and the curvature apart unseen
    blind = [(15 if c == 16 else c, f, freq) for c, f, freq in points]
    with pytest.raises(lb.BenchError):
        fb.fit_tank(blind)
    points[2] = (15, 0, float("nan"))
    with pytest.raises(lb.BenchError):
        fb.fit_tank(points)
    points[2] = (15, 0, "3.1e9x")
    with pytest.raises(lb.BenchError):
        fb.fit_tank(points)


def test_band_overlap_known_answer():
    fine0 = [3.0e9, 2.99e9, 2.98e9]
    fine255 = [2.98e9, 2.97e9, 2.955e9]
    # pairs overlap by 10 of 20 MHz and by 10 of 20 MHz (the narrower one)
    assert fb.band_overlap(fine0, fine255) == pytest.approx(50.0)
    fine0[2] = 2.975e9
    assert fb.band_overlap(fine0, fine255) == pytest.approx(25.0)


# Settling

def crossings_of(frequency, stop, start=0.0):
    """Rising crossing times of a tank whose frequency follows frequency(t)."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1.0 / frequency(edges[-1]))
    return np.array(edges)


def test_settle_time_known_answer():
    tau = 2.5e-9
    step = 20e6
    final = 3.0e9
    edges = crossings_of(lambda t: final + step * math.exp(-t / tau), 40e-9)
    settle, lone = fb.settle_time(edges, 0.0, 40e-9, final)
    ideal = tau * math.log(step / fb.SETTLE_TOLERANCE)
    window = fb.SETTLE_PERIODS / final
    print("settle %.2f ns, first-order time %.2f ns" % (settle * 1e9, ideal * 1e9))
    assert ideal < settle < ideal + window
    assert lone == 0


def test_settle_time_skips_a_lone_window_and_fails_when_unsettled():
    final = 3.0e9
    edges = crossings_of(lambda t: final, 40e-9)
    edges[60] += 0.25e-12
    settle, lone = fb.settle_time(edges, 0.0, 40e-9, final)
    assert lone >= 1
    assert settle == 0.0
    drifting = crossings_of(lambda t: final + 5e6 * math.exp(-t / 20e-9), 40e-9)
    with pytest.raises(lb.BenchError):
        fb.settle_time(drifting, 0.0, 40e-9, final)


def test_window_frequency_and_tank_edges_known_answer():
    time = np.arange(0, 10e-9, 2e-12)
    waves = {"time": time, "v(ta)": 0.9 + 0.6 * np.sin(2 * math.pi * 3.01e9 * time),
             "v(tb)": 0.9 - 0.6 * np.sin(2 * math.pi * 3.01e9 * time)}
    edges, peaks = fb.tank_edges(waves)
    assert fb.window_frequency(edges, 1e-9, 9e-9) == pytest.approx(3.01e9, abs=2e3)
    assert np.allclose(peaks[:-1], 1.2, atol=0.01)


def test_step_tau_known_answer():
    assert fb.step_tau(21.7e-9, 390e6) == pytest.approx(21.7e-9 / math.log(7800))
    assert fb.step_tau(21.7e-9, -390e6) == pytest.approx(21.7e-9 / math.log(7800))
    with pytest.raises(lb.BenchError):
        fb.step_tau(5e-9, 20e3)


@pytest.mark.parametrize("sign", [1, -1])
def test_powerup_offset_known_answer(sign):
    start = 45e-9
    times = start + np.arange(0.5e-9, 50e-9, 1e-9)
    trace = [[t, sign * 40e6 * math.exp(-(t - start) / 8e-9)] for t in times]
    offset, decay = fb.powerup_offset(trace, start)
    assert offset == pytest.approx(sign * 40e6, rel=1e-6)
    assert decay == pytest.approx(8e-9, rel=1e-6)
    with pytest.raises(lb.BenchError):
        fb.powerup_offset(trace[:3], start)
    trace[10][1] = float("nan")
    with pytest.raises(lb.BenchError):
        fb.powerup_offset(trace, start)


# DTC

def test_inl_against_line():
    codes = np.arange(128)
    bow = 0.6e-12 * 4 * (codes / 127) * (1 - codes / 127)
    delays = 1.0e-9 + 5.5e-12 * codes + bow
    table = fb.dtc_table(delays)
    assert table["offset_s"] == pytest.approx(1.0e-9)
    assert table["step_s"] == pytest.approx(5.5e-12)
    assert table["full_scale_s"] == pytest.approx(127 * 5.5e-12)
    assert np.allclose(table["inl_s"], bow, atol=1e-18)
    # a tilted line leaves no INL at either end
    tilted = fb.dtc_table(delays + 0.1e-12 * codes)
    assert tilted["inl_s"][0] == 0.0 and abs(tilted["inl_s"][127]) < 1e-18
    assert np.allclose(tilted["inl_s"], bow, atol=1e-18)
    with pytest.raises(lb.BenchError):
        fb.dtc_table(delays[:127])
    with pytest.raises(lb.BenchError):
        fb.dtc_table(delays[::-1])


def made_up_dtc(codes):
    bit_delays = np.array([5.5, 11.02, 22.0, 44.1, 88.0, 176.3, 352.0])
    load = fb.dtc_bits(codes) @ bit_delays
    return (1000.0 + load - 2e-4 * load * load) * 1e-12


def test_dtc_law_recovers_every_code():
    law = fb.fit_dtc_law(fb.DTC_FIT_CODES, made_up_dtc(fb.DTC_FIT_CODES))
    every = np.arange(128)
    assert np.allclose(fb.dtc_model(law, every) * 1e-12, made_up_dtc(every), atol=1e-16)
    with pytest.raises(lb.BenchError):
        fb.fit_dtc_law([0, 1, 2, 4, 8, 16, 32, 64, 127, 3], made_up_dtc([0, 1, 2, 4, 8, 16, 32, 64, 127, 3])[:-1])
    with pytest.raises(lb.BenchError):
        fb.fit_dtc_law([0, 1, 2, 4, 8, 16, 32, 3, 5, 7], made_up_dtc([0, 1, 2, 4, 8, 16, 32, 3, 5, 7]))


def test_dtc_delays_read_from_log():
    codes = fb.dtc_codes()
    text = (CASES / "fit_dtc_good.log").read_text()
    delays = fb.dtc_delays(text, codes)
    assert delays[0] == pytest.approx(1.062257e-9)
    assert delays[-1] == pytest.approx(1.759310e-9)


@pytest.mark.parametrize("case", ["fit_dtc_garbled.log", "fit_dtc_missing.log", "fit_dtc_negative.log"])
def test_dtc_delays_garbled_or_missing_fail(case):
    with pytest.raises(lb.BenchError):
        fb.dtc_delays((CASES / case).read_text(), fb.dtc_codes())


# TDC

THRESHOLDS = np.array([4.9, 12.8, 20.0, 26.6, 33.7, 40.7, 48.6, 57.0, 65.2, 73.8, 81.9, 89.9, 98.0, 106.2,
                       115.5, 122.8]) * 1e-12
OFFSET = 1.3e-12


def made_up_conversions(intervals, thresholds=THRESHOLDS, offset=OFFSET):
    conversions = []
    slopes = 1 + 0.03 * np.sin(np.arange(16))
    for interval in intervals:
        margins = slopes * (abs(interval) - thresholds) + offset
        q = margins > offset
        resolve = 100e-12 + 10e-12 * q - 28e-12 * np.log(np.abs(margins - offset) / 1e-12)
        conversions.append(dict(interval_s=interval, q=[int(b) for b in q], sign=int(interval > 0),
                                margins_s=list(margins), resolve_s=list(resolve), done_delay_s=2.13e-9,
                                done_width_s=0.38e-9, rearm_s=1.0e-9))
    return conversions


def test_thresholds_from_made_up_bracketing():
    conversions = made_up_conversions(fb.tdc_intervals(CORNER))
    found = fb.fit_thresholds(conversions)
    print("offset %.3f ps, thresholds off by %.3f ps at most"
          % (found["arbiter"]["offset_s"] * 1e12, np.max(np.abs(found["thresholds_s"] - THRESHOLDS)) * 1e12))
    assert found["arbiter"]["offset_s"] == pytest.approx(OFFSET, abs=0.05e-12)
    assert np.allclose(found["thresholds_s"], THRESHOLDS, atol=0.05e-12)


def test_thresholds_fail_on_a_wrong_sign_a_bubble_or_a_short_sweep():
    conversions = made_up_conversions(fb.tdc_intervals(CORNER))
    wrong = copy.deepcopy(conversions)
    wrong[3]["sign"] = 1 - wrong[3]["sign"]
    with pytest.raises(lb.BenchError, match="sign"):
        fb.fit_thresholds(wrong)
    bubble = copy.deepcopy(conversions)
    bubble[4]["q"][1] = 0
    with pytest.raises(lb.BenchError):
        fb.fit_thresholds(bubble)
    short = [c for c in conversions if abs(c["interval_s"]) < 110e-12]
    with pytest.raises(lb.BenchError, match="not bracketed"):
        fb.fit_thresholds(short)
    incomplete = copy.deepcopy(conversions)
    del incomplete[2]["resolve_s"]
    with pytest.raises(lb.BenchError):
        fb.fit_thresholds(incomplete)


def pulse(time, start, width, edge=10e-12):
    return VDD * np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge + 1, 0, 1)


def test_tdc_conversions_read_synthetic_waves():
    intervals = [20e-12, -35e-12, 60e-12, -90e-12, 135e-12]
    time = np.arange(0, fb.TDC_FIRST + len(intervals) * fb.TDC_PERIOD, 1e-12)
    waves = {"time": time}
    names = ["ref", "fb", "done", "sign", "xpfd.reset_b"] + [q for q in lb.Q_BITS]
    names += ["xtdc.%s%d" % (line, k) for line in ("start", "stop") for k in range(16)]
    names += ["xtdc.xarbiter%d.%s_grant_b" % (k, side) for k in range(16) for side in ("start", "stop")]
    for name in names:
        waves["v(%s)" % name] = np.zeros_like(time)
    waves["v(xpfd.reset_b)"] += VDD
    for k in range(16):
        for side in ("start", "stop"):
            waves["v(xtdc.xarbiter%d.%s_grant_b)" % (k, side)] += VDD
    counts = []
    for index, interval in enumerate(intervals):
        base = fb.TDC_FIRST + index * fb.TDC_PERIOD
        ref = base + max(0.0, -interval)
        fbedge = base + max(0.0, interval)
        earlier = min(ref, fbedge)
        later = max(ref, fbedge)
        waves["v(ref)"] += pulse(time, ref, 1.5e-9)
        waves["v(fb)"] += pulse(time, fbedge, 1.5e-9)
        done = earlier + 2.1e-9
        waves["v(done)"] += pulse(time, done, 0.4e-9)
        waves["v(xpfd.reset_b)"] -= pulse(time, later + 0.6e-9, 0.4e-9)
        count = int(np.count_nonzero(abs(interval) - THRESHOLDS > 0))
        counts.append(count)
        for k in range(16):
            start = min(ref, fbedge) + 100e-12 + k * 16e-12
            stop = start + abs(interval) - THRESHOLDS[k]
            waves["v(xtdc.start%d)" % k] += pulse(time, start, 0.5e-9)
            waves["v(xtdc.stop%d)" % k] += pulse(time, stop, 0.5e-9)
            winner = "start" if k < count else "stop"
            waves["v(xtdc.xarbiter%d.%s_grant_b)" % (k, winner)] -= pulse(time, max(start, stop) + 40e-12, 0.4e-9)
        # code and sign held from 1.5 ns after the earlier edge until the next conversion
        hold = (time > earlier + 1.5e-9) & (time < earlier + fb.TDC_PERIOD - 0.2e-9)
        for k in range(16):
            if k < count:
                waves["v(q%d)" % k][hold] = VDD
        if interval > 0:
            waves["v(sign)"][hold] = VDD
    conversions = fb.tdc_conversions(CORNER, waves, len(intervals))
    for conversion, interval, count in zip(conversions, intervals, counts):
        assert conversion["interval_s"] == pytest.approx(interval, abs=0.05e-12)
        assert sum(conversion["q"]) == count
        assert conversion["sign"] == int(interval > 0)
        expected = abs(interval) - THRESHOLDS
        assert np.allclose(conversion["margins_s"], expected, atol=0.05e-12)
        assert conversion["done_delay_s"] == pytest.approx(2.1e-9, abs=1e-12)
        assert conversion["done_width_s"] == pytest.approx(0.4e-9, abs=2e-12)
        assert conversion["rearm_s"] == pytest.approx(1.0e-9, abs=2e-12)
        assert np.allclose(conversion["resolve_s"], 40e-12, atol=2e-12)
    print("done after the earlier edge: %s ps"
          % " ".join("%.1f" % (c["done_delay_s"] * 1e12) for c in conversions))


def test_tdc_done_after_the_later_edge_fails():
    intervals = fb.tdc_intervals(CORNER)
    fixed = made_up_conversions(intervals)
    tdc, _, _ = fb.fit_tdc(dict(tdc=dict(conversions=fixed)))
    assert tdc["done_delay_s"] == pytest.approx(2.13e-9)

    # done a fixed time after the later edge, as the first TDC raised it
    following = copy.deepcopy(fixed)
    for conversion in following:
        conversion["done_delay_s"] += abs(conversion["interval_s"])
    print("done after the earlier edge spread over %.1f ps"
          % ((max(c["done_delay_s"] for c in following) - min(c["done_delay_s"] for c in following)) * 1e12))
    with pytest.raises(lb.BenchError, match="fixed time"):
        fb.fit_tdc(dict(tdc=dict(conversions=following)))


# MMD

def test_mmd_delays_known_answer():
    time = np.arange(0, 14e-9, 1e-12)
    period = 1 / 3e9
    clock_edges = np.arange(0.1e-9, 14e-9, period)
    waves = {"time": time, "v(clk_div)": sum(pulse(time, t, period / 2) for t in clock_edges)}
    rises = clock_edges[16::16] + 70e-12
    waves["v(fb)"] = sum(pulse(time, t, 2 * period) for t in rises if t < 13e-9)
    delays = fb.mmd_delays(CORNER, waves)
    assert np.allclose(delays["rise_s"], 70e-12, atol=1e-12)
    assert np.allclose(delays["fall_s"], 70e-12, atol=1e-12)
    del waves["v(fb)"]
    with pytest.raises(Exception):
        fb.mmd_delays(CORNER, waves)


# Whole fit

def made_up_measurements():
    segments = []
    for (name, coarse, fine, _), start, stop in zip(fb.DCO_SEGMENTS, fb.segment_starts(fb.DCO_SEGMENTS)[:-1],
                                                    fb.segment_starts(fb.DCO_SEGMENTS)[1:]):
        segments.append(dict(name=name, coarse=coarse, fine=fine, start_s=start, stop_s=stop,
                             frequency_hz=tank_frequency(coarse, fine), drift_hz=0.0))
    start = 45e-9
    trace = [[t, 40e6 * math.exp(-(t - start) / 8e-9)] for t in start + np.arange(0.5e-9, 55e-9, 1e-9)]
    codes = fb.dtc_codes()
    intervals = fb.tdc_intervals(CORNER)
    return dict(
        corner="tt", vdd=VDD,
        dco=dict(segments=segments, fine=dict(settle_s=8e-9, lone_windows=0),
                 coarse=dict(settle_s=21.5e-9, lone_windows=0),
                 powerup=dict(start_s=start, settle_s=103e-9, lone_windows=0, trace=trace)),
        dtc=dict(codes=codes, delays_s=list(made_up_dtc(codes))),
        tdc=dict(conversions=made_up_conversions(intervals)),
        mmd=dict(rise_s=[60e-12, 62e-12], fall_s=[64e-12, 66e-12]))


def schema(entry):
    if isinstance(entry, dict):
        return {key: schema(value) for key, value in entry.items()}
    if isinstance(entry, list):
        return ("list", len(entry))
    return "value"


def test_fit_has_the_schema_of_the_fits_folder():
    result, _ = fb.fit(made_up_measurements(), "tt")
    reference = json.loads((ROOT / "model" / "fits" / "tt.json").read_text())
    reference["tdc"]["thresholds_s"] = [0.0] * 16
    assert schema(result) == schema(reference)
    assert "measured at tt by model/fit_blocks.py" in result["source"]
    json.dumps(result)


def test_fit_known_answers():
    result, report = fb.fit(made_up_measurements(), "tt")
    dco = result["dco"]
    assert dco["band_fine0_hz"][12] == pytest.approx(tank_frequency(12, 0), abs=1.0)
    assert dco["f_max_hz"] == pytest.approx(tank_frequency(0, 0), abs=1.0)
    assert dco["f_min_hz"] == pytest.approx(tank_frequency(31, 255), abs=1.0)
    step = tank_frequency(0, 0) - tank_frequency(31, 255)
    assert dco["coarse_tau_s"] == pytest.approx(21.5e-9 / math.log(step / 50e3))
    assert dco["powerup_offset_hz"] == pytest.approx(40e6, rel=1e-6)
    assert dco["powerup_tau_s"] == pytest.approx((103e-9 - 45e-9) / math.log(40e6 / 50e3), rel=1e-6)
    assert dco["start_delay_s"] == pytest.approx(45e-9)
    assert result["dtc"]["step_s"] == pytest.approx((made_up_dtc([127])[0] - made_up_dtc([0])[0]) / 127)
    assert np.allclose(result["tdc"]["thresholds_s"], THRESHOLDS, atol=0.05e-12)
    assert result["tdc"]["range_s"] == pytest.approx(THRESHOLDS[-1], abs=0.05e-12)
    assert result["tdc"]["largest_bin_s"] == pytest.approx(np.max(np.diff(np.r_[0, THRESHOLDS])), abs=0.1e-12)
    assert result["mmd"]["fb_delay_s"] == pytest.approx(63e-12)
    assert result["pfd"]["reset_delay_s"] == pytest.approx(1.0e-9)
    assert abs(report["dco"]["held_error_hz"]) < 1.0


def test_held_out_band_that_disagrees_fails():
    measurements = made_up_measurements()
    bits = list(BITS)
    bits[2] *= 1.01
    for segment in measurements["dco"]["segments"]:
        if segment["name"] in fb.HELD_POINTS:
            segment["frequency_hz"] = tank_frequency(segment["coarse"], segment["fine"], bits)
    with pytest.raises(lb.BenchError, match="held-out"):
        fb.fit(measurements, "tt")


def test_held_out_dtc_code_that_disagrees_fails():
    measurements = made_up_measurements()
    codes = measurements["dtc"]["codes"]
    measurements["dtc"]["delays_s"][codes.index(53)] += 0.5e-12
    with pytest.raises(lb.BenchError, match="held-out"):
        fb.fit(measurements, "tt")


@pytest.mark.parametrize("errors", [[-120e3, 80e3], [80e3, -120e3]])
def test_worst_error_in_either_order(errors):
    assert fb.worst_error(errors) == -120e3


@pytest.mark.parametrize("damage", ["missing", "nan", "garbled", "corner", "done"])
def test_fit_fails_on_missing_or_garbled_measurements(damage):
    measurements = made_up_measurements()
    if damage == "missing":
        del measurements["mmd"]["fall_s"]
    elif damage == "done":
        del measurements["tdc"]["conversions"][3]["done_delay_s"]
    elif damage == "nan":
        measurements["dco"]["segments"][4]["frequency_hz"] = float("nan")
    elif damage == "garbled":
        measurements["dco"]["coarse"]["settle_s"] = "21.5n"
    else:
        measurements["corner"] = "ss"
    with pytest.raises(lb.BenchError):
        fb.fit(measurements, "tt")
