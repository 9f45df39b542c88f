"""DTC INL fundamental script"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "dtc_post.py"

PERIOD_PS = 1e3 / 2.95
STEP_PS = 5.0
SPAN = PERIOD_PS / STEP_PS


def load(path, name="dtc_post"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load(SCRIPT)


def ramp(bow):
    """Delays of codes 0 to 127 with a 5 ps step and a bow in u = code / SPAN."""
    u = np.arange(128) / SPAN
    return 1000.0 + STEP_PS * np.arange(128) + bow(u)


def parabola(peak):
    return ramp(lambda u: 4 * peak * u * (1 - u))


def s_shape(peak):
    # Cubic through zero at both ends and the middle, with the given peak
    scale = 12 * math.sqrt(3) * peak
    return ramp(lambda u: scale * ((u - 0.5) ** 3 - (u - 0.5) / 4))


# Fundamentals after the fit, worked out by hand
# The fit takes only the mean off a symmetric parabola, so it keeps 4 P / pi^2 in quadrature.
# It takes the line 0.1 c x off the cubic c (x^3 - x/4), x = u - 1/2, which leaves
# c (1.5 / pi^3 - 0.1 / pi) in phase, 0.344 P.
PARABOLA_QUADRATURE = 4 / math.pi ** 2
S_INPHASE = 12 * math.sqrt(3) * (1.5 / math.pi ** 3 - 0.1 / math.pi)


def known_answer_misses(module):
    misses = []
    inphase, quadrature, _ = module.fundamental(parabola(1.0), SPAN)
    print("parabola of 1 ps: in phase %.4f, quadrature %.4f" % (inphase, quadrature))
    if abs(inphase) > 1e-3:
        misses.append("parabola in phase")
    if abs(abs(quadrature) - PARABOLA_QUADRATURE) > 1e-3:
        misses.append("parabola quadrature")

    inphase, quadrature, _ = module.fundamental(s_shape(1.0), SPAN)
    print("S shape of 1 ps: in phase %.4f, quadrature %.4f" % (inphase, quadrature))
    if abs(abs(inphase) - S_INPHASE) > 1e-3:
        misses.append("S shape in phase")
    if abs(quadrature) > 1e-3:
        misses.append("S shape quadrature")
    return misses


def patched_copy(tmp_path, patch_name):
    copy = tmp_path / "dtc_post.py"
    shutil.copy(SCRIPT, copy)
    subprocess.run(["patch", "--quiet", str(copy), str(CASES / patch_name)], check=True)
    return load(copy, "dtc_post_" + patch_name.split(".")[0])


def run_script(folder, *arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def case_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "dtc_delays.txt")
    return tmp_path


def test_straight_line_has_no_fundamental():
    delays = ramp(lambda u: 0 * u)
    assert post.calibrated_span(delays, PERIOD_PS) == pytest.approx(SPAN, rel=1e-9)
    inphase, quadrature, peak = post.fundamental(delays, SPAN)
    assert abs(inphase) < 1e-9 and abs(quadrature) < 1e-9 and peak < 1e-9


def test_parabola_is_in_quadrature():
    assert known_answer_misses(post) == []
    _, quadrature, peak = post.fundamental(parabola(1.0), SPAN)
    assert abs(quadrature) == pytest.approx(0.405, abs=1e-3)
    # The fit leaves a peak of 2/3 P at the ends, where the fundamental is 6/pi^2 of it
    assert peak == pytest.approx(2 / 3, abs=2e-3)


def test_fit_removes_the_line_of_a_one_sided_parabola():
    # u^2 alone has -1/pi of its curvature in phase before the fit and none after it
    curvature = 4.0
    delays = ramp(lambda u: curvature * u ** 2)
    span = post.calibrated_span(delays, PERIOD_PS)
    inphase, quadrature, _ = post.fundamental(delays, span)
    fitted_curvature = curvature * (span / SPAN) ** 2
    print("span %.3f codes, in phase %.5f, quadrature %.5f" % (span, inphase, quadrature))
    assert abs(inphase) < 1e-3
    assert abs(quadrature) == pytest.approx(fitted_curvature / math.pi ** 2, rel=1e-3)


def test_s_shape_is_in_phase():
    inphase, quadrature, _ = post.fundamental(s_shape(1.0), SPAN)
    assert abs(inphase) == pytest.approx(0.344, abs=1e-3)
    assert abs(quadrature) < 1e-3


def test_span_matches_the_fitted_gain():
    delays = s_shape(1.0)
    span = post.calibrated_span(delays, PERIOD_PS)
    _, _, slope = post.residual(delays, span)
    print("S shape: %.4f codes against %.4f for the bare line" % (span, SPAN))
    assert slope == pytest.approx(PERIOD_PS, rel=1e-9)
    assert span != pytest.approx(SPAN, rel=1e-3)


def test_half_amplitude_is_caught(tmp_path):
    misses = known_answer_misses(patched_copy(tmp_path, "dtc_post_half_amplitude.patch"))
    assert "parabola quadrature" in misses and "S shape in phase" in misses


def test_swapped_projection_is_caught(tmp_path):
    misses = known_answer_misses(patched_copy(tmp_path, "dtc_post_swapped.patch"))
    assert "parabola in phase" in misses and "S shape quadrature" in misses


def test_script_on_parabola_case(tmp_path):
    result = run_script(case_folder(tmp_path, "dtc_delays_parabola.txt"))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["inl_fund_inphase_ps"] < 1e-3
    assert values["inl_fund_quadrature_ps"] == pytest.approx(0.405, abs=1e-3)
    assert values["fit_codes"] == pytest.approx(SPAN, abs=0.01)


def test_script_on_bench_output(tmp_path):
    result = run_script(case_folder(tmp_path, "dtc_delays_tt.txt"))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"inl_fund_inphase_ps", "inl_fund_quadrature_ps", "inl_fit_ps", "fit_codes"}
    assert all(math.isfinite(value) and value >= 0 for value in values.values())
    # A 5.49 ps mean step at tt
    assert values["fit_codes"] == pytest.approx(PERIOD_PS / 5.49, rel=0.02)


@pytest.mark.parametrize("case", ["dtc_delays_garbled.txt", "dtc_delays_short.txt"])
def test_script_fails_on_bad_input(tmp_path, case):
    result = run_script(case_folder(tmp_path, case))
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_script_fails_without_input(tmp_path):
    assert run_script(tmp_path).returncode != 0
    assert run_script(None).returncode != 0


def test_script_fails_when_a_period_exceeds_the_dtc(tmp_path):
    result = run_script(case_folder(tmp_path, "dtc_delays_parabola.txt"), "--frequency-ghz", "1.0")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
