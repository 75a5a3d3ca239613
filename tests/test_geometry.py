# ----------------------------------------------------------------------------
# test_geometry.py   orientations, rectangle checks, boxes and regions
# ----------------------------------------------------------------------------

import pytest

from mabrik.layout import layers as L
from mabrik.layout.geometry import (Cell, Instance, Label, Rect, difference, intersect, region_area,
                             transform_point, union)

CORNERS = {
    "R0":   (1100, 2200, 1400, 2300),
    "MX":   (1100, 1700, 1400, 1800),
    "MY":   ( 600, 2200,  900, 2300),
    "R180": ( 600, 1700,  900, 1800),
}


def child() -> Cell:
    cell = Cell("child")
    cell.add(L.MET1, 100, 200, 400, 300)
    return cell


@pytest.mark.parametrize("orientation", CORNERS)
def test_orientation_moves_rectangle(orientation):
    top = Cell("top")
    top.place(child(), 1000, 2000, orientation)
    rects, _ = top.flat()
    assert [r.box for r in rects] == [CORNERS[orientation]]
    assert rects[0].layer == L.MET1


def test_orientation_moves_label():
    inner = Cell("inner")
    inner.label("A", L.LI1_LABEL, 100, 200)
    top = Cell("top")
    for orientation in CORNERS:
        top.place(inner, 1000, 2000, orientation)
    _, labels = top.flat()
    assert [(t.x, t.y) for t in labels] == [(1100, 2200), (1100, 1800), (900, 2200), (900, 1800)]


def test_unknown_orientation_fails():
    with pytest.raises(ValueError, match="R90"):
        Instance(child(), 0, 0, "R90")
    with pytest.raises(ValueError, match="R90"):
        Cell("top").place(child(), 0, 0, "R90")
    with pytest.raises(ValueError, match="R90"):
        transform_point("R90", 1, 2)


@pytest.mark.parametrize("box", [(0.5, 0, 100, 100), (0, 0, 100.0, 100), (0, 0, 100, "100")])
def test_non_integer_coordinate_fails(box):
    with pytest.raises(TypeError):
        Rect(L.MET1, *box)


@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_empty_rectangle_fails(box):
    with pytest.raises(ValueError, match="empty"):
        Rect(L.MET1, *box)


def test_bbox_with_instance():
    top = Cell("top")
    top.add(L.LI1, 0, 0, 500, 500)
    top.place(child(), 1000, 2000, "MY")
    top.place(child(), 1000, 2000, "MX")
    assert top.bbox() == (0, 0, 1400, 2300)


def test_bbox_of_empty_cell_fails():
    with pytest.raises(ValueError, match="empty"):
        Cell("void").bbox()


def test_boolean_and_fractional_coordinates_fail():
    with pytest.raises(TypeError):
        Rect(L.MET1, True, 0, 100, 100)
    with pytest.raises(TypeError):
        Label("A", L.LI1_LABEL, 10.5, 0)


# ---- regions ---------------------------------------------------------------

def disjoint(region):
    return all(intersect([a], [b]) == [] for i, a in enumerate(region) for b in region[i + 1:])


def test_union_of_overlapping_boxes():
    region = union([(0, 0, 10, 10), (5, 5, 15, 15)])
    assert region == [(0, 0, 10, 5), (0, 5, 15, 10), (5, 10, 15, 15)]
    assert region_area(region) == 175


def test_union_joins_abutting_boxes():
    assert union([(0, 0, 10, 10)], [(0, 10, 10, 20)], [(10, 0, 20, 20)]) == [(0, 0, 20, 20)]


def test_difference_cuts_a_hole():
    region = difference([(0, 0, 10, 10)], [(2, 2, 4, 4)])
    assert region == [(0, 0, 10, 2), (0, 2, 2, 4), (4, 2, 10, 4), (0, 4, 10, 10)]
    assert disjoint(region)
    assert region_area(region) == 96


def test_intersect_and_difference_partition():
    first = [(0, 0, 30, 10), (10, 0, 20, 40), (25, 30, 50, 35)]
    second = [(5, 5, 45, 32), (0, 38, 12, 50)]
    inside, outside = intersect(first, second), difference(first, second)
    assert disjoint(inside + outside)
    assert union(inside, outside) == union(first)
    assert region_area(inside) + region_area(outside) == region_area(first)


def test_empty_regions():
    assert union() == []
    assert intersect([(0, 0, 10, 10)], []) == []
    assert difference([], [(0, 0, 10, 10)]) == []
    assert intersect([(0, 0, 10, 10)], [(10, 0, 20, 10)]) == []
