"""Block models of the event-driven loop."""

import json
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# a tt fit of an earlier tank with a uniform TDC, kept as the known input of these tests
FIT = ROOT / "tests" / "cases" / "fit_tt_uniform_tdc.json"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_probe(binary, *arguments, fit=FIT):
    result = subprocess.run([str(binary), str(fit), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def fit_data(path=FIT):
    return json.loads(path.read_text())


# MMD

@pytest.mark.parametrize("first, second", [(29, 31), (31, 29), (16, 31), (28, 30)])
def test_mmd_counts_ratio_set_at_the_edge(probe, first, second):
    # The ratio changes right after every fb edge, so each period must use
    # the ratio set at the edge that starts it
    lines = [line for line in run_probe(probe, "mmd", f"ratio={first}", f"ratio_next={second}",
                                        "cycles=40").splitlines() if line.startswith("interval")]
    assert len(lines) > 20
    seen = set()
    for line in lines:
        ratio = int(re.search(r"ratio_set = (\d+)", line)[1])
        periods = float(re.search(r"periods = (\S+)", line)[1])
        assert periods == pytest.approx(ratio, abs=1e-6), line
        seen.add(ratio)
    assert seen == {first, second}


@pytest.mark.parametrize("ratio", [28, 31])
def test_mmd_restarts_on_sync(probe, ratio):
    values = figures(run_probe(probe, "sync", f"ratio={ratio}"))
    assert values["fb_edges_while_held"] == 0
    assert ratio - 1 < values["periods_after_release"] <= ratio


def test_halted_dco_gives_no_fb(probe):
    values = figures(run_probe(probe, "halt", "halt_cycle=20"))
    assert values["fb_edges"] > 10
    assert values["fb_edges_after_halt"] == 0


def test_done_follows_the_earlier_edge(probe):
    # With fb stopped the DTC edge alone starts a conversion, which must end
    # once, a done delay later, saturated with the reference first
    values = figures(run_probe(probe, "done", "halt_cycle=20", "code=40"))
    fit = json.loads(FIT.read_text())
    assert values["done_edges_after_halt"] == 1
    assert values["done_after_dtc_ps"] == pytest.approx(fit["tdc"]["done_delay_s"] * 1e12, abs=0.01)
    assert values["done_code"] == 16


# DTC

def test_dtc_delay_at_both_ends(probe):
    fit = fit_data()
    offset_ps = fit["dtc"]["offset_s"] * 1e12
    full_scale_ps = fit["dtc"]["full_scale_s"] * 1e12
    low = figures(run_probe(probe, "dtc", "code=0"))["delay_ps"]
    high = figures(run_probe(probe, "dtc", "code=127"))["delay_ps"]
    assert low == pytest.approx(offset_ps, abs=1e-6)
    assert high - low == pytest.approx(full_scale_ps, abs=0.01)


def test_dtc_parabolic_inl_peaks_at_mid_code(probe):
    fit = fit_data()
    step_ps = fit["dtc"]["step_s"] * 1e12
    offset_ps = fit["dtc"]["offset_s"] * 1e12
    middle = figures(run_probe(probe, "dtc", "code=64", "inl_parabola_ps=1.2"))["delay_ps"]
    expected = offset_ps + 64 * step_ps + 4 * 1.2 * (64 / 127) * (63 / 127)
    assert middle == pytest.approx(expected, abs=1e-6)


def test_dtc_factor_scales_the_delay(probe):
    plain = figures(run_probe(probe, "dtc", "code=100"))["delay_ps"]
    moved = figures(run_probe(probe, "dtc", "code=100", "factor=1.03"))["delay_ps"]
    assert moved == pytest.approx(1.03 * plain, rel=1e-9)


# TDC

@pytest.mark.parametrize("interval_ps, count, sign, decoded", [
    (20.0, 2, 1, 5),
    (-20.0, 2, 0, -5),
    (3.0, 0, 1, 1),
    (-3.0, 0, 0, -1),
    (8.0 * 3.999, 3, 1, 7),
    (8.0 * 4.001, 4, 1, 9),
    (-500.0, 16, 0, -33),
    (500.0, 16, 1, 33),
])
def test_tdc_count_at_known_interval(probe, interval_ps, count, sign, decoded):
    values = figures(run_probe(probe, "tdc", f"interval_ps={interval_ps}", "tdc_step_ps=8"))
    assert values["count"] == count
    assert values["sign"] == sign
    assert values["q"] == (1 << count) - 1
    assert values["decoded"] == decoded


def test_tdc_uses_the_fit_step(probe):
    step_ps = fit_data()["tdc"]["step_s"] * 1e12
    below = figures(run_probe(probe, "tdc", f"interval_ps={step_ps * 0.99}"))
    above = figures(run_probe(probe, "tdc", f"interval_ps={step_ps * 1.01}"))
    assert (below["count"], above["count"]) == (0, 1)


# DCO

@pytest.mark.parametrize("codes, tau_key", [
    (["coarse=16", "coarse_to=15"], "coarse_tau_s"),
    (["coarse=15", "coarse_to=16"], "coarse_tau_s"),
    (["fine=100", "fine_to=228"], "fine_tau_s"),
])
def test_settling_reaches_one_over_e_at_tau(probe, codes, tau_key):
    tau_ns = fit_data()["dco"][tau_key] * 1e9
    values = figures(run_probe(probe, "settle", *codes, f"after_ns={tau_ns}"))
    left = (values["after_hz"] - values["final_hz"]) / (values["before_hz"] - values["final_hz"])
    assert abs(values["final_hz"] - values["before_hz"]) > 1e6
    assert left == pytest.approx(math.exp(-1), abs=1e-3)


def test_settling_time_matches_the_fit(probe):
    fit = fit_data()["dco"]
    values = figures(run_probe(probe, "settle", "coarse=31", "fine=255", "coarse_to=0", "fine_to=0",
                               f"after_ns={fit['coarse_settle_s'] * 1e9}"))
    assert abs(values["after_hz"] - values["final_hz"]) == pytest.approx(50e3, rel=0.02)


def test_phase_is_the_integral_of_frequency(probe):
    values = figures(run_probe(probe, "settle", "coarse=20", "coarse_to=4", "fine=0", "fine_to=200",
                               "span_ns=40"))
    assert values["phase_cycles"] == pytest.approx(values["integral_cycles"], abs=1e-6)
    assert abs(values["edge_phase_error"]) < 1e-9


def test_band_table_frequency(probe):
    fit = fit_data()["dco"]
    values = figures(run_probe(probe, "settle", "coarse=5", "fine=51", "after_ns=0"))
    low, high = fit["band_fine0_hz"][5], fit["band_fine255_hz"][5]
    assert values["before_hz"] == pytest.approx(low + (high - low) * 51 / 255, abs=1.0)


# Reference

def test_reference_jitter_is_seeded(probe):
    first = figures(run_probe(probe, "reference", "jitter_ps=0.5", "seed=7", "cycles=40000"))
    again = figures(run_probe(probe, "reference", "jitter_ps=0.5", "seed=7", "cycles=40000"))
    other = figures(run_probe(probe, "reference", "jitter_ps=0.5", "seed=8", "cycles=40000"))
    assert first == again
    assert first["offset_0_ps"] != other["offset_0_ps"]
    assert first["rms_ps"] == pytest.approx(0.5, rel=0.02)
    assert abs(first["mean_ps"]) < 0.02


# Inputs

def test_missing_fit_key_fails(probe, tmp_path):
    fit = fit_data()
    del fit["dco"]["coarse_tau_s"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(fit))
    with pytest.raises(RuntimeError, match="coarse_tau_s"):
        run_probe(probe, "dtc", "code=0", fit=broken)


def test_garbled_fit_fails(probe, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(FIT.read_text()[:400])
    with pytest.raises(RuntimeError, match="json"):
        run_probe(probe, "dtc", "code=0", fit=garbled)


def test_case_file_is_read(probe, tmp_path):
    case = tmp_path / "sample.case"
    case.write_text("fit = ss\ncycles = 1200\nseed = 4\nmove = 300 dtc_factor 1.03\nmove = 500 dco_halt\n")
    result = subprocess.run([str(probe), "case", str(case)], capture_output=True, text=True, check=True)
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert values["name"] == "sample"
    assert values["fit"] == "ss"
    assert values["cycles"] == "1200"
    assert "move" in values


@pytest.mark.parametrize("line", ["cycles = many", "speed = 3", "move = 10 dco_factor", "move = 10 warp 1",
                                  "write = 10 NOSUCH 3", "cycles 40", "move = 10 done_drop",
                                  "move = 10 done_drop 1", "move = 10 done_drop 2.5"])
def test_bad_case_line_fails(probe, tmp_path, line):
    case = tmp_path / "bad.case"
    case.write_text(f"fit = tt\n{line}\n")
    result = subprocess.run([str(probe), "case", str(case)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bad.case:2" in result.stderr


def test_reference_phase_modulation(probe):
    values = figures(run_probe(probe, "reference", "jitter_ps=0", "modulation_ps=2", "modulation_hz=1e6",
                               "cycles=1000"))
    assert values["peak_ps"] == pytest.approx(2.0, rel=1e-3)
    assert values["rms_ps"] == pytest.approx(2.0 / math.sqrt(2), rel=1e-2)
    assert values["offset_0_ps"] == pytest.approx(2.0 * math.sin(2 * math.pi * 1e6 * 10e-9), rel=1e-6)


# Logic bench checks on made-up traces

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, name, rows, case_text, events="8 write 8 CTRL 29\n"):
    bench = load_bench()
    case_path = folder / f"{name}.case"
    case_path.write_text(case_text)
    lines = [",".join(bench.TRACE_COLUMNS)]
    for row in rows:
        lines.append(",".join(str(row[column]) for column in bench.TRACE_COLUMNS))
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.summary").write_text(f"case = {name}\ncycles = {len(rows)}\n")
    (folder / f"{name}.events").write_text(events)
    return bench, bench.read_case(case_path)


def locked_rows(count, lock_at, fine=150, coarse=11, gain=15793, status_locked=0x416):
    rows = []
    for cycle in range(count):
        locked = cycle >= lock_at
        rows.append({"cycle": cycle, "time_s": (cycle + 1) * 1e-8, "phase_error_ps": 1.0, "tdc_code": 1,
                     "code": 30, "fine": fine, "coarse": coarse, "p": 13, "sync": 0, "locked": int(locked),
                     "status": status_locked if locked else 0x403, "gain": gain, "fine_read": fine,
                     "dco_hz": 2.95e9, "monitor": 0, "moncount": 0, "tdcmean": 0, "tdcrms": 0})
    return rows


CASE_29P5 = f"fit = {FIT}\nwrite = 8 NINT 29\nwrite = 8 NFRAC 32768\nwrite = 8 CTRL 0x1D\nexpect = locked_end\n"


def test_bench_lock_time_and_word(tmp_path):
    bench, case = write_run(tmp_path, "known", locked_rows(2000, 1008, gain=15872), CASE_29P5)
    run = bench.Run(case, tmp_path)
    passed, figure = bench.check_lock_within_us(run, "20")
    assert passed and "10.00 us" in figure
    assert not bench.check_lock_within_us(run, "9.9")[0]
    # 62.00 against 61.69 steps at 29.5 and tt
    passed, figure = bench.check_gain_pct(run, "1")
    assert passed and "+0.50 %" in figure
    assert not bench.check_gain_pct(run, "0.4")[0]


def test_bench_band_rule(tmp_path):
    bench, case = write_run(tmp_path, "band", locked_rows(100, 10, coarse=11), CASE_29P5)
    assert bench.check_band(bench.Run(case, tmp_path))[0]
    for wrong in (10, 13):
        bench, case = write_run(tmp_path, "band", locked_rows(100, 10, coarse=wrong), CASE_29P5)
        assert not bench.check_band(bench.Run(case, tmp_path))[0]


def test_bench_finds_a_mixed_fine_read(tmp_path):
    rows = locked_rows(200, 10, fine=63)
    for row in rows[100:]:
        row["fine"] = row["fine_read"] = 64
    bench, case = write_run(tmp_path, "reads", rows, CASE_29P5)
    assert bench.check_fine_reads(bench.Run(case, tmp_path))[0]
    rows[150]["fine_read"] = 127
    bench, case = write_run(tmp_path, "reads", rows, CASE_29P5)
    passed, figure = bench.check_fine_reads(bench.Run(case, tmp_path))
    assert not passed and "cycle 150" in figure


def test_bench_loss_and_relock(tmp_path):
    rows = locked_rows(3000, 100)
    for row in rows[500:600]:
        row.update(locked=0, status=0x302)
    events = "8 write 8 CTRL 29\n490 move LOCKED+390 dco_halt 0\n"
    bench, case = write_run(tmp_path, "loss", rows, CASE_29P5, events)
    run = bench.Run(case, tmp_path)
    passed, figure = bench.check_loss_cause(run, "LOCKED+390", "dco_halt", "3", "20")
    assert passed and "10 cycles" in figure
    assert not bench.check_loss_cause(run, "LOCKED+390", "dco_halt", "1", "20")[0]
    passed, figure = bench.check_relock_within_us(run, "LOCKED+390", "dco_halt", "2")
    assert passed and "1.09 us" in figure
    assert not bench.check_no_loss_after(run, "LOCKED+390", "dco_halt")[0]


def test_bench_rejects_damaged_results(tmp_path):
    bench, case = write_run(tmp_path, "damaged", locked_rows(50, 10), CASE_29P5)
    text = (tmp_path / "damaged.csv").read_text().splitlines()
    (tmp_path / "damaged.csv").write_text("\n".join(text[:20] + [text[20][:15]]) + "\n")
    with pytest.raises(bench.BenchError, match="fields"):
        bench.Run(case, tmp_path)
    (tmp_path / "damaged.csv").unlink()
    with pytest.raises(bench.BenchError, match="not written"):
        bench.Run(case, tmp_path)


def test_bench_rejects_a_case_without_expectations(tmp_path):
    bench = load_bench()
    case_path = tmp_path / "empty.case"
    case_path.write_text("fit = tt\ncycles = 10\n")
    with pytest.raises(bench.BenchError, match="no expect"):
        bench.read_case(case_path)


def test_bench_counts_dropped_conversions(tmp_path):
    bench, case = write_run(tmp_path, "dropped", locked_rows(100, 10), CASE_29P5)
    (tmp_path / "dropped.summary").write_text("case = dropped\ncycles = 100\ndropped_conversions = 12\n")
    run = bench.Run(case, tmp_path)
    passed, figure = bench.check_conversions_dropped(run, "10")
    assert passed and "12 conversions" in figure
    assert not bench.check_conversions_dropped(run, "13")[0]
    (tmp_path / "dropped.summary").write_text("case = dropped\ncycles = 100\n")
    with pytest.raises(bench.BenchError, match="dropped_conversions"):
        bench.check_conversions_dropped(bench.Run(case, tmp_path), "10")
