"""Results table generator"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = "tests/cases/results"
SCRIPT = ROOT / "doc" / "results_table.py"


def generate(tmp_path, report):
    out = tmp_path / "results.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "test run", "--pending", CASES + "/pending",
                             "--report", CASES + "/pll.toml", report, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out


def row_cells(text, name):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("   * - ``%s``" % name))
    return [line.strip()[2:] for line in lines[first:first + 6]]


def test_rows_print_figure_status_and_pending_reason(tmp_path):
    result, out = generate(tmp_path, CASES + "/report_good.json")
    assert result.returncode == 0
    text = out.read_text()
    assert "python3 doc/results_table.py --run 'test run'" in text
    assert row_cells(text, "dco_low")[1:] == ["≤ 2.88 GHz", "tt, ss", "2.774 GHz at ss (2 runs, 2.641 to 2.774)",
                                              "schematic, bench dco", "met"]
    assert row_cells(text, "spur")[3:] == ["−36.55 dBc at ss (2 runs, −42.04 to −36.55)",
                                           "model fitted to block runs (schematic), bench model", "not met"]
    assert row_cells(text, "monitor")[3:] == ["none", "model fitted to block runs (schematic), bench model",
                                              "pending"]
    assert row_cells(text, "jitter")[4:] == ["model fitted to block runs (schematic), bench model, estimate", "met"]
    assert "- ``monitor``: the monitor counter is not built yet" in text
    assert "- ``spur``: model bench at ss: -36.5 dBc after the supply move, word still 1.5% off" in text


def test_layout_counts_only_where_the_run_read_it(tmp_path):
    result, out = generate(tmp_path, CASES + "/report_drawn.json")
    assert result.returncode == 0
    text = out.read_text()
    assert row_cells(text, "dco_low")[4] == "extracted layout, bench dco"
    assert row_cells(text, "jitter")[4] == ("model fitted to block runs (schematic with extracted eurilo_dco), "
                                            "bench model, estimate")


def test_missing_figure_fails(tmp_path):
    result, out = generate(tmp_path, CASES + "/report_missing_figure.json")
    assert result.returncode != 0
    assert "no figure for dco_low" in result.stderr
    assert not out.exists()


def test_missing_report_fails(tmp_path):
    result, out = generate(tmp_path, CASES + "/no_such_report.json")
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert not out.exists()
