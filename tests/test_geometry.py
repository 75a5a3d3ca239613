# ----------------------------------------------------------------------------
# test_geometry.py   orientations, rectangle checks and bounding boxes
# ----------------------------------------------------------------------------

import pytest

from mabrik import layers as L
from mabrik.geometry import Cell, Instance, Label, Rect, transform_point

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
