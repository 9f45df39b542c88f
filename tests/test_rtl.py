"""Loop logic testbenches."""

import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "rtl"
BUG_DIR = BENCH_DIR / "bugs"
RESET_SCRIPT = ROOT / "benches" / "logic_reset.py"

_spec = importlib.util.spec_from_file_location("logic_reset", RESET_SCRIPT)
logic_reset = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_reset)

# Testbench, the RTL files it needs, and every check it must report
BENCHES = {
    "tb_modulator": (
        ["eurilo_modulator.sv", "eurilo_csa.sv"],
        [f"{check} nint={nint} nfrac={nfrac}"
         for nint, nfrac in [(29, 24248), (28, 1), (30, 65535), (29, 0), (27, 40000), (31, 40000)]
         for check in ("mean_ratio", "ratio_range", "residue_alignment", "residue_next_ahead")],
    ),
    "tb_dtc_path": (
        ["eurilo_dtc_path.sv", "eurilo_csa.sv"],
        ["within_one_step", "direct_within_one_step", "mean_error", "error_feedback_fraction",
         "error_feedback_eighths", "clamp_high", "gain_zero", "falling_edge_only"],
    ),
    "tb_tdc_capture": (
        ["eurilo_tdc_capture.sv"],
        ["decode_all_counts", "digits_all_counts", "direct_decode_all_counts", "registered_one_edge_later",
         "zero_reference_led", "zero_feedback_led", "full_reference_led", "full_feedback_led",
         "direct_bubble_counts_ones", "bubble_flagged", "double_done_flagged", "no_conversion",
         "conversion_after_gap"],
    ),
    "tb_loop_filter": (
        ["eurilo_loop_filter.sv", "eurilo_dco_ctrl.sv"],
        ["reset_presets", "proportional_step", "proportional_holds", "late_reference_raises_fine",
         "integral_ramp", "integral_output", "alpha_first_step", "beta_slope", "invalid_holds", "saturate_low",
         "recover_low", "saturate_high", "recover_high", "coarse_held"],
    ),
    "tb_fine_filter": (
        ["eurilo_fine_filter.sv", "eurilo_gains.sv", "eurilo_csa.sv", "eurilo_loop_filter.sv"],
        ["wide_words", "narrow_words_in_two_cycles", "words_saturate", "multiples", "matches_first_design",
         "invalid_holds", "late_lowers_fine", "saturate_low", "recover_low", "saturate_high", "recover_high",
         "hold_presets"],
    ),
    "tb_loop": (
        sorted(path.name for path in RTL_DIR.glob("*.sv")),
        ["reset_presets", "first_code", "latency_two_cycles", "late_fb_lowers_fine", "coarse_held",
         "code_follows_residue"],
    ),
    "tb_sequencer": (
        ["eurilo_sequencer.sv"],
        ["reset_off", "fresh_commit_on_enable", "power_wait", "first_search"]
        + [f"search_{check}_{label}" for label in ("12_4", "12_6", "15_55", "16_45", "0_3", "above_range",
                                                    "30_8", "31_4", "below_range", "top_saturated",
                                                    "top_half_saturated", "bottom_saturated")
           for check in ("band", "steps")]
        + ["no_answer_retries", "lock", "lock_held", "loss_saturation", "disarmed_in_search", "relock",
           "loss_no_edges", "loss_rail", "rail_hop_fast", "rail_hop_once", "rail_hop_slow",
           "rail_at_end_searches", "stall_retry_1", "stall_retry_2", "acquisition_failed", "backstop",
           "disable"],
    ),
    "tb_code_monitor": (
        ["eurilo_code_monitor.sv"],
        ["lock_after_64", "lock_restarts_on_saturation", "lock_mean_at_limit", "lock_mean_over_limit",
         "lock_never_with_offset", "lock_cleared", "saturation_four", "saturation_alarm_held", "rail_both_ends",
         "settled_after_32", "progress_no_stall", "stall_four_windows", "stall_cleared", "stall_rail_512",
         "rail_stall_cleared", "stall_rail_fast", "no_conversion_ignored"],
    ),
    "tb_calibration": (
        ["eurilo_calibration.sv", "eurilo_divider.sv", "eurilo_csa.sv"],
        ["hold_uses_reset_word", "acquisition_calibration_off", "acquisition_steps", "fast_step_size", "fast_converges", "scale_ratio", "track_waits",
         "track_step_bounded", "track_follows", "no_update_still_residue", "rebuilt_aligned", "track_fail_restores",
         "startup_fail_restores_reset", "startup_fail_low", "shift_in", "ratio_scaled", "shift_returned",
         "shift_down", "shift_timeout_fails", "shift_half_up", "shift_averages", "ratio_scaled_half",
         "shift_half_returned", "half_holds", "half_tracks_after_drift", "shift_half_down",
         "disabled_keeps_word"],
    ),
    "tb_handshake": (
        ["eurilo_handshake.sv", "eurilo_sync_bit.sv"],
        ["reset_value", "busy_while_stopped", "resume_whole", "held_stable_while_busy"]
        + [f"{check}_{speed}" for speed in ("near", "slow", "fast")
           for check in ("never_mixed", "new_words", "latency")],
    ),
    "tb_divider": (
        ["eurilo_divider.sv"],
        ["small", "scale_known", "divide_by_one", "divide_by_zero_saturates", "quotient_zero", "random_quotients"],
    ),
    "tb_dither": (
        ["eurilo_dither.sv", "eurilo_csa.sv"],
        ["mean_zero", "peak_to_peak", "high_pass", "never_negative", "largest_amplitude", "disabled_zero"],
    ),
    "tb_registers": (
        ["eurilo_registers.sv"],
        ["reset_values", "reset_outputs", "field_widths", "read_only_ignored", "restart_pulse", "commit_pulse",
         "monitor_start_pulse", "reset_again"],
    ),
    "tb_monitor": (
        ["eurilo_monitor.sv", "eurilo_handshake.sv", "eurilo_sync_bit.sv", "eurilo_reset_sync.sv"],
        ["reset_idle", "count_2p88", "count_2p95", "count_3p02", "prescaler_off_after", "tdc_mean_known",
         "tdc_rms_known", "count_negative_codes", "tdc_mean_negative", "tdc_rms_negative", "cleared_at_start",
         "stopped_times_out", "timeout_within_8", "prescaler_off_after_error", "late_count_ignored",
         "no_partial_carried", "count_without_fb", "tdc_missing_without_fb", "reset_during_run"],
    ),
    "tb_logic_loop": (
        sorted(path.name for path in RTL_DIR.glob("*.sv")),
        ["cold_start_lock", "band", "word_calibrated", "lost_when_fb_stops", "relocked", "fine_readback_whole"],
    ),
}

# The closed loop again at other corners and fractions: testbench, plusargs
# and checks. The block models of an ss-like and an ff-like corner start the
# calibration about 40% away from the right word.
LOOP_CHECKS = ["cold_start_lock", "band", "word_calibrated", "fine_readback_whole"]
LOOP_ARGS = ["+stop_fb_at=-1", "+cycles=2500"]
VARIANTS = {
    "tb_logic_loop_ss": ("tb_logic_loop", LOOP_ARGS + ["+dtc_step=0.00914", "+tdc_step=0.0125",
                                                       "+band_step=0.0146", "+f_top=3.098"], LOOP_CHECKS),
    "tb_logic_loop_ff": ("tb_logic_loop", LOOP_ARGS + ["+dtc_step=0.00336", "+tdc_step=0.0068",
                                                       "+band_step=0.0109", "+f_top=3.111"], LOOP_CHECKS),
    "tb_logic_loop_30_0005": ("tb_logic_loop", LOOP_ARGS + ["+nint=30", "+nfrac=33"], LOOP_CHECKS),
    "tb_logic_loop_29_999": ("tb_logic_loop", LOOP_ARGS + ["+nint=29", "+nfrac=65470"], LOOP_CHECKS),
    "tb_logic_loop_band_edge": ("tb_logic_loop", LOOP_ARGS + ["+nfrac=30337"], LOOP_CHECKS),
    "tb_logic_loop_28_8": ("tb_logic_loop", LOOP_ARGS + ["+nint=28", "+nfrac=52429"], LOOP_CHECKS),
    "tb_logic_loop_29_5": ("tb_logic_loop", ["+stop_fb_at=-1", "+cycles=6000", "+nfrac=32768"], LOOP_CHECKS),
}

# Planted bugs: patch, testbench, and a check that must catch it
PLANTED_BUGS = [
    ("tdc_sign_swapped", "tb_tdc_capture", "zero_reference_led"),
    ("tdc_dead_zone", "tb_tdc_capture", "zero_feedback_led"),
    ("filter_alpha_beta_swapped", "tb_loop_filter", "alpha_first_step"),
    ("fine_filter_alpha_beta_swapped", "tb_fine_filter", "matches_first_design"),
    ("dtc_rising_edge", "tb_dtc_path", "falling_edge_only"),
    ("dtc_no_error_feedback", "tb_dtc_path", "error_feedback_fraction"),
    ("modulator_residue_uncomplemented", "tb_modulator", "residue_alignment nint=29 nfrac=24248"),
    ("band_search_sign_swapped", "tb_sequencer", "search_band_12_4"),
    ("band_search_size_decides", "tb_sequencer", "search_band_top_half_saturated"),
    ("rail_hop_wrong_side", "tb_sequencer", "rail_hop_fast"),
    ("calibration_sign_swapped", "tb_calibration", "fast_converges"),
    ("handshake_ignores_busy", "tb_handshake", "held_stable_while_busy"),
    ("monitor_counter_not_reset", "tb_monitor", "no_partial_carried"),
    ("monitor_timeout_doubled", "tb_monitor", "late_count_ignored"),
]

LINE = re.compile(
    r"^(?:PASS (?P<passed>\S.*)"
    r"|FAIL (?P<failed>[^:]+): .*"
    r"|INFO .*"
    r"|SUMMARY passed=(?P<passed_count>\d+) failed=(?P<failed_count>\d+))$"
)


class BenchOutputError(Exception):
    pass


def parse_bench_output(text):
    """Return the passed and failed check names, rejecting any stray line."""
    passed = []
    failed = []
    summary = None
    for number, line in enumerate(text.splitlines(), start=1):
        if summary is not None:
            raise BenchOutputError(f"line {number} after the summary: {line!r}")
        match = LINE.match(line)
        if match is None:
            raise BenchOutputError(f"line {number} not understood: {line!r}")
        if match["passed"] is not None:
            passed.append(match["passed"])
        elif match["failed"] is not None:
            failed.append(match["failed"])
        elif match["passed_count"] is not None:
            summary = (int(match["passed_count"]), int(match["failed_count"]))
    if summary is None:
        raise BenchOutputError("no summary line, so the testbench did not finish")
    if summary != (len(passed), len(failed)):
        raise BenchOutputError(f"summary {summary} disagrees with {len(passed)} passed, {len(failed)} failed")
    if len(set(passed + failed)) != len(passed) + len(failed):
        raise BenchOutputError("a check is reported twice")
    return passed, failed


def run_bench(name, rtl_dir, work_dir, plusargs=()):
    """Compile and run a testbench with Icarus and return its parsed result."""
    sources, _ = BENCHES[name]
    if name == "tb_logic_loop":
        sources = sorted(path.name for path in rtl_dir.glob("*.sv"))
    image = work_dir / f"{name}.vvp"
    print(f"compiling {name} against {rtl_dir}")
    subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(image), str(BENCH_DIR / f"{name}.sv")]
        + [str(rtl_dir / source) for source in sources],
        check=True, capture_output=True, text=True,
    )
    print(f"running {name} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == "", f"simulator wrote to stderr: {result.stderr}"
    return parse_bench_output(result.stdout)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_passes(name, tmp_path):
    passed, failed = run_bench(name, RTL_DIR, tmp_path)
    print(f"{name}: {len(passed)} passed, {len(failed)} failed")
    assert failed == []
    assert sorted(passed) == sorted(BENCHES[name][1])


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_loop_variant_passes(variant, tmp_path):
    name, plusargs, checks = VARIANTS[variant]
    passed, failed = run_bench(name, RTL_DIR, tmp_path, plusargs)
    print(f"{variant}: {len(passed)} passed, {len(failed)} failed")
    assert failed == []
    assert sorted(passed) == sorted(checks)


@pytest.mark.parametrize("bug, name, check", PLANTED_BUGS)
def test_planted_bug_is_caught(bug, name, check, tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(RTL_DIR, copy / "rtl")
    print(f"applying {bug}.patch to a copy of rtl/")
    subprocess.run(["patch", "-p1", "-s", "-i", str(BUG_DIR / f"{bug}.patch")], cwd=copy, check=True)
    passed, failed = run_bench(name, copy / "rtl", tmp_path)
    print(f"{name} with {bug}: failed {failed}")
    assert check in failed


@pytest.mark.parametrize("top", ["eurilo_loop", "eurilo_logic"])
def test_rtl_lint(top):
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top]
        + [str(path) for path in sorted(RTL_DIR.glob("*.sv"))],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr


def run_reset_test(rtl_dir):
    """Run benches/logic_reset.py on an RTL folder and return its figure."""
    result = subprocess.run([sys.executable, str(RESET_SCRIPT), "--rtl-dir", str(rtl_dir)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    last = result.stdout.splitlines()[-1]
    match = re.fullmatch(r"reset_unknowns = (\d+)", last)
    assert match is not None, f"last line {last!r}"
    return int(match[1])


def test_reset_leaves_no_unknowns():
    assert run_reset_test(RTL_DIR) == 0


def datasheet_reset_values():
    """Reset column of the datasheet's register table, by address."""
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    rows = re.findall(r"\* - 0x([0-9A-F]{2})\n\s+- (\w+)\n\s+- ([RW, ]+)\n\s+- (\S+)\n", text)
    assert len(rows) >= 20, "register table not found in the datasheet"
    return {int(address, 16): (name, int(reset, 0)) for address, name, _, reset in rows}


def test_reset_values_match_the_datasheet():
    result = subprocess.run([sys.executable, str(RESET_SCRIPT)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    read = {int(address, 16): data for address, data in
            re.findall(r"^after reset 0x([0-9A-F]{2}) reads 0x([0-9A-FXZ]{4})$", result.stdout, re.M)}
    assert len(read) == 32, result.stdout
    for address, (name, reset) in sorted(datasheet_reset_values().items()):
        print(f"{name} (0x{address:02X}) reads 0x{read[address]}, datasheet {reset}")
        assert read[address] == f"{reset:04X}", f"{name} reads 0x{read[address]} after reset, datasheet {reset}"


def test_reset_test_catches_missing_reset(tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(RTL_DIR, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(BUG_DIR / "fine_reset_removed.patch")], cwd=copy, check=True)
    assert run_reset_test(copy / "rtl") == 8


def test_reset_test_fails_without_sources(tmp_path):
    result = subprocess.run([sys.executable, str(RESET_SCRIPT), "--rtl-dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


@pytest.mark.parametrize("text, reason", [
    ("INFO a\nCHECKPOINT first unknowns=0\nSUMMARY unknowns=0\n", None),
    ("UNKNOWN first fine 8\nCHECKPOINT first unknowns=8\nCHECKPOINT second unknowns=0\nSUMMARY unknowns=8\n", None),
    ("CHECKPOINT first unknowns=0\n", "no summary"),
    ("", "no summary"),
    ("SUMMARY unknowns=0\n", "no checkpoint"),
    ("CHECKPOINT first unknowns=3\nSUMMARY unknowns=3\n", "lists 0"),
    ("CHECKPOINT first unknowns=0\nSUMMARY unknowns=2\n", "disagrees"),
    ("CHECKPOINT first unknowns=0\nCHECKPOINT first unknowns=0\nSUMMARY unknowns=0\n", "twice"),
    ("CHECKPOINT first unknowns=0\nWARNING: odd\nSUMMARY unknowns=0\n", "not understood"),
    ("CHECKPOINT first unknowns=x\nSUMMARY unknowns=0\n", "not understood"),
    ("CHECKPOINT first unknowns=0\nSUMMARY unknowns=0\nINFO late\n", "after the summary"),
    ("VALUE first 10 01bb\nCHECKPOINT first unknowns=0\nSUMMARY unknowns=0\n", None),
    ("VALUE first 10 01bb\nVALUE first 10 01bb\nCHECKPOINT first unknowns=0\nSUMMARY unknowns=0\n", "read twice"),
    ("VALUE first 10 1bb\nCHECKPOINT first unknowns=0\nSUMMARY unknowns=0\n", "not understood"),
])
def test_reset_parser(text, reason):
    if reason is None:
        total, checkpoints, _ = logic_reset.parse_reset_output(text)
        assert total == sum(checkpoints.values())
    else:
        with pytest.raises(logic_reset.ResetOutputError, match=reason):
            logic_reset.parse_reset_output(text)


@pytest.mark.parametrize("text, reason", [
    ("PASS a\nSUMMARY passed=1 failed=0\n", None),
    ("PASS a\nWARNING: something odd\nSUMMARY passed=1 failed=0\n", "not understood"),
    ("PASS a\n", "no summary"),
    ("", "no summary"),
    ("PASS a\nSUMMARY passed=2 failed=0\n", "disagrees"),
    ("PASS a\nPASS a\nSUMMARY passed=2 failed=0\n", "twice"),
    ("FAIL a\nSUMMARY passed=0 failed=1\n", "not understood"),
    ("PASS a\nSUMMARY passed=1 failed=0\nPASS b\n", "after the summary"),
])
def test_parser_rejects_broken_output(text, reason):
    if reason is None:
        assert parse_bench_output(text) == (["a"], [])
    else:
        with pytest.raises(BenchOutputError, match=reason):
            parse_bench_output(text)
