"""Loop bench measurement tests"""

import types

import numpy as np
import pytest

import loop_bench as lb
import waveform as w

VDD = 1.8
CORNER = types.SimpleNamespace(vdd=VDD, name="tt")
PINS = {bit: "a" + bit for bit in lb.FINE_BITS + lb.COARSE_BITS + lb.CODE_BITS + lb.RATIO_BITS + ["sync"]}
EDGE = 10e-12
GRID = 1e-12


def square(time, rises, falls):
    """A 0 to VDD wave with linear edges of EDGE at the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - fall) / EDGE, 0, 1)
        level = np.maximum(level, up - down)
    return VDD * level


def pulses(time, starts, width):
    return square(time, starts, [start + width for start in starts])


def bus(time, changes, values, names):
    """Bus waves (names MSB first) that take values[k] from changes[k] on."""
    waves = {}
    for index, name in enumerate(names):
        shift = len(names) - 1 - index
        level = np.zeros_like(time)
        for change, value in zip(changes, values):
            level = np.where(time >= change, ((value >> shift) & 1) * VDD, level)
        waves[name] = level
    return waves


def loop_waves(errors, counts, signs, ratios, fines, done_delay=1e-9):
    """A synthetic loop run with known phase errors, TDC codes, divider periods and fine codes."""
    cycles = len(errors)
    ref = [2e-9 + k * lb.T_REF for k in range(cycles)]
    fb = [r + e for r, e in zip(ref, errors)]
    stop = ref[-1] + lb.T_REF
    time = np.arange(0, stop, GRID)
    waves = {"time": time,
             "v(dtc_out)": pulses(time, ref, lb.T_REF / 2),
             "v(fb)": pulses(time, fb, lb.T_REF / 2)}

    # divider clock with ratios[k] rising edges in (fb[k], fb[k+1]]
    clock = []
    for k in range(cycles - 1):
        span = fb[k + 1] - fb[k]
        clock += [fb[k] + span * (j + 1) / ratios[k] - 20e-12 for j in range(ratios[k])]
    waves["v(clk_div)"] = pulses(time, clock, 50e-12)

    # conversion read on done, held until the next one
    done = [f + done_delay for f in fb]
    waves["v(done)"] = pulses(time, done, 2e-9)
    q_names = ["v(%s)" % bit for bit in lb.Q_BITS]
    thermometer = [(1 << count) - 1 for count in counts]
    waves.update(bus(time, [d - 100e-12 for d in done], thermometer, q_names))
    waves.update(bus(time, [d - 100e-12 for d in done], [int(s) for s in signs], ["v(sign)"]))

    # ratio command and fine code set just after each fb edge
    ratio_names = ["v(%s)" % PINS[b] for b in lb.RATIO_BITS]
    waves.update(bus(time, [f + 0.5e-9 for f in fb], [r - 16 for r in ratios], ratio_names))
    fine_names = ["v(%s)" % PINS[b] for b in lb.FINE_BITS]
    waves.update(bus(time, [f + 0.5e-9 for f in fb], fines, fine_names))
    return waves


ERRORS = [45e-12, 30e-12, -12e-12, 7e-12, -3e-12, 2e-12]
COUNTS = [5, 3, 1, 0, 0, 0]
SIGNS = [True, True, False, True, False, True]
RATIOS = [29, 30, 29, 29, 30, 29]
FINES = [155, 140, 133, 136, 135, 136]


def test_conversions_known_answer():
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    result = lb.conversions(CORNER, waves, PINS, 0.0)
    print("errors %s ps" % np.round(result["errors"] * 1e12, 2))
    assert np.allclose(result["errors"], ERRORS, atol=0.05e-12)
    assert list(result["codes"]) == [11, 7, -3, 1, -1, 1]
    assert list(result["periods"]) == RATIOS[:-1]
    assert list(result["commanded"]) == RATIOS[:-1]
    assert list(result["fine"]) == FINES
    assert all(result["has_done"])


def test_conversions_leave_out_a_conversion_past_the_end():
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    end = 2e-9 + 5 * lb.T_REF + ERRORS[-1] + 0.6e-9
    keep = waves["time"] < end
    waves = {name: values[keep] for name, values in waves.items()}
    result = lb.conversions(CORNER, waves, PINS, 0.0)
    assert list(result["fine"]) == FINES
    assert list(result["has_done"]) == [True] * 5 + [False]


def test_conversions_late_fb_is_positive_and_early_negative():
    early = lb.conversions(CORNER, loop_waves([-40e-12] * 5, [4] * 5, [False] * 5, [29] * 5, [128] * 5),
                           PINS, 0.0)
    late = lb.conversions(CORNER, loop_waves([40e-12] * 5, [4] * 5, [True] * 5, [29] * 5, [128] * 5),
                          PINS, 0.0)
    assert np.allclose(early["errors"], -40e-12, atol=0.05e-12)
    assert np.allclose(late["errors"], 40e-12, atol=0.05e-12)
    assert list(early["codes"][:-1]) == [-9] * 4
    assert list(late["codes"][:-1]) == [9] * 4


def test_conversions_missing_or_garbled_signal_fails():
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    del waves["v(done)"]
    with pytest.raises(w.WaveformError):
        lb.conversions(CORNER, waves, PINS, 0.0)
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    waves["v(fb)"][5000] = np.nan
    with pytest.raises(w.WaveformError):
        lb.conversions(CORNER, waves, PINS, 0.0)


def test_conversions_fails_on_unpaired_or_too_few_edges():
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    waves["v(dtc_out)"][waves["time"] > 40e-9] = 0.0
    with pytest.raises(lb.BenchError):
        lb.conversions(CORNER, waves, PINS, 0.0)
    waves = loop_waves(ERRORS, COUNTS, SIGNS, RATIOS, FINES)
    with pytest.raises(lb.BenchError):
        lb.conversions(CORNER, waves, PINS, 40e-9)


def test_ratio_errors_counts_each_mismatch():
    result = dict(commanded=np.array([29, 30, 29, 29]), periods=np.array([29, 30, 29, 29]))
    assert lb.ratio_errors(result) == (0, 4)
    result["periods"] = np.array([29, 29, 29, 30])
    assert lb.ratio_errors(result) == (2, 4)


def filter_run(codes, alpha_word, beta_word, preset=140, latency=2):
    """Fine codes in force after each fb edge when the RTL filter takes a code sequence with this latency."""
    integrator = preset * 8192
    fine = [preset] * latency
    for code in codes:
        fine_sum = integrator - alpha_word * code * 16
        fine.append(int(np.clip((fine_sum + 4096) >> 13, 0, 255)))
        integrator -= beta_word * code
    return np.array(fine[:len(codes)])


def sign_case(codes, errors, fine=None, latency=2):
    presets = dict(alpha=1101, beta=446)
    codes = np.array(codes)
    if fine is None:
        fine = filter_run(codes, presets["alpha"], presets["beta"], latency=latency)
    result = dict(errors=np.array(errors), codes=codes, fine=fine,
                  has_done=np.ones(len(codes), dtype=bool))
    return result, presets


CODES = [11, 9, 7, -5, -7, 3, 1]
PHASES = [45e-12, 38e-12, 29e-12, -21e-12, -27e-12, 14e-12, 5e-12]

# a loop ringing from one side to the other, each error beyond two steps
RINGING_CODES = [11, -9, 9, -11, 9, -9, 7, -7]
RINGING_PHASES = [45e-12, -37e-12, 36e-12, -44e-12, 37e-12, -35e-12, 29e-12, -28e-12]


def test_bench_runs_at_two_cycles_of_latency():
    assert lb.LATENCY == 2


def test_sign_errors_right_sign_passes():
    result, presets = sign_case(CODES, PHASES)
    wrong, checked = lb.sign_errors(result, presets, 8e-12, -1.0)
    print("fine %s" % result["fine"])
    assert (wrong, checked) == (0, 4)


def test_proportional_steps_known_answer():
    result, presets = sign_case(RINGING_CODES, RINGING_PHASES)
    steps = lb.proportional_steps(result, presets)
    expected = -presets["alpha"] / 512.0 * np.array(RINGING_CODES, dtype=float)
    print("steps %s\nexpected %s" % (np.round(steps, 2), np.round(expected, 2)))
    assert np.isnan(steps[0]) and np.all(np.isnan(steps[-2:]))
    # the fine code is rounded to whole codes twice
    assert np.allclose(steps[1:-2], expected[1:-2], atol=1.0)
    assert lb.sign_errors(result, presets, 8e-12, -1.0) == (0, 5)


def test_sign_errors_refuse_a_record_of_one_cycle_of_latency():
    result, presets = sign_case(RINGING_CODES, RINGING_PHASES, latency=1)
    steps = lb.proportional_steps(result, presets)
    print("one-cycle record read at two cycles: steps %s" % np.round(steps, 2))
    assert lb.sign_errors(result, presets, 8e-12, -1.0) == (5, 5)
    assert lb.sign_errors(result, presets, 8e-12, -1.0, latency=1) == (0, 6)
    result, presets = sign_case(RINGING_CODES, RINGING_PHASES, latency=3)
    assert lb.sign_errors(result, presets, 8e-12, -1.0)[0] > 0


def test_sign_errors_catch_a_swapped_tuning_sign():
    result, presets = sign_case(CODES, PHASES)
    assert lb.sign_errors(result, presets, 8e-12, 1.0) == (4, 4)


def test_sign_errors_catch_one_wrong_step_of_either_sign():
    for flipped in (1, 4):
        codes = list(CODES)
        codes[flipped] = -codes[flipped]
        result, presets = sign_case(CODES, PHASES, filter_run(np.array(codes), 1101, 446))
        assert lb.sign_errors(result, presets, 8e-12, -1.0) == (1, 4)


def test_sign_errors_skip_a_missing_conversion():
    result, presets = sign_case(RINGING_CODES, RINGING_PHASES)
    result["has_done"][2] = False
    # conversion 2 and the one after it lose their check
    assert lb.sign_errors(result, presets, 8e-12, -1.0) == (0, 3)


def test_sign_errors_refuse_a_bad_latency_or_record():
    result, presets = sign_case(CODES, PHASES)
    for latency in (0, -1):
        with pytest.raises((lb.BenchError, ValueError)):
            lb.sign_errors(result, presets, 8e-12, -1.0, latency=latency)
    with pytest.raises(TypeError):
        lb.sign_errors(result, presets, 8e-12, -1.0, latency=2.0)
    with pytest.raises(lb.BenchError):
        lb.sign_errors(dict(result, fine=result["fine"][:-1]), presets, 8e-12, -1.0)


def test_loop_coefficients_take_the_latency_scale():
    alpha, beta, scale = lb.loop_coefficients(8.57e-12, 113.5e3)
    print("alpha %.5f beta %.6f scale %.5f" % (alpha, beta, scale))
    assert scale == pytest.approx(0.76682, abs=5e-5)
    # the bench's ratio of 29.37 moves the words a little from the reset words at 29.5
    assert alpha == pytest.approx(1.72931 * lb.RATIO / 29.5, rel=1e-4)
    assert beta == pytest.approx(0.043770 * lb.RATIO / 29.5, rel=1e-4)


def test_code_misses_catch_a_count_or_sign_off():
    result = dict(errors=np.array([45e-12, -30e-12, 3e-12, -12e-12, 200e-12]),
                  codes=np.array([11, -7, -1, -3, 33]), has_done=np.ones(5, dtype=bool))
    assert lb.code_misses(result, 8e-12) == (0, 5)
    result["codes"] = np.array([11, 7, -1, -3, 33])
    assert lb.code_misses(result, 8e-12) == (1, 5)
    result["codes"] = np.array([23, -7, -1, -3, 33])
    assert lb.code_misses(result, 8e-12) == (1, 5)
    assert lb.code_misses(dict(result, codes=np.array([11, -7, -1, -3, 33])), 4e-12)[0] == 3


def lock_case(codes, errors, has_done=None):
    codes = np.array(codes)
    if has_done is None:
        has_done = np.ones(codes.size, dtype=bool)
    return dict(codes=codes, errors=np.array(errors), has_done=np.array(has_done))


def test_locked_run_counts_the_trailing_run():
    ending = lock_case([11, 7, 3, 1, -1, -3, 1], [45e-12, 30e-12, 14e-12, 3e-12, -2e-12, -9e-12, 4e-12])
    starting = lock_case([1, -1, 3, 7, 11, 9, 5], [4e-12, -2e-12, 9e-12, 30e-12, 45e-12, 38e-12, 21e-12])
    assert lb.locked_run(ending, 8e-12)[0] == 5
    assert lb.locked_run(starting, 8e-12)[0] == 0


def test_locked_run_breaks_on_a_code_or_an_error_beyond_the_limits():
    by_code = lock_case([1, -1, 5, 1, -1], [2e-12] * 5)
    by_error = lock_case([1, -1, 1, 1, -1], [2e-12, 2e-12, 17e-12, 2e-12, 2e-12])
    assert lb.locked_run(by_code, 8e-12)[0] == 2
    assert lb.locked_run(by_error, 8e-12)[0] == 2
    assert lb.locked_run(by_error, 9e-12)[0] == 5


def test_locked_run_drops_a_last_cycle_with_no_conversion():
    case = lock_case([1, -1, 1, 0], [2e-12] * 4, [True, True, True, False])
    assert lb.locked_run(case, 8e-12)[0] == 3
    case = lock_case([1, -1, 1, 0], [2e-12] * 4, [True, False, True, False])
    assert lb.locked_run(case, 8e-12)[0] == 1


def test_reference_shifts_give_the_wanted_error_at_every_conversion():
    errors = np.array([280.6e-12, 154.5e-12, -312.6e-12, -312.9e-12, -313.1e-12])
    shifts = lb.reference_shifts(errors, 45e-12)
    # fb stays put in the open loop, so each error falls by the amount its reference edge moves later
    assert np.allclose(errors - shifts, 45e-12, atol=1e-18)
    assert shifts[0] > 0 and shifts[-1] < 0
    with pytest.raises(lb.BenchError):
        lb.reference_shifts(np.array([280.6e-12, 154.5e-12, -312.6e-12]), 45e-12)
    with pytest.raises(lb.BenchError):
        lb.reference_shifts(np.array([45e-12]), 45e-12)
    # two errors one DTC step of 9.1 ps apart pass only with a tolerance of 1.5 steps
    dithered = np.array([-2156.5e-12, -2282.4e-12, -2746.5e-12, -2753.4e-12, -2751.4e-12])
    assert np.allclose(lb.reference_shifts(dithered, 40e-12, settled=13.65e-12), dithered - 40e-12)
    with pytest.raises(lb.BenchError):
        lb.reference_shifts(dithered[:4], 40e-12, settled=2e-12)
    with pytest.raises(lb.BenchError):
        lb.reference_shifts(np.array([45e-12, np.nan]), 45e-12)


def test_shifted_edges_take_the_shift_of_their_conversion():
    shifts = np.array([3e-12, 2e-12, -1e-12])
    edges = lb.shifted_edges(50e-9, 7, shifts)
    offsets = np.array(edges) - (50e-9 + np.arange(7) * lb.T_REF)
    assert np.allclose(offsets, [3e-12, 3e-12, 3e-12, 2e-12, -1e-12, -1e-12, -1e-12], atol=1e-18)


def test_reference_edges_lead_the_anchor():
    edges = lb.reference_edges(150e-9, 1.4e-9, 5)
    assert edges[2] == pytest.approx(148.6e-9)
    assert np.allclose(np.diff(edges), lb.T_REF)


def test_fb_prediction_scales_and_extends():
    fb = np.array([9.8e-9, 19.6e-9, 29.4e-9])
    assert lb.predict_fb(fb, 1, 1.01, 9.9e-9) == pytest.approx(19.796e-9)
    assert lb.predict_fb(fb, 4, 1.01, 9.9e-9) == pytest.approx(29.694e-9 + 2 * 9.9e-9)
    with pytest.raises(lb.BenchError):
        lb.predict_fb(fb[::-1], 1, 1.01, 9.9e-9)
    with pytest.raises(lb.BenchError):
        lb.predict_fb(fb[:1], 1, 1.01, 9.9e-9)
    with pytest.raises(lb.BenchError):
        lb.predict_fb(fb, 1, 3.0, 9.9e-9)


def test_hold_covers_the_settling_time():
    assert lb.hold_cycles(120e-9, 9.87e-9) == 16
    assert lb.hold_cycles(0.0, 9.87e-9) == 3
    assert lb.first_loop_edge(lb.hold_cycles(50e-9, 9.874e-9), True) * 9.874e-9 > 50e-9
    assert lb.first_loop_edge(lb.hold_cycles(50e-9, 9.874e-9), False) * 9.874e-9 > 50e-9
    with pytest.raises(lb.BenchError):
        lb.hold_cycles(120e-9, 0.0)
    with pytest.raises(lb.BenchError):
        lb.hold_cycles(float("nan"), 9.87e-9)


def test_first_loop_edge_counts_the_start_edge():
    # the logic leaves reset after its 8th edge, which is crossing 6 when fb starts high
    assert lb.first_loop_edge(8, True) == 6
    assert lb.first_loop_edge(8, False) == 7
    with pytest.raises(lb.BenchError):
        lb.first_loop_edge(3, True)


def test_tdc_step_known_answer_and_signs():
    intervals = [32e-12, 96e-12, -32e-12, -96e-12, 64e-12, -64e-12]
    counts = [4, 12, 4, 12, 8, 8]
    signs = [True, True, False, False, True, False]
    assert lb.fit_tdc_step(intervals, counts, signs) == pytest.approx(8e-12)
    assert lb.fit_tdc_step(intervals, [2, 6, 2, 6, 4, 4], signs) == pytest.approx(16e-12)
    with pytest.raises(lb.BenchError):
        lb.fit_tdc_step(intervals, counts, [not s for s in signs])
    with pytest.raises(lb.BenchError):
        lb.fit_tdc_step(intervals, counts[:-1], signs)
    with pytest.raises(lb.BenchError):
        lb.fit_tdc_step(intervals, [12, 4, 12, 4, 8, 8], signs)


def test_dtc_step_known_answer():
    short, step = 1.0e-9, 5.5e-12
    text = "".join("delay_%d = %.6e\n" % (k, short + (127 * step if k % 2 else 0))
                   for k in range(1, lb.DTC_CYCLES))
    found_step, found_short = lb.dtc_result(text)
    assert found_step == pytest.approx(step, rel=1e-6)
    assert found_short == pytest.approx(short, rel=1e-6)


def test_read_values_missing_or_garbled_fails():
    assert lb.read_values("a = 1\nb = 2.5e-3\n", ["a", "b"], "case") == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(lb.BenchError):
        lb.read_values("a = 1\n", ["a", "b"], "case")
    with pytest.raises(lb.BenchError):
        lb.read_values("a = 1\nb = garbled\n", ["a", "b"], "case")
    with pytest.raises(lb.BenchError):
        lb.dtc_result("delay_1 = 1e-9\n")


def test_dco_frequency_and_fine_slope():
    frequency = 2.9375e9
    time = np.arange(0, 60e-9, 6.5e-12)
    swing = np.sin(2 * np.pi * frequency * time + 0.3)
    found = w.frequency(time, swing, 20e-9, 40e-9)
    print("frequency %.6f GHz" % (found / 1e9))
    assert found == pytest.approx(frequency, rel=2e-5)
    with pytest.raises(w.WaveformError):
        w.frequency(time, swing, 20e-9, 20.5e-9)
    assert lb.dco_fine_slope((2.9471e9, 2.9329e9), (64, 192)) == pytest.approx(-110.9375e3)
    with pytest.raises(lb.BenchError):
        lb.dco_fine_slope((2.9329e9, 2.9471e9), (64, 192))


def test_settling_check_fails_on_drift_of_either_sign():
    lb.check_settled("case", 2.95e9, 2.95e9 + 40e3)
    lb.check_settled("case", 2.95e9 + 40e3, 2.95e9)
    with pytest.raises(lb.BenchError):
        lb.check_settled("case", 2.95e9, 2.95e9 + 60e3)
    with pytest.raises(lb.BenchError):
        lb.check_settled("case", 2.95e9 + 60e3, 2.95e9)


def write_raw(path, waves):
    names = list(waves)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: %d" % len(names), "No. Points: %d" % len(waves["time"]), "Variables:"]
    header += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([waves[name] for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def dco_waves(frequency, drift=0.0):
    time = np.arange(0, lb.DCO_SETTLE + lb.FREQUENCY_WINDOW, 2e-12)
    phase = 2 * np.pi * (frequency * time + 0.5 * drift / lb.DCO_SETTLE * time ** 2)
    fb_edges = np.arange(1e-9, time[-1], 29 / frequency)
    return {"time": time, "v(ta)": 0.9 + 0.3 * np.sin(phase), "v(tb)": 0.9 - 0.3 * np.sin(phase),
            "v(fb)": pulses(time, fb_edges, 2e-9)}


def test_dco_run_known_frequency_and_drift(tmp_path):
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    write_raw(tmp_path / "steady.raw", dco_waves(2.95e9))
    run = lb.dco_result(corner, "steady")
    assert run["frequency"] == pytest.approx(2.95e9, rel=1e-5)
    assert abs(run["drift"]) < 5e3
    assert not run["fb_high_at_start"]
    assert np.allclose(np.diff(run["fb"]), 29 / 2.95e9, rtol=1e-4)
    for drift in (400e3, -400e3):
        write_raw(tmp_path / "drifting.raw", dco_waves(2.95e9, drift))
        with pytest.raises(lb.BenchError):
            lb.dco_result(corner, "drifting")
    with pytest.raises(OSError):
        lb.dco_result(corner, "missing")


def test_open_loop_errors_known_answer_and_missing_edges():
    waves = loop_waves([-61.6e-12, -61.3e-12, -60.9e-12], [7, 7, 7], [False] * 3, [29] * 3, [195] * 3)
    fb_edges, errors = lb.open_loop_errors(CORNER, waves, 0.0)
    assert np.allclose(errors, [-61.6e-12, -61.3e-12, -60.9e-12], atol=0.05e-12)
    with pytest.raises(lb.BenchError):
        lb.open_loop_errors(CORNER, waves, 15e-9)
    del waves["v(dtc_out)"]
    with pytest.raises(w.WaveformError):
        lb.open_loop_errors(CORNER, waves, 0.0)


def test_closest_band_in_either_order():
    near = (3.0, 12, 131.0, 110e3, "near")
    far = (40.0, 13, 88.0, 112e3, "far")
    assert lb.closest_to_middle([near, far])[4] == "near"
    assert lb.closest_to_middle([far, near])[4] == "near"
    with pytest.raises(lb.BenchError):
        lb.closest_to_middle([])


def test_every_deck_carries_the_restart_edge():
    presets = dict(nint=29, nfrac=24248, dtcgain=0, alpha=0, beta=0, fine=128, coarse=12,
                   cancel=0, reset_cycles=9)
    first = lb.SYNC_RELEASE + 2 * lb.T_REF
    for parts, edges in (("oscillator", []), ("loop", [first])):
        body, _ = lb.loop_body(CORNER, presets, edges, 30e-9, parts)
        source = next(line for line in body.splitlines() if line.startswith("vrefsrc"))
        assert "%.6e" % lb.SYNC_RELEASE in source
        assert "aadc [vss_d fb " not in body


def test_reference_edge_inside_the_restart_cycle_fails():
    presets = dict(nint=29, nfrac=24248, dtcgain=0, alpha=0, beta=0, fine=128, coarse=12,
                   cancel=0, reset_cycles=9)
    with pytest.raises(lb.BenchError):
        lb.loop_body(CORNER, presets, [lb.SYNC_RELEASE + 0.5 * lb.T_REF], 30e-9, "loop")


def dtc_text(delay_of):
    return "".join("delay_%d = %.6e\n" % (k, delay_of(code)) for k, code in enumerate(lb.DTC_CODES) if k)


def test_dtc_table_known_answer_and_interpolation():
    bow = lambda code: 0.4e-12 * 4 * (code / 127) * (1 - code / 127)
    table = lb.dtc_table(dtc_text(lambda code: 1e-9 + 5.5e-12 * code + bow(code)))
    assert table.size == 128 and table[0] == 0
    assert table[127] == pytest.approx(127 * 5.5e-12, rel=1e-6)
    for code in (8, 64, 120):
        assert table[code] == pytest.approx(5.5e-12 * code + bow(code), abs=2e-15)
    assert table[4] == pytest.approx((table[0] + table[8]) / 2, abs=2e-15)


def test_dtc_table_fails_on_a_falling_delay_or_a_missing_code():
    with pytest.raises(lb.BenchError):
        lb.dtc_table(dtc_text(lambda code: 1e-9 + 5.5e-12 * code - (60e-12 if code == 64 else 0)))
    with pytest.raises(lb.BenchError):
        lb.dtc_table(dtc_text(lambda code: 1e-9 + 5.5e-12 * code).replace("delay_3 =", "delay_x ="))


def test_step_error_known_answer_and_the_worst_of_either_sign():
    step = 45e-12
    transistor = np.array([45, 30, 18, 9, 4, 1]) * 1e-12
    assert lb.step_error(transistor, transistor, step) == 0
    model = transistor + np.array([0, 2, -9, 3, 0, 0]) * 1e-12
    assert lb.step_error(transistor, model, step) == pytest.approx(0.2)
    assert lb.step_error(model, transistor, step) == pytest.approx(0.2)
    assert lb.step_error(transistor, 2 * transistor, step) == pytest.approx(1.0)
    assert lb.step_error(transistor, model[:5], step) == pytest.approx(0.2)


def test_step_error_fails_on_too_few_conversions_or_no_step():
    with pytest.raises(lb.BenchError):
        lb.step_error([45e-12, 30e-12, 18e-12], [45e-12, 30e-12, 18e-12], 45e-12)
    with pytest.raises(lb.BenchError):
        lb.step_error(np.ones(8), np.ones(8), 0.0)


def test_open_loop_errors_wrong_count_fails():
    waves = loop_waves([-61.6e-12, -61.3e-12, -60.9e-12], [7, 7, 7], [False] * 3, [29] * 3, [195] * 3)
    assert lb.open_loop_errors(CORNER, waves, 0.0, 3)[0].size == 3
    with pytest.raises(lb.BenchError):
        lb.open_loop_errors(CORNER, waves, 0.0, 4)


def test_behavioural_deck_carries_the_restart_edge_and_the_gains(tmp_path):
    corner = types.SimpleNamespace(vdd=VDD, name="tt", folder=tmp_path)
    fit = dict(frequency=2.937e9, k_fine=113e3, dtc_delay0=1.07e-9, dtc_step=5.5e-12,
               dtc_table=np.arange(128) * 5.5e-12, tdc_step=8.6e-12)
    presets = dict(nint=29, nfrac=24248, dtcgain=15878, alpha=575, beta=466, fine=173, coarse=12,
                   cancel=1, reset_cycles=9)
    body, _ = lb.behav_body(corner, fit, presets, [60e-9, 70e-9], 80e-9, "run")
    edges = [float(line) for line in (tmp_path / "run_ref.txt").read_text().split()]
    assert edges == pytest.approx([lb.SYNC_RELEASE * 1e12, 60e3, 70e3])
    table = [float(line) for line in (tmp_path / "run_dtc.txt").read_text().split()]
    assert len(table) == 128 and table[127] == pytest.approx(127 * 5.5)
    assert "f_top=%.6e" % (2.937e9 + 173 * 113e3) in body
    assert '"+dtc_lsb=5.5000"' in body and '"+ref_file:run_ref.txt"' in body
    with pytest.raises(lb.BenchError):
        lb.behav_body(corner, fit, presets, [70e-9, 60e-9], 80e-9, "run")


def test_settling_deck_replaces_the_oscillator_and_keeps_the_tdc():
    presets = dict(nint=29, nfrac=24248, dtcgain=15878, alpha=575, beta=233, fine=173, coarse=12,
                   cancel=1, reset_cycles=5)
    osc = dict(frequency=2.937e9, fine_preset=173, coarse_preset=12, fine_gain=113e3, coarse_gain=0.0,
               mmd_delay=60.0)
    body, _ = lb.loop_body(CORNER, presets, [lb.SYNC_RELEASE + 2 * lb.T_REF], 80e-9, "settle", osc)
    assert "eurilo_dco" not in body and "eurilo_mmd" not in body and "eurilo_buf" not in body
    assert "eurilo_tdc" in body and "eurilo_dtc" in body and "eurilo_pfd" in body
    assert '"+frequency=2.937000e+09"' in body and "%.4g" % lb.SETTLE_MAX_STEP in body
    whole, _ = lb.loop_body(CORNER, presets, [lb.SYNC_RELEASE + 2 * lb.T_REF], 80e-9, "loop")
    assert "eurilo_osc_behav" not in whole and "%.4g\n" % lb.MAX_STEP in whole


def test_decks_with_the_tdc_start_the_pfd_in_reset():
    presets = dict(nint=29, nfrac=24248, dtcgain=15878, alpha=575, beta=233, fine=173, coarse=12,
                   cancel=1, reset_cycles=5)
    osc = dict(frequency=2.937e9, fine_preset=173, coarse_preset=12, fine_gain=113e3, coarse_gain=0.0,
               mmd_delay=60.0)
    edges = [lb.SYNC_RELEASE + 2 * lb.T_REF]
    for parts in ("loop", "settle"):
        body, _ = lb.loop_body(CORNER, presets, edges, 80e-9, parts, osc)
        assert ".ic v(xpfd.reset_b)=0 v(sign)=0 v(q15)=0" in body
    body, _ = lb.loop_body(CORNER, presets, [], 80e-9, "oscillator")
    assert "xpfd.reset_b" not in body


def test_settled_limit_takes_error_feedback_and_inl():
    # the behavioural placement at ff on the extracted DTC: the last two
    # errors -394.4 and -401.5 ps with a 3.4868 ps step are settled
    errors = np.array([450.3e-12, 324.2e-12, 198.2e-12, 72.1e-12, -394.8e-12, -394.4e-12, -401.5e-12])
    limit = lb.settled_limit(3.4868e-12)
    shifts = lb.reference_shifts(errors, 40e-12, settled=limit)
    assert np.allclose(shifts, errors - 40e-12)
    # the transient before the DTC follows the modulator is not, even at ss
    with pytest.raises(lb.BenchError, match="have not settled"):
        lb.reference_shifts(errors[:4], 40e-12, settled=lb.settled_limit(9.93e-12))
