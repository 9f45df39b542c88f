"""Sizing table reader and derivations"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import sizing  # noqa: E402


def delay_case():
    return sizing.read_table(CASES / "sizing_delay.csv", sizing.DELAY_COLUMNS)


def test_slope_of_straight_line():
    slope, intercept, residual = sizing.delay_slope([1, 2, 5, 10, 20], [13.5, 17, 27.5, 45, 80])
    assert slope == pytest.approx(3.5, abs=1e-9)
    assert intercept == pytest.approx(10, abs=1e-9)
    assert residual < 1e-9


def test_slope_does_not_depend_on_order():
    loads = [200, 1, 50, 10, 100, 20]
    delays = [7 + 0.8 * load for load in loads]
    assert sizing.delay_slope(loads, delays)[0] == pytest.approx(0.8, abs=1e-9)
    assert sizing.delay_slope(loads[::-1], delays[::-1])[0] == pytest.approx(0.8, abs=1e-9)


def test_slope_needs_two_loads():
    with pytest.raises(sizing.TableError):
        sizing.delay_slope([10, 10], [5, 6])
    with pytest.raises(sizing.TableError):
        sizing.delay_slope([10, 20], [5, math.nan])


def test_slope_table_from_shuffled_rows():
    rows = sizing.slope_rows(delay_case())
    assert len(rows) == 2 * len(sizing.SLOPE_RANGES_FF)
    for row in rows:
        hl, lh = (2.0, 3.0) if row["wn_um"] == 0.84 else (1.0, 1.5)
        assert row["slope_hl_ps_per_ff"] == pytest.approx(hl, abs=1e-6)
        assert row["slope_lh_ps_per_ff"] == pytest.approx(lh, abs=1e-6)
        assert row["slope_ps_per_ff"] == pytest.approx((hl + lh) / 2, abs=1e-6)
        assert row["residual_ps"] < 1e-6


def test_gm_id_figures():
    figures = sizing.gm_id_figures(current=100e-6, gm=1e-3, gds=50e-6, cgg=10e-15, width=5)
    assert figures["id_per_w_ua_um"] == pytest.approx(20)
    assert figures["gm_id"] == pytest.approx(10)
    assert figures["gds_id"] == pytest.approx(0.5)
    assert figures["gm_gds"] == pytest.approx(20)
    assert figures["ft_ghz"] == pytest.approx(15.9155, rel=1e-4)
    assert figures["cgg_ff_per_um"] == pytest.approx(2)
    with pytest.raises(sizing.TableError):
        sizing.gm_id_figures(current=0, gm=1e-3, gds=50e-6, cgg=10e-15, width=5)


def test_gm_id_lookup_takes_strong_inversion_branch():
    rows = sizing.read_table(CASES / "sizing_gm_id.csv", sizing.GM_ID_COLUMNS)

    # Check gm/ID 15, which the dip crosses three times
    assert sizing.at_gm_id(rows, 15, "vgs") == pytest.approx(0.65)
    assert sizing.at_gm_id(rows, 15, "id_per_w_ua_um") == pytest.approx(1.375)
    assert sizing.at_gm_id(rows, 6, "ft_ghz") == pytest.approx(26.6667, rel=1e-4)
    assert sizing.at_gm_id(list(reversed(rows)), 6, "ft_ghz") == pytest.approx(26.6667, rel=1e-4)
    with pytest.raises(sizing.TableError):
        sizing.at_gm_id(rows, 30, "vgs")


def test_balanced_ratio():
    ratios = [1.6, 2.0, 2.4, 2.8, 3.2]
    tphl = [20 + 5 * ratio for ratio in ratios]
    tplh = [60 - 10 * ratio for ratio in ratios]
    assert sizing.balanced_ratio(ratios, tphl, tplh) == pytest.approx(40 / 15)
    assert sizing.balanced_ratio(ratios[::-1], tphl[::-1], tplh[::-1]) == pytest.approx(40 / 15)

    # Swap the edges so that they never cross
    with pytest.raises(sizing.TableError):
        sizing.balanced_ratio(ratios, [t + 30 for t in tphl], tplh)


def test_ss_ff_ratio_in_both_orders():
    rows = [{"corner": "ss", "wn_um": 0.42, "load_ff": 10, "tp_ps": 90.0},
            {"corner": "ff", "wn_um": 0.42, "load_ff": 10, "tp_ps": 50.0},
            {"corner": "tt", "wn_um": 0.42, "load_ff": 10, "tp_ps": 70.0}]
    assert sizing.ss_ff_ratio(rows) == {(0.42, 10): pytest.approx(1.8)}
    assert sizing.ss_ff_ratio(rows[::-1]) == {(0.42, 10): pytest.approx(1.8)}


def test_round_trip(tmp_path):
    rows = delay_case()
    sizing.write_table(tmp_path / "delay.csv", sizing.DELAY_COLUMNS, rows, ["round trip"])
    again = sizing.read_table(tmp_path / "delay.csv", sizing.DELAY_COLUMNS)
    assert again == rows


@pytest.mark.parametrize("name", ["sizing_garbled.csv", "sizing_unstamped.csv", "sizing_missing_column.csv"])
def test_bad_table_raises(name):
    with pytest.raises(sizing.TableError):
        sizing.read_table(CASES / name, sizing.DELAY_COLUMNS)


def test_nan_cell_raises(tmp_path):
    text = (CASES / "sizing_delay.csv").read_text().replace(",164,", ",nan,")
    (tmp_path / "nan.csv").write_text(text)
    with pytest.raises(sizing.TableError):
        sizing.read_table(tmp_path / "nan.csv", sizing.DELAY_COLUMNS)


def test_missing_table_raises():
    with pytest.raises(FileNotFoundError):
        sizing.read_table(CASES / "sizing_absent.csv", sizing.DELAY_COLUMNS)


def test_simulation_output_parser():
    text = "noise\ninv 0 1e-11 2e-11 3e-11 4e-11 -5e-15\ninv 1 1e-11 2e-11 3e-11 4e-11 -5e-15\n"
    assert len(sizing.rows_tagged(text, "inv", 2)) == 2
    with pytest.raises(sizing.SimulationError):
        sizing.rows_tagged(text, "inv", 3)
    with pytest.raises(sizing.SimulationError):
        sizing.rows_tagged(text.replace("2e-11", "nan?"), "inv", 2)


def test_inverter_rows_reject_failed_measure():
    chains = [(0.42, 0.924, 5)]
    corner = sizing.CORNERS["tt"]
    good = sizing.inverter_rows(corner, "inv 0 3e-11 4e-11 5e-11 6e-11 -4e-15", chains)[0]
    assert good["tp_ps"] == pytest.approx(35)
    assert good["energy_fj"] == pytest.approx(3.6)
    with pytest.raises(sizing.SimulationError):
        sizing.inverter_rows(corner, "inv 0 3e-11 0 5e-11 6e-11 -4e-15", chains)


def test_generated_tables_are_readable():
    for name, columns in (("gm_id.csv", sizing.GM_ID_COLUMNS), ("inverter_delay.csv", sizing.DELAY_COLUMNS),
                          ("inverter_slope.csv", sizing.SLOPE_COLUMNS), ("inverter_ratio.csv", sizing.RATIO_COLUMNS)):
        rows = sizing.read_table(sizing.TABLES / name, columns)
        assert {row["corner"] for row in rows} == set(sizing.CORNERS)
