# ----------------------------------------------------------------------------
# test_c2.py   mab_c2_2: sizes, sweep points and schematic
# ----------------------------------------------------------------------------

import re

import pytest

from mabrik import cells, template
from mabrik import layers as L
from mabrik.geometry import intersect

RULES = template.load()
NAME = "mab_c2_2"
KEEPER = RULES.keepers.values[NAME]
TODAY = {"stack_nfet_width": 750, "stack_pfet_width": 1500,
         "output_nfet_fingers": 1, "output_pfet_fingers": 1}

LAYOUT = cells.source(NAME)


def widths(cell) -> dict[str, list[int]]:
    """Gate widths of poly over diffusion, nfets below the nwell and pfets in it."""
    rects, _ = cell.flat()
    poly = [r.box for r in rects if r.layer == L.POLY]
    diff = [r.box for r in rects if r.layer == L.DIFF]
    found = intersect(poly, diff)
    edge = RULES.wells.nwell_bottom
    return {"n": sorted(b[3] - b[1] for b in found if b[1] < edge),
            "p": sorted(b[3] - b[1] for b in found if b[1] >= edge)}


def expected(size) -> dict[str, list[int]]:
    return {"n": sorted([size["stack_nfet_width"]] * 2 + [KEEPER["nfet_width"]]
                        + [RULES.nfet_width] * size["output_nfet_fingers"]),
            "p": sorted([size["stack_pfet_width"]] * 2 + [KEEPER["pfet_width"]]
                        + [RULES.pfet_width] * size["output_pfet_fingers"])}


def sites(cell) -> int:
    left, _, right, _ = cell.boundary
    return (right - left) // RULES.site.width


# ---- sizes ------------------------------------------------------------------

def test_every_sweep_point_states_every_size():
    for point in LAYOUT.SWEEP:
        assert set(point) == set(LAYOUT.SIZES), point


def test_todays_point_is_still_drawn():
    assert TODAY in LAYOUT.SWEEP
    built = LAYOUT.build(RULES, **TODAY)
    assert widths(built) == expected(TODAY)
    assert sites(built) == 9


@pytest.mark.parametrize("point", LAYOUT.SWEEP, ids=repr)
def test_sweep_point_has_its_gates(point):
    built = LAYOUT.build(RULES, **point)
    assert widths(built) == expected(point)
    assert sites(built) == 9


def test_library_build_is_the_chosen_size():
    assert widths(cells.build(NAME, RULES)) == expected(LAYOUT.SIZES)


@pytest.mark.parametrize("nfets, pfets", [(1, 2), (3, 1), (0, 0)])
def test_output_finger_counts_out_of_range(nfets, pfets):
    with pytest.raises(ValueError, match="output inverter"):
        LAYOUT.build(RULES, output_nfet_fingers=nfets, output_pfet_fingers=pfets)


# ---- schematic --------------------------------------------------------------

def test_schematic_has_the_chosen_sizes():
    text = (cells.CELLS / NAME / f"{NAME}.cdl").read_text()
    found = {name: round(float(w) * 1000) for name, w in
             re.findall(r"^(X\S+)\s.*\bw=(\S+)\s", text, re.M)}
    size = LAYOUT.SIZES
    for name in ("XMNA", "XMNB"):
        assert found.pop(name) == size["stack_nfet_width"], name
    for name in ("XMPA", "XMPB"):
        assert found.pop(name) == size["stack_pfet_width"], name
    assert found.pop("XMNK") == KEEPER["nfet_width"]
    assert found.pop("XMPK") == KEEPER["pfet_width"]
    outputs = sorted(found.items())
    assert [w for n, w in outputs if n.startswith("XMNQ")] == \
        [RULES.nfet_width] * size["output_nfet_fingers"]
    assert [w for n, w in outputs if n.startswith("XMPQ")] == \
        [RULES.pfet_width] * size["output_pfet_fingers"]
    assert len(outputs) == size["output_nfet_fingers"] + size["output_pfet_fingers"]
