"""Frequency monitor: prescaler model, logic bench checks and model bench figure."""

import importlib.util
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIT = ROOT / "model" / "fits" / "tt.json"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load("logic_bench", ROOT / "benches" / "logic_bench.py")
model_bench = load("model_bench", ROOT / "benches" / "model_bench.py")


# Prescaler model

def prescaler(binary, *arguments):
    result = subprocess.run([str(binary), str(FIT), "prescaler", *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


@pytest.mark.parametrize("codes", [["coarse=16", "fine=128"], ["coarse=0", "fine=0"], ["coarse=31", "fine=255"]])
def test_prescaler_divides_by_32(probe, codes):
    values = prescaler(probe, *codes, "enable_from=40", "enable_until=80")
    assert values["periods_min"] == pytest.approx(32.0, abs=1e-6)
    assert values["periods_max"] == pytest.approx(32.0, abs=1e-6)
    expected = 40 * 10e-9 * values["dco_hz"] / 32
    assert abs(values["rises"] - expected) <= 1.0


def test_prescaler_starts_from_reset(probe):
    values = prescaler(probe, "enable_from=40", "enable_until=60")
    assert 15.0 < values["periods_to_first"] <= 16.0


def test_prescaler_is_quiet_when_disabled(probe):
    values = prescaler(probe, "enable_from=40", "enable_until=60")
    assert values["rises"] > 10
    assert values["rises_after_disable"] == 0
    assert values["mon_clk_at_end"] == 0


def test_prescaler_halt_stops_its_edges(probe):
    values = prescaler(probe, "enable_from=40", "enable_until=80", "halt_cycle=50")
    assert 5 <= values["rises"] <= 12
    assert values["rises_after_halt"] == 0


def test_prescaler_moves_in_a_case_file(probe, tmp_path):
    case = tmp_path / "halt.case"
    case.write_text("fit = tt\nmove = 300 prescaler_halt\nmove = 400 prescaler_run\n")
    result = subprocess.run([str(probe), "case", str(case)], capture_output=True, text=True, check=True)
    assert "move = 300 prescaler_halt 0" in result.stdout
    assert "move = 400 prescaler_run 0" in result.stdout
    case.write_text("fit = tt\nmove = 300 prescaler_halt 1\n")
    result = subprocess.run([str(probe), "case", str(case)], capture_output=True, text=True)
    assert result.returncode != 0


# Logic bench checks on made-up traces

CASE_TEXT = ("fit = tt\nwrite = 8 NINT 29\nwrite = 8 NFRAC 32768\nwrite = 8 CTRL 0x1D\n"
             "write = LOCKED+200 MONCTRL 1\nexpect = monitor_count LOCKED+200 MONCTRL\n")
START = 300
GATE_END = START + logic_bench.MONITOR_LEAD + logic_bench.MONITOR_GATE
CYCLES = GATE_END + 100


def monitor_rows(count=3776, mean=0, rms=512, codes=(1, -1), flags=logic_bench.MONITOR_DONE, arrive=GATE_END + 10,
                 old_count=0):
    rows = []
    for cycle in range(CYCLES):
        row = {"cycle": cycle, "time_s": (cycle + 1) * 1e-8, "phase_error_ps": 1.0,
               "tdc_code": codes[cycle % len(codes)], "code": 30, "fine": 150, "coarse": 11, "p": 13, "sync": 0,
               "locked": 1, "status": 0x416, "gain": 15793, "fine_read": 150, "dco_hz": 2.95e9,
               "monitor": 0, "moncount": old_count, "tdcmean": 0, "tdcrms": 0}
        if cycle > START:
            row["moncount"] = 0
            row["monitor"] = 1
        if cycle >= arrive:
            row.update(monitor=flags, moncount=count, tdcmean=mean, tdcrms=rms)
        rows.append(row)
    return rows


def judged_run(folder, rows):
    case_path = folder / "monitor.case"
    case_path.write_text(CASE_TEXT)
    lines = [",".join(logic_bench.TRACE_COLUMNS)]
    lines += [",".join(str(row[column]) for column in logic_bench.TRACE_COLUMNS) for row in rows]
    (folder / "monitor.csv").write_text("\n".join(lines) + "\n")
    (folder / "monitor.summary").write_text(f"case = monitor\ncycles = {len(rows)}\n")
    (folder / "monitor.events").write_text(f"8 write 8 CTRL 29\n{START} write LOCKED+200 MONCTRL 1\n")
    return logic_bench.Run(logic_bench.read_case(case_path), folder)


def test_count_within_two(tmp_path):
    # 29.5 x 128 = 3776 prescaler edges in 40.96 us
    for count, wanted in ((3776, True), (3778, True), (3774, True), (3779, False), (3773, False), (1888, False)):
        run = judged_run(tmp_path, monitor_rows(count=count))
        passed, figure = logic_bench.check_monitor_count(run, "LOCKED+200", "MONCTRL")
        assert passed == wanted, figure
    run = judged_run(tmp_path, monitor_rows(count=3776))
    assert "against 3776.0" in logic_bench.check_monitor_count(run, "LOCKED+200", "MONCTRL")[1]


def test_count_with_error_fails(tmp_path):
    flags = logic_bench.MONITOR_DONE | logic_bench.MONITOR_ERROR
    run = judged_run(tmp_path, monitor_rows(flags=flags))
    assert not logic_bench.check_monitor_count(run, "LOCKED+200", "MONCTRL")[0]


def test_count_without_done_fails(tmp_path):
    run = judged_run(tmp_path, monitor_rows(arrive=CYCLES + 1))
    passed, figure = logic_bench.check_monitor_count(run, "LOCKED+200", "MONCTRL")
    assert not passed and "no DONE" in figure


@pytest.mark.parametrize("codes, mean, rms, wanted", [
    # half steps: +1, -1 gives mean 0 and rms one half step
    ((1, -1), 0, 512, True),
    ((1, -1), 0, 1024, False),
    ((1, -1), 0, 256, False),
    # +3, +1 gives a mean of one step and an rms of sqrt(5) / 2 steps
    ((3, 1), 1024, 1145, True),
    ((3, 1), -1024, 1145, False),
    ((3, 1), 2048, 1145, False),
])
def test_statistics_against_the_codes(tmp_path, codes, mean, rms, wanted):
    run = judged_run(tmp_path, monitor_rows(codes=codes, mean=mean, rms=rms))
    passed, figure = logic_bench.check_monitor_count(run, "LOCKED+200", "MONCTRL")
    assert passed == wanted, figure


def test_error_run(tmp_path):
    flags = logic_bench.MONITOR_DONE | logic_bench.MONITOR_ERROR
    timeout = START + logic_bench.MONITOR_LEAD + logic_bench.MONITOR_GATE + logic_bench.MONITOR_TIMEOUT
    run = judged_run(tmp_path, monitor_rows(count=0, flags=flags, arrive=timeout, old_count=3776))
    passed, figure = logic_bench.check_monitor_error(run, "LOCKED+200", "MONCTRL")
    assert passed, figure

    # An old count still readable after the start
    rows = monitor_rows(count=0, flags=flags, arrive=timeout, old_count=3776)
    rows[START + 5]["moncount"] = 3776
    passed, figure = logic_bench.check_monitor_error(judged_run(tmp_path, rows), "LOCKED+200", "MONCTRL")
    assert not passed and "1 nonzero" in figure

    # The error set too late
    late = monitor_rows(count=0, flags=flags, arrive=timeout + 20)
    assert not logic_bench.check_monitor_error(judged_run(tmp_path, late), "LOCKED+200", "MONCTRL")[0]

    # A healthy reading is not an error
    healthy = monitor_rows()
    assert not logic_bench.check_monitor_error(judged_run(tmp_path, healthy), "LOCKED+200", "MONCTRL")[0]


def test_cleared_at_start(tmp_path):
    run = judged_run(tmp_path, monitor_rows(old_count=3776))
    passed, figure = logic_bench.check_monitor_cleared(run, "LOCKED+200", "MONCTRL")
    assert passed, figure
    rows = monitor_rows(old_count=3776)
    rows[START + 1]["moncount"] = 3776
    assert not logic_bench.check_monitor_cleared(judged_run(tmp_path, rows), "LOCKED+200", "MONCTRL")[0]
    rows = monitor_rows(old_count=3776)
    rows[START + 40]["monitor"] = logic_bench.MONITOR_DONE
    assert not logic_bench.check_monitor_cleared(judged_run(tmp_path, rows), "LOCKED+200", "MONCTRL")[0]
    # Nothing to clear
    assert not logic_bench.check_monitor_cleared(judged_run(tmp_path, monitor_rows()), "LOCKED+200", "MONCTRL")[0]


# Model bench figure

def phase_columns(ghz, rows, offsets_ps=None):
    cycles = np.arange(rows)
    offsets = np.zeros(rows) if offsets_ps is None else np.asarray(offsets_ps, dtype=float)
    times = (cycles + 1) * 10e-9 + offsets * 1e-12
    return {"cycle": cycles, "ref_offset_ps": offsets, "dco_cycles": ghz * 1e9 * times,
            "status": np.full(rows, 0x416), "gain": np.full(rows, 15793)}


def test_reading_of_a_count():
    assert model_bench.monitor_reading_hz(3776) == pytest.approx(2.95e9, rel=1e-12)
    assert model_bench.monitor_reading_hz(3686.4) == pytest.approx(2.88e9, rel=1e-12)


def test_window_frequency_uses_the_edge_times():
    columns = phase_columns(2.95, 5000, offsets_ps=np.linspace(0.0, 41.0, 5000))
    assert model_bench.window_frequency(columns, 100, 4196) == pytest.approx(2.95e9, rel=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.window_frequency(columns, 100, 5000)


def monitor_summary(count, flags):
    return {"final_monitor": str(flags), "final_moncount": str(count), "final_tdcmean": "-3",
            "final_tdcrms": "530"}


def test_monitor_error_of_a_known_run():
    case = model_bench.Case("monitor", "made_up", 29, 32768, 1, 6000)
    columns = phase_columns(2.95, 6000)
    events = {"CTRL": 8, "MONCTRL": 1500}
    found = model_bench.analyse_monitor(case, columns, monitor_summary(3777, model_bench.MONITOR_DONE), events)
    assert found["output_hz"] == pytest.approx(2.95e9, rel=1e-12)
    assert found["error_ppm"] == pytest.approx(1e6 / 3776, rel=1e-6)
    found = model_bench.analyse_monitor(case, columns, monitor_summary(3775, model_bench.MONITOR_DONE), events)
    assert found["error_ppm"] == pytest.approx(-1e6 / 3776, rel=1e-6)
    assert found["tdc_mean"] == pytest.approx(-3 / 1024)

    # A DCO 500 ppm fast over the gate
    fast = phase_columns(2.95 * 1.0005, 6000)
    found = model_bench.analyse_monitor(case, fast, monitor_summary(3776, model_bench.MONITOR_DONE), events)
    assert found["error_ppm"] == pytest.approx(1e6 * (1 / 1.0005 - 1), rel=1e-6)


def test_monitor_error_reads_zero():
    case = model_bench.Case("monitor", "made_up", 29, 32768, 1, 6000)
    flags = model_bench.MONITOR_DONE | model_bench.MONITOR_ERROR
    found = model_bench.analyse_monitor(case, phase_columns(2.95, 6000), monitor_summary(0, flags),
                                        {"MONCTRL": 1500})
    assert found["error"] and found["error_ppm"] == pytest.approx(-1e6)


@pytest.mark.parametrize("summary, events", [
    ({"final_monitor": "1", "final_moncount": "0", "final_tdcmean": "0", "final_tdcrms": "0"}, {"MONCTRL": 1500}),
    ({"final_monitor": "2", "final_moncount": "x", "final_tdcmean": "0", "final_tdcrms": "0"}, {"MONCTRL": 1500}),
    ({"final_monitor": "2", "final_tdcmean": "0", "final_tdcrms": "0"}, {"MONCTRL": 1500}),
    ({"final_monitor": "2", "final_moncount": "3776", "final_tdcmean": "0", "final_tdcrms": "0"}, {"CTRL": 8}),
    ({"final_monitor": "2", "final_moncount": "3776", "final_tdcmean": "0", "final_tdcrms": "0"},
     {"MONCTRL": 5000}),
])
def test_monitor_run_that_cannot_be_judged_fails(summary, events):
    case = model_bench.Case("monitor", "made_up", 29, 32768, 1, 6000)
    with pytest.raises(model_bench.BenchError):
        model_bench.analyse_monitor(case, phase_columns(2.95, 6000), summary, events)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_magnitude_keeps_the_sign(order):
    figures = {"2.88": 163.0, "2.95": -271.0, "3.02": 104.0}
    items = list(figures.items())[::order]
    assert model_bench.worst_magnitude(dict(items)) == ("2.95", -271.0)
    figures = {"2.88": -163.0, "2.95": 271.0}
    assert model_bench.worst_magnitude(dict(list(figures.items())[::order])) == ("2.95", 271.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_magnitude({})


def test_monitor_cases_are_planned():
    fit = {"dco": {"band_fine0_hz": [2.9e9] * 32, "band_fine255_hz": [2.9e9] * 32}}
    cases = [case for case in model_bench.plan_cases(fit, 1.0, 1.0) if case.kind == "monitor"]
    assert sorted(case.ratio * 1e8 for case in cases) == pytest.approx([2.88e9, 2.95e9, 3.02e9], rel=1e-6)
    assert all("write = LOCKED+300 MONCTRL 1" in case.text("fit.json") for case in cases)
