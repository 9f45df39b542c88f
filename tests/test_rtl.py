"""Loop logic testbenches."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "rtl"
BUG_DIR = BENCH_DIR / "bugs"

# Testbench, the RTL files it needs, and every check it must report
BENCHES = {
    "tb_modulator": (
        ["eurilo_modulator.sv"],
        [f"{check} nint={nint} nfrac={nfrac}"
         for nint, nfrac in [(29, 24248), (28, 1), (30, 65535), (29, 0), (27, 40000), (31, 40000)]
         for check in ("mean_ratio", "ratio_range", "residue_alignment")],
    ),
    "tb_dtc_path": (
        ["eurilo_dtc_path.sv"],
        ["within_one_step", "mean_error", "error_feedback_fraction", "error_feedback_eighths",
         "clamp_high", "gain_zero", "falling_edge_only"],
    ),
    "tb_tdc_capture": (
        ["eurilo_tdc_capture.sv"],
        ["decode_all_counts", "zero_reference_led", "zero_feedback_led", "full_reference_led",
         "full_feedback_led", "bubble", "no_conversion", "conversion_after_gap"],
    ),
    "tb_loop_filter": (
        ["eurilo_loop_filter.sv", "eurilo_dco_ctrl.sv"],
        ["reset_presets", "proportional_step", "proportional_holds", "late_reference_raises_fine",
         "integral_ramp", "alpha_first_step", "beta_slope", "invalid_holds", "saturate_low",
         "recover_low", "saturate_high", "recover_high", "coarse_held"],
    ),
    "tb_loop": (
        sorted(path.name for path in RTL_DIR.glob("*.sv")),
        ["reset_presets", "first_code", "latency_one_cycle", "late_fb_lowers_fine", "coarse_held",
         "code_follows_residue"],
    ),
}

# Planted bugs: patch, testbench, and a check that must catch it
PLANTED_BUGS = [
    ("tdc_sign_swapped", "tb_tdc_capture", "zero_reference_led"),
    ("tdc_dead_zone", "tb_tdc_capture", "zero_feedback_led"),
    ("filter_alpha_beta_swapped", "tb_loop_filter", "alpha_first_step"),
    ("dtc_rising_edge", "tb_dtc_path", "falling_edge_only"),
    ("dtc_no_error_feedback", "tb_dtc_path", "error_feedback_fraction"),
    ("modulator_residue_uncomplemented", "tb_modulator", "residue_alignment nint=29 nfrac=24248"),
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


def run_bench(name, rtl_dir, work_dir):
    """Compile and run a testbench with Icarus and return its parsed result."""
    sources, _ = BENCHES[name]
    image = work_dir / f"{name}.vvp"
    print(f"compiling {name} against {rtl_dir}")
    subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(image), str(BENCH_DIR / f"{name}.sv")]
        + [str(rtl_dir / source) for source in sources],
        check=True, capture_output=True, text=True,
    )
    print(f"running {name}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == "", f"simulator wrote to stderr: {result.stderr}"
    return parse_bench_output(result.stdout)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_passes(name, tmp_path):
    passed, failed = run_bench(name, RTL_DIR, tmp_path)
    print(f"{name}: {len(passed)} passed, {len(failed)} failed")
    assert failed == []
    assert sorted(passed) == sorted(BENCHES[name][1])


@pytest.mark.parametrize("bug, name, check", PLANTED_BUGS)
def test_planted_bug_is_caught(bug, name, check, tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(RTL_DIR, copy / "rtl")
    print(f"applying {bug}.patch to a copy of rtl/")
    subprocess.run(["patch", "-p1", "-s", "-i", str(BUG_DIR / f"{bug}.patch")], cwd=copy, check=True)
    passed, failed = run_bench(name, copy / "rtl", tmp_path)
    print(f"{name} with {bug}: failed {failed}")
    assert check in failed


def test_rtl_lint():
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "eurilo_loop"]
        + [str(path) for path in sorted(RTL_DIR.glob("*.sv"))],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr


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
