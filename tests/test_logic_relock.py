"""Relock cases of the logic bench"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("name", ["fb_stopped", "retune_locked"])
def test_lock_lost_or_retuned_relocks(name, tmp_path):
    bench.build()
    case = bench.read_case(bench.CASE_DIR / (name + ".case"))
    print(bench.run_case(case, tmp_path))
    missed = [figure for _, passed, figure in bench.judge(case, tmp_path) if not passed]
    assert not missed, "%s did not relock: %s" % (name, "; ".join(missed))
