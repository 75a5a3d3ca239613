# ----------------------------------------------------------------------------
# test_c2.py   mab_c2_2: sizes, sweep points, schematic and quoted sizes
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base import template
from mabrik.layout import cells
from mabrik.layout import layers as L
from mabrik.layout.geometry import intersect

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "doc" / "sizing.rst"
RULES = template.load()
NAME = "mab_c2_2"
KEEPER = RULES.keepers.values[NAME]

# The drawn point, written out here so that a change of SIZES, of the CDL or
# of Cell sizing, section 1 fails until all of them agree again.
TODAY = {"stack_nfet_width": 700, "stack_pfet_width": 1660,
         "output_nfet_fingers": 2, "output_pfet_fingers": 1}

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


def test_todays_point_is_the_drawn_one():
    assert LAYOUT.SIZES == TODAY
    assert TODAY not in LAYOUT.SWEEP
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


# ---- sizes quoted by the sizing document ------------------------------------

def section(text: str, title: str) -> list[str]:
    """Lines of a numbered section, up to the next heading."""
    lines = text.splitlines()

    def heading(index):
        return (index + 1 < len(lines) and lines[index].strip()
                and re.fullmatch(r"[-=]+", lines[index + 1].strip())
                and not re.fullmatch(r"[= ]+", lines[index].strip()))

    starts = [i for i in range(len(lines)) if heading(i) and lines[i].strip() == title]
    if len(starts) != 1:
        raise LookupError(f"{len(starts)} sections titled {title!r}")
    body = []
    for index in range(starts[0] + 2, len(lines)):
        if heading(index):
            break
        body.append(lines[index])
    return body


def table_rows(body: list[str]) -> list[list[str]]:
    """Cells of the first simple table of a section, below its heading row."""
    rules = [i for i, line in enumerate(body) if re.fullmatch(r"=+( +=+)+", line.strip())]
    if len(rules) < 3:
        raise LookupError("no table")
    return [re.split(r"\s{2,}", line.strip()) for line in body[rules[1] + 1:rules[2]]]


def micrometres(text: str) -> int:
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise ValueError(f"width {text!r} is not a number") from None


def quoted_devices(text: str) -> dict[str, int]:
    """SIZES as the device table of section 1.1 gives them."""
    found = {}
    for row in table_rows(section(text, "1.1 Devices")):
        device, kind, fingers, width = row[:4]
        side = "nfet" if "nfet" in kind else "pfet"
        if device == "input stack, A and B":
            found[f"stack_{side}_width"] = micrometres(width)
        elif device.startswith("output inverter"):
            found[f"output_{side}_fingers"] = int(fingers)
    if set(found) != set(TODAY):
        raise LookupError(f"the device table gives only {sorted(found)}")
    return found


def quoted_point(text: str) -> dict[str, int]:
    """SIZES as the chosen row of the sweep of section 1.2 gives them."""
    chosen = [row for row in table_rows(section(text, "1.2 Sweep")) if row[0] == "chosen"]
    if len(chosen) != 1:
        raise LookupError(f"{len(chosen)} chosen rows in the sweep")
    _, nfet, pfet, fingers = chosen[0][:4]
    nfets, pfets = fingers.split("/")
    return {"stack_nfet_width": micrometres(nfet), "stack_pfet_width": micrometres(pfet),
            "output_nfet_fingers": int(nfets), "output_pfet_fingers": int(pfets)}


def test_sizing_document_quotes_todays_point():
    text = SIZING.read_text()
    assert quoted_devices(text) == TODAY
    assert quoted_point(text) == TODAY


@pytest.mark.parametrize("old, new", [
    ("1 each   0.70", "1 each   0.75"),
    ("1 each   1.66", "1 each   1.50"),
    ("2        1.005", "1        1.005"),
])
def test_drifted_device_table_differs(old, new):
    text = SIZING.read_text().replace(old, new, 1)
    assert quoted_devices(text) != TODAY


@pytest.mark.parametrize("old, new", [
    ("chosen  0.7      1.66     2/1", "chosen  0.75     1.66     2/1"),
    ("chosen  0.7      1.66     2/1", "chosen  0.7      1.66     1/1"),
])
def test_drifted_sweep_row_differs(old, new):
    text = SIZING.read_text()
    assert old in text
    assert quoted_point(text.replace(old, new)) != TODAY


@pytest.mark.parametrize("old, new, why", [
    ("1.1 Devices", "1.1 Device list", "0 sections"),
    ("1 each   0.70", "1 each   0.7O", "is not a number"),
    ("input stack, A and B        ``sky130_fd_pr__nfet",
     "input stacks               ``sky130_fd_pr__nfet", "gives only"),
])
def test_garbled_device_table_fails(old, new, why):
    text = SIZING.read_text()
    assert old in text
    with pytest.raises((LookupError, ValueError), match=why):
        quoted_devices(text.replace(old, new, 1))


def test_sweep_without_a_chosen_row_fails():
    text = SIZING.read_text().replace("\nchosen  0.7 ", "\npoint0  0.7 ", 1)
    with pytest.raises(LookupError, match="0 chosen rows"):
        quoted_point(text)
