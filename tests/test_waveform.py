"""Waveform measurement tests"""

import pathlib

import numpy as np
import pytest

import waveform as w

CASES = pathlib.Path(__file__).parent / "cases"


def write_binary_raw(path, names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: %d" % len(names), "No. Points: %d" % len(table), "Variables:"]
    header += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([time, np.sin(time * 1e9), 2 * time])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], table)
    waves = w.read_raw(tmp_path / "a.raw")
    assert np.allclose(waves["v(b)"], 2 * time)
    assert np.allclose(w.signal(waves, "V(A)"), np.sin(time * 1e9))


def test_truncated_binary_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([time, time])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-20])
    with pytest.raises(w.WaveformError):
        w.read_raw(tmp_path / "cut.raw")


def test_garbled_ascii_raw_fails():
    with pytest.raises(w.WaveformError):
        w.read_raw(CASES / "cut_short_ascii_raw.txt")


def test_missing_file_and_signal_fail(tmp_path):
    with pytest.raises(OSError):
        w.read_raw(tmp_path / "none.raw")
    with pytest.raises(w.WaveformError):
        w.signal({"time": np.zeros(3)}, "v(fb)")


def test_crossings_known_frequency_and_edge():
    period = 1 / 2.95e9
    time = np.linspace(0, 40 * period, 40 * 200 + 1)
    wave = np.sin(2 * np.pi * time / period)
    rising = w.crossings(time, wave, 0.0, rising=True)
    falling = w.crossings(time, wave, 0.0, rising=False)
    print("period %.4f ps" % (np.mean(np.diff(rising)) * 1e12))
    assert np.mean(np.diff(rising)) == pytest.approx(period, rel=1e-6)
    # the start at exactly zero is no crossing, so the first rise is one period in
    assert rising[0] == pytest.approx(period, rel=1e-6)
    assert falling[0] == pytest.approx(period / 2, rel=1e-6)


def test_pair_errors_sign_and_window():
    reference = np.arange(10) * 10e-9
    feedback = reference + np.array([5, -5, 20, -20, 0, 1, -1, 3e3, 7, -7]) * 1e-12
    kept, errors, dropped = w.pair_errors(reference, feedback, window=1e-9)
    assert dropped == 1
    assert errors[0] == pytest.approx(5e-12)
    assert errors[1] == pytest.approx(-5e-12)
    assert errors[2] == pytest.approx(20e-12)


def test_edges_between_and_trailing_run():
    edges = np.arange(100) * 1.0
    assert list(w.edges_between(edges, [0.0, 29.0], [29.0, 60.0])) == [29, 31]
    assert w.trailing_run([True, False, True, True]) == 2
    assert w.trailing_run([False, True, True, False]) == 0
    assert w.trailing_run([True, True]) == 2


def test_bus_value_msb_first():
    time = np.array([0.0, 1.0])
    waves = {"time": time, "b1": np.array([1.8, 1.8]), "b0": np.array([0.0, 0.0])}
    assert list(w.bus_value(waves, [0.5], ["b1", "b0"], 0.9)) == [2]
    assert list(w.bus_value(waves, [0.5], ["b0", "b1"], 0.9)) == [1]


def test_mean_power_sign():
    time = np.linspace(0, 1e-6, 101)
    current = -np.full_like(time, 2e-3)
    assert w.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(3.6e-3)
    with pytest.raises(w.WaveformError):
        w.mean_power(time, current, 1.8, 2e-6, 3e-6)
