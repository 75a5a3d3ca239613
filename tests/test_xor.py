# ----------------------------------------------------------------------------
# test_xor.py   mab_xor2_2: sizes, sweep variants, schematic and pins
# ----------------------------------------------------------------------------

import re

import pytest

from mabrik.base import template
from mabrik.layout import cells, lef
from mabrik.layout import layers as L
from mabrik.layout.geometry import intersect

RULES = template.load()
NAME = "mab_xor2_2"

LAYOUT = cells.source(NAME)


def gates(cell) -> list[tuple[int, int, int, int]]:
    """Each gate as (x centre, bottom, top, width in nm) of poly over diffusion."""
    rects, _ = cell.flat()
    poly = [r.box for r in rects if r.layer == L.POLY]
    diff = [r.box for r in rects if r.layer == L.DIFF]
    return sorted(((b[0] + b[2]) // 2, b[1], b[3], b[3] - b[1]) for b in intersect(poly, diff))


def expected_widths(size) -> dict[str, list[int]]:
    """Gate widths by row, nfets below the nwell and pfets in it."""
    n = [size["nand_wn"]] * 2 + [size["oai_wn"]] * 3 + \
        [RULES.nfet_width] * size["out_fingers"]
    p = [size["nand_wp"]] * 2 + [size["oai_wp"]] * 3 + \
        [RULES.pfet_width] * size["out_fingers"]
    return {"n": n, "p": p}


def split(found) -> dict[str, list[int]]:
    edge = RULES.wells.nwell_bottom
    return {"n": [w for _, bottom, _, w in found if bottom < edge],
            "p": [w for _, bottom, _, w in found if bottom >= edge]}


# ---- sizes ------------------------------------------------------------------

def test_schematic_has_the_chosen_sizes():
    text = (cells.CELLS / NAME / f"{NAME}.cdl").read_text()
    widths = {name: round(float(w) * 1000) for name, w in
              re.findall(r"^(X\S+)\s.*\bw=(\S+)\s", text, re.M)}
    size = LAYOUT.SIZES
    for name in ("XMNA1", "XMNB1"):
        assert widths.pop(name) == size["nand_wn"], name
    for name in ("XMPA1", "XMPB1"):
        assert widths.pop(name) == size["nand_wp"], name
    for name in ("XMNB2", "XMNA2", "XMND"):
        assert widths.pop(name) == size["oai_wn"], name
    for name in ("XMPB2", "XMPA2", "XMPD"):
        assert widths.pop(name) == size["oai_wp"], name
    outputs = sorted(widths.items())
    assert [w for n, w in outputs if n.startswith("XMNX")] == \
        [RULES.nfet_width] * size["out_fingers"]
    assert [w for n, w in outputs if n.startswith("XMPX")] == \
        [RULES.pfet_width] * size["out_fingers"]


def test_library_build_is_the_chosen_size():
    built = cells.build(NAME, RULES)
    assert gates(built) == gates(LAYOUT.build(RULES))
    assert sorted(split(gates(built))["n"]) == sorted(expected_widths(LAYOUT.SIZES)["n"])


@pytest.mark.parametrize("overrides", LAYOUT.SWEEP, ids=lambda o: repr(o) if o else "chosen")
def test_sweep_variant_has_its_sizes(overrides):
    cell = LAYOUT.build(RULES, **overrides)
    size = dict(LAYOUT.SIZES, **overrides)
    found = split(gates(cell))
    wanted = expected_widths(size)
    assert sorted(found["n"]) == sorted(wanted["n"])
    assert sorted(found["p"]) == sorted(wanted["p"])
    x0, _, x1, _ = cell.boundary
    assert x0 == 0 and x1 % RULES.site.width == 0


def test_sweep_points_differ_from_the_chosen_one():
    # the sweep always runs the chosen sizes first
    for overrides in LAYOUT.SWEEP:
        assert set(overrides) <= set(LAYOUT.SIZES)
        assert {**LAYOUT.SIZES, **overrides} != LAYOUT.SIZES


# The pfets under lane p need room above it for one licon: 0.595 um.
LEAST_P = 595


def test_least_widths_build():
    least = RULES.devices.min_width
    cell = LAYOUT.build(RULES, nand_wn=least, oai_wn=least, nand_wp=LEAST_P, oai_wp=LEAST_P)
    found = split(gates(cell))
    assert sorted(set(found["n"])) == [least, RULES.nfet_width]
    assert sorted(set(found["p"])) == [LEAST_P, RULES.pfet_width]


@pytest.mark.parametrize("overrides, message", [
    ({"nand_wn": RULES.devices.min_width - 5}, "nand_wn"),
    ({"oai_wp": RULES.pfet_width + 5}, "oai_wp"),
    ({"nand_wp": LEAST_P - 5}, "nand_wp 590 nm leaves no licon above lane p"),
    ({"oai_wp": LEAST_P - 5}, "oai_wp 590 nm leaves no licon above lane p"),
    ({"out_fingers": 1}, "two fingers"),
    ({"nand_w": 1000}, "no size nand_w"),
])
def test_bad_sizes_are_refused(overrides, message):
    with pytest.raises(ValueError, match=message):
        LAYOUT.build(RULES, **overrides)


# ---- pins -------------------------------------------------------------------

def test_pins_sit_on_tracks():
    cell = cells.build(NAME, RULES)
    rects, labels = cell.flat()
    r = RULES.rules.mcon_size // 2
    for label in labels:
        if label.text not in ("A", "B", "X"):
            continue
        assert (label.x - RULES.track_x(0)) % RULES.site.width == 0, label.text
        assert label.y in RULES.free_track_ys, label.text
        boxes = [p.box for p in rects if p.layer == L.LI1_PIN
                 and p.left <= label.x <= p.right and p.bottom <= label.y <= p.top]
        assert any(left + right == 2 * label.x and bottom <= label.y - r and label.y + r <= top
                   for left, bottom, right, top in boxes), label.text


def test_lef_pins_and_antenna():
    text = lef.macro(cells.build(NAME, RULES), RULES)
    size = LAYOUT.SIZES
    pins = dict(re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S))
    gate_um2 = (size["nand_wn"] + size["nand_wp"] + size["oai_wn"] + size["oai_wp"]) \
        * RULES.devices.length / 1e6
    for name in ("A", "B"):
        assert "DIRECTION INPUT" in pins[name]
        area = float(re.search(r"ANTENNAGATEAREA (\S+)", pins[name]).group(1))
        assert area == pytest.approx(gate_um2)
    assert "DIRECTION OUTPUT" in pins["X"]
    assert sorted(pins) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
