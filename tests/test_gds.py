# ----------------------------------------------------------------------------
# test_gds.py   GDS written and read back by two readers
# ----------------------------------------------------------------------------

from collections import defaultdict

import gdstk
import klayout.db as db
import pytest

from mabrik.base import template
from mabrik.layout import cells, gds
from mabrik.layout import layers as L
from mabrik.layout.geometry import Cell

RULES = template.load()


# ---- readers ---------------------------------------------------------------

def grouped(boxes, labels):
    layers = defaultdict(list)
    for layer, datatype, *box in boxes:
        layers[(layer, datatype)].append(tuple(box))
    return {key: sorted(value) for key, value in layers.items()}, sorted(labels)


def expected(cell):
    rects, labels = cell.flat()
    return grouped([(*r.layer.key, *r.box) for r in rects],
                   [(*t.layer.key, t.text, t.x, t.y) for t in labels])


def read_gdstk(path):
    assert gdstk.gds_units(str(path)) == pytest.approx((1e-6, 1e-9))
    library = gdstk.read_gds(str(path), unit=1e-9)
    top, = library.top_level()
    flat = top.copy(top.name + "_flat").flatten()
    boxes = []
    for polygon in flat.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4
        assert polygon.area() == pytest.approx((x1 - x0) * (y1 - y0))
        boxes.append((polygon.layer, polygon.datatype, round(x0), round(y0), round(x1), round(y1)))
    labels = [(t.layer, t.texttype, t.text, round(t.origin[0]), round(t.origin[1]))
              for t in flat.labels]
    return grouped(boxes, labels)


def read_klayout(path):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    top = layout.top_cell()
    top.flatten(True)
    boxes, labels = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.append((info.layer, info.datatype, text.string, text.x, text.y))
                continue
            polygon = shape.polygon
            assert polygon.is_box()
            box = polygon.bbox()
            boxes.append((info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
    return grouped(boxes, labels)


# ---- library cells ---------------------------------------------------------

@pytest.mark.parametrize("name", cells.names())
def test_cell_reads_back(name, tmp_path):
    cell = cells.build(name, RULES)
    path = gds.write(cell, tmp_path / f"{name}.gds")
    assert read_gdstk(path) == expected(cell)
    assert read_klayout(path) == expected(cell)


def test_library_is_not_empty():
    assert {"mab_inv_4", "mab_tap_1", "mab_fill_1"} <= set(cells.names())


# ---- hierarchy -------------------------------------------------------------

def hierarchy() -> Cell:
    leaf = Cell("leaf")
    leaf.add(L.MET1, 100, 200, 400, 300)
    leaf.add(L.LI1, 0, 0, 170, 500)
    leaf.label("A", L.LI1_LABEL, 85, 400)
    middle = Cell("middle")
    middle.add(L.POLY, -50, -50, 50, 50)
    middle.place(leaf, 0, 0, "R0")
    middle.place(leaf, 1000, 2000, "MX")
    top = Cell("top")
    top.add(L.DIFF, 0, 0, 20, 30)
    top.place(middle, 5000, 0, "MY")
    top.place(middle, -3000, 7000, "R180")
    top.place(leaf, 300, -400, "MX")
    return top


def test_hierarchy_reads_back(tmp_path):
    top = hierarchy()
    path = gds.write(top, tmp_path / "top.gds")
    library = gdstk.read_gds(str(path))
    assert sorted(c.name for c in library.cells) == ["leaf", "middle", "top"]
    assert read_gdstk(path) == expected(top)
    assert read_klayout(path) == expected(top)


@pytest.mark.parametrize("orientation", ["MX", "MY", "R180"])
def test_each_orientation_reads_back(orientation, tmp_path):
    leaf = Cell("leaf")
    leaf.add(L.MET1, 100, 200, 400, 300)
    leaf.label("A", L.MET1_LABEL, 150, 250)
    top = Cell("top")
    top.place(leaf, 1000, 2000, orientation)
    path = gds.write(top, tmp_path / "top.gds")
    assert read_gdstk(path) == expected(top)
    assert read_klayout(path) == expected(top)


# ---- stream format ---------------------------------------------------------

def test_writes_are_identical(tmp_path):
    cell = cells.build("mab_inv_4", RULES)
    first = gds.write(cell, tmp_path / "first.gds").read_bytes()
    second = gds.write(cells.build("mab_inv_4", RULES), tmp_path / "second.gds").read_bytes()
    assert first == second
    assert first == gds.stream(cell)


# 1e-3 is 0.256 x 16^-2, and 0.256 x 2^56 = 18446744073709551.616 rounds up
# to 0x4189374BC6A7F0. The double nearest 1e-9 is exactly 0x44B82FA09B5A54 x
# 2^-56 x 16^-7, just above the decimal (0x44B82FA09B5A52.8). KLayout and
# gdstk write these same bytes; truncating writers give ...A7EF for 1e-3.
@pytest.mark.parametrize("value, encoded", [
    (1e-3,  bytes.fromhex("3E4189374BC6A7F0")),
    (1e-9,  bytes.fromhex("3944B82FA09B5A54")),
    (1.0,   bytes.fromhex("4110000000000000")),
    (180.0, bytes.fromhex("42B4000000000000")),
    (-2.0,  bytes.fromhex("C120000000000000")),
    (0.0,   bytes(8)),
])
def test_real8(value, encoded):
    assert gds.real8(value) == encoded


@pytest.mark.parametrize("value", [1e-3, 1e-9])
def test_real8_is_exact(value):
    encoded = gds.real8(value)
    mantissa = int.from_bytes(encoded[1:], "big")
    assert mantissa * 16.0 ** (encoded[0] - 64) / 2 ** 56 == value
