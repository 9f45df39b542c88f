"""DTC layout script"""

import importlib.util
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "eurilo_dtc.py"
PORTS = {"vdd", "vss", "in", "out"} | {"code%d" % bit for bit in range(7)}
METALS = {67, 68, 69, 70, 71}
CAPM = (89, 44)


def load():
    spec = importlib.util.spec_from_file_location("eurilo_dtc_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "eurilo_dtc.gds"
    info = layout.build(path)
    print("built %s, %.1f x %.1f um" % (path, info["width"], info["height"]))
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.top_level()}
    assert list(cells) == ["eurilo_dtc"]
    return cells["eurilo_dtc"], info


def test_ports_labelled_on_metal(built):
    top, _ = built
    found = {label.text for label in top.labels if label.layer in METALS}
    print("labels: %s" % " ".join(sorted(found)))
    assert found == PORTS


def test_every_label_sits_on_its_metal(built):
    top, _ = built
    for label in top.labels:
        metal = [p for p in top.polygons if p.layer == label.layer and p.datatype == 20]
        assert any(p.contain(label.origin) for p in metal), label.text


def test_binary_unit_counts(built):
    _, info = built
    counts = Counter(bit for row in info["grid"] for bit in row if bit is not None)
    print("units per bit: %s" % dict(sorted(counts.items())))
    assert counts == {bit: 2 ** bit for bit in range(7)}


def test_rows_hold_one_bit_each_and_never_touch(built):
    _, info = built
    owner = {}
    for bit, rows in info["rows"].items():
        for row in rows:
            assert row not in owner, "row %d holds bits %d and %d" % (row, owner[row], bit)
            owner[row] = bit
    for row, bit in owner.items():
        neighbour = owner.get(row + 1)
        assert neighbour in (None, bit), "bits %d and %d share a guard" % (bit, neighbour)
    print("rows: %s" % info["rows"])


def test_mim_array_with_dummy_ring(built):
    top, info = built
    units = [p for p in top.polygons if (p.layer, p.datatype) == CAPM]
    sizes = set()
    for polygon in units:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        sizes.add((round(x1 - x0, 3), round(y1 - y0, 3)))
    rows = len(info["grid"]) + 6
    print("%d MIM units in %d rows, sizes %s" % (len(units), rows, sizes))
    assert sizes == {(1.5, 1.5)}
    assert len(units) == (layout.COLUMNS + 2) * rows
