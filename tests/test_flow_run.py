"""Report parsing of the OpenROAD flow bench"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def load():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_run = load()


def reports(tmp_path, *overlays):
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "clean", folder)
    for overlay in overlays:
        for path in (CASES / overlay).iterdir():
            shutil.copy(path, folder / path.name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_run_figures(tmp_path):
    folder = reports(tmp_path)
    print(f"reading {folder}")
    values = flow_run.figures(folder, folder)
    assert values["drc_violations"] == 0
    assert values["antenna_violations"] == 0
    assert values["route_violations"] == 0
    # Each corner keeps its own figure, and the worst of the two is judged
    assert values["setup_slack_slow_ns"] == pytest.approx(0.412)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.905)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.611)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.087)
    assert values["setup_slack_ns"] == pytest.approx(0.412)
    assert values["hold_slack_ns"] == pytest.approx(0.087)
    assert values["cells"] == 500
    assert values["area_um2"] == pytest.approx(6479.96)
    assert values["die_area_um2"] == pytest.approx(60000.0)
    # Fast corner total, in mW
    assert values["power_mw"] == pytest.approx(3.72)


def test_violations_add_up(tmp_path):
    folder = reports(tmp_path, "violations")
    values = flow_run.figures(folder, folder)
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 2
    assert values["route_violations"] == 5


def test_negative_slack_is_kept(tmp_path):
    folder = reports(tmp_path)
    edit(folder / "6_corner_slack.rpt", "slow setup worst slack 0.4120", "slow setup worst slack -1.2500")
    values = flow_run.figures(folder, folder)
    assert values["setup_slack_ns"] == pytest.approx(-1.25)


def test_figures_are_printed_by_name(tmp_path, capsys):
    folder = reports(tmp_path)
    flow_run.print_figures(flow_run.figures(folder, folder))
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "power_mw = 3.720" in lines
    assert "setup_slack_ns = 0.412" in lines
    assert any("fast corner" in line and "ff_n40C_1v95" in line for line in lines)


@pytest.mark.parametrize("name, old, new", [
    ("6_finish.rpt", "finish report_power", "finish report_clock_skew"),
    ("6_finish.rpt", "Corner: fast", "Corner: typical"),
    ("6_corner_slack.rpt", "fast hold worst slack 0.0870\n", ""),
    ("6_corner_slack.rpt", "slow setup worst slack 0.4120", "slow setup worst slack 1000000000.0000"),
    ("5_2_route.log", "[INFO ANT-0002] Found 0 net violations.", ""),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 1."),
    ("6_report.log", "Design area 6479.96 um^2", "Design area n/a"),
    ("6_report.log", "  Tap cell ", "  Well cell "),
    ("2_1_floorplan.log", "Die BBox", "Core box"),
])
def test_missing_or_garbled_section_fails(tmp_path, name, old, new):
    folder = reports(tmp_path)
    edit(folder / name, old, new)
    print(f"{name}: {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(folder, folder)


def test_antenna_report_must_agree_with_log(tmp_path):
    folder = reports(tmp_path)
    shutil.copy(CASES / "violations" / "drt_antennas.log", folder / "drt_antennas.log")
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(folder, folder)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "6_corner_slack.rpt", "6_finish.rpt",
                                  "6_report.log"])
def test_missing_report_fails(tmp_path, name):
    folder = reports(tmp_path)
    (folder / name).unlink()
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(folder, folder)
