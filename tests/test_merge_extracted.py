"""Merge of the DTC's extracted netlist"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"


def load():
    spec = importlib.util.spec_from_file_location("merge_extracted", ROOT / "layout" / "merge_extracted.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


merge_extracted = load()


def merged(name):
    head, body, tail, *counts = merge_extracted.merge((CASES / name).read_text().splitlines())
    return head, body, tail, counts


def fields(line):
    words = line.split()
    return words, dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_fingers_merge_either_way_round():
    _, body, _, counts = merged("extracted_small.spice")
    mos = [line for line in body if line.startswith("XM")]
    assert len(mos) == 2
    words, sizes = fields(next(line for line in mos if "w=0.87" in line))
    assert sizes["m"] == "2" and sizes["mult"] == "2"
    # drain and source sorted by name: ramp then vss; the second finger was
    # written vss-first, so its as and ad swap before the averages
    assert words[1:5] == ["ramp", "g", "vss", "vss"]
    assert float(sizes["ad"]) == pytest.approx((0.1 + 0.3) / 2)
    assert float(sizes["as"]) == pytest.approx((0.2 + 0.4) / 2)
    assert float(sizes["pd"]) == pytest.approx((1.0 + 3.0) / 2)
    assert float(sizes["ps"]) == pytest.approx((2.0 + 4.0) / 2)
    assert counts[:2] == [3, 2]


def test_mim_units_merge_by_plate_order_and_shorted_ones_drop():
    _, body, _, counts = merged("extracted_small.spice")
    mim = [fields(line) for line in body if line.startswith("XC")]
    found = {(words[1], words[2]): sizes["m"] for words, sizes in mim}
    assert found == {("plate", "ramp"): "2", ("ramp", "plate"): "1"}
    assert counts[2:] == [3, 2]


def test_capacitors_sum_and_shorted_ones_drop():
    _, body, _, _ = merged("extracted_small.spice")
    caps = {}
    for line in body:
        if line.startswith("C"):
            words = line.split()
            caps[(words[1], words[2])] = float(re.sub("f$", "", words[3]))
    assert caps == {("ramp", "vss"): pytest.approx(2.0), ("plate", "vss"): pytest.approx(0.25)}


def test_subcircuit_lines_kept():
    head, _, tail, _ = merged("extracted_small.spice")
    assert any(line.startswith(".subckt eurilo_dtc") for line in head)
    assert tail[-1] == ".ends"


def test_unknown_element_fails():
    with pytest.raises(merge_extracted.MergeError, match="does not merge"):
        merged("extracted_resistor.spice")


def test_mult_unlike_m_fails():
    with pytest.raises(merge_extracted.MergeError, match="mult and m differ"):
        merged("extracted_mult.spice")


def test_missing_input_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["merge_extracted.py", "--in", str(tmp_path / "none.spice"),
                                     "--out", str(tmp_path / "out.spice")])
    with pytest.raises(merge_extracted.MergeError, match="missing"):
        merge_extracted.main()
