# ----------------------------------------------------------------------------
# test_lef.py   LEF macros and site parsed back against the layout
# ----------------------------------------------------------------------------

import pytest

from mabrik.base import template
from mabrik.layout import cells, lef
from mabrik.layout.geometry import Cell
from mabrik.layout import layers as L
from mabrik.layout.geometry import Cell

RULES = template.load()

PIN_LAYER = {L.LI1_LABEL:   (L.LI1,       "li1"),
             L.MET1_LABEL:  (L.MET1,      "met1"),
             L.NWELL_LABEL: (L.NWELL_PIN, "nwell"),
             L.PWELL_LABEL: (L.PWELL_PIN, "pwell")}


# ---- parser ----------------------------------------------------------------

def nm(text: str) -> int:
    return round(float(text) * 1000)


def parse(text: str) -> dict:
    macro = {"pins": {}, "obs": {}}
    pin = rects = shapes = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("MACRO", "SITE") and "name" not in macro:
            macro["name"] = words[1]
        elif key == "CLASS":
            macro["class"] = " ".join(words[1:])
        elif key == "SYMMETRY":
            macro["symmetry"] = " ".join(words[1:])
        elif key == "SIZE":
            assert words[2] == "BY"
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"rects": {}}
            rects = pin["rects"]
        elif key == "OBS":
            pin, rects = None, macro["obs"]
        elif key == "LAYER":
            shapes = rects.setdefault(words[1], [])
        elif key == "RECT":
            shapes.append(tuple(nm(word) for word in words[1:5]))
        elif key in ("DIRECTION", "USE", "SHAPE"):
            pin[key] = words[1]
        elif key.startswith("ANTENNA"):
            pin[key] = float(words[1])
    return macro


def labelled(cell) -> dict:
    rects, labels = cell.flat()
    pins = {}
    for label in labels:
        if label.layer not in PIN_LAYER:
            continue
        layer, name = PIN_LAYER[label.layer]
        under = {r.box for r in rects if r.layer == layer
                 and r.left <= label.x <= r.right and r.bottom <= label.y <= r.top}
        assert under, f"label {label.text} lies on no {layer.name} shape"
        pins.setdefault(label.text, {}).setdefault(name, set()).update(under)
    return pins


def pin_shapes(cell) -> dict:
    rects, _ = cell.flat()
    pins = labelled(cell)

    # a signal pin also holds the li1 that touches it, shape by shape
    li1 = {r.box for r in rects if r.layer == L.LI1}
    for text, layers in pins.items():
        if text in POWER_NAMES or "li1" not in layers:
            continue
        grown = set(layers["li1"])
        while True:
            more = {b for b in li1 - grown if any(
                b[0] <= g[2] and g[0] <= b[2] and b[1] <= g[3] and g[1] <= b[3] for g in grown)}
            if not more:
                break
            grown |= more
        layers["li1"] = grown
    return pins


POWER_NAMES = {"VPWR", "VGND", "VPB", "VNB"}


@pytest.fixture(scope="module", params=cells.names())
def built(request):
    cell = cells.build(request.param, RULES)
    return cell, parse(lef.macro(cell, RULES))


# ---- every macro -----------------------------------------------------------

def test_size_is_boundary(built):
    cell, macro = built
    x0, y0, x1, y1 = cell.boundary
    assert macro["name"] == cell.name
    assert macro["size"] == (x1 - x0, y1 - y0)


def test_pins_are_shapes_under_labels(built):
    cell, macro = built
    expected = pin_shapes(cell)
    assert set(macro["pins"]) == set(expected)
    for name, layers in expected.items():
        found = {layer: set(boxes) for layer, boxes in macro["pins"][name]["rects"].items()}
        assert found == layers, name


def test_rails(built):
    cell, macro = built
    x0, _, x1, y1 = cell.boundary
    rail = RULES.rails.width // 2
    for name, use, y in (("VPWR", "POWER", y1), ("VGND", "GROUND", 0)):
        pin = macro["pins"][name]
        assert (pin["USE"], pin["SHAPE"], pin["DIRECTION"]) == (use, "ABUTMENT", "INOUT")
        assert pin["rects"] == {"met1": [(x0, y - rail, x1, y + rail)]}


def test_obstructions(built):
    cell, macro = built
    rects, _ = cell.flat()
    pins = pin_shapes(cell)
    for layer, name in ((L.LI1, "li1"), (L.MET1, "met1")):
        taken = set().union(*(layers.get(name, set()) for layers in pins.values()))
        rest = {r.box for r in rects if r.layer == layer} - taken
        assert set(macro["obs"].get(name, [])) == rest, name


@pytest.mark.parametrize("name, kind", [
    ("mab_tap_1",  "CORE WELLTAP"),
    ("mab_fill_1", "CORE SPACER"),
    ("mab_fill_2", "CORE SPACER"),
    ("mab_fill_4", "CORE SPACER"),
    ("mab_fill_8", "CORE SPACER"),
    ("mab_inv_4",  "CORE"),
    ("mab_buf_8",  "CORE"),
    ("mab_tie_1",  "CORE"),
])
def test_class(name, kind):
    assert parse(lef.macro(cells.build(name, RULES), RULES))["class"] == kind


# ---- mab_inv_4 -------------------------------------------------------------

def test_inverter_pins():
    pins = parse(lef.macro(cells.build("mab_inv_4", RULES), RULES))["pins"]
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert (pins["Y"]["DIRECTION"], pins["Y"]["USE"]) == ("OUTPUT", "SIGNAL")
    assert pins["VPB"]["USE"] == "POWER" and pins["VNB"]["USE"] == "GROUND"


def test_inverter_antenna():
    pins = parse(lef.macro(cells.build("mab_inv_4", RULES), RULES))["pins"]
    assert pins["A"]["ANTENNAGATEAREA"] == pytest.approx(2 * (1.005 + 3.365) * 0.15)
    assert pins["Y"]["ANTENNADIFFAREA"] == pytest.approx(0.28 * (1.005 + 3.365))
    assert "ANTENNADIFFAREA" not in pins["A"]
    assert "ANTENNAGATEAREA" not in pins["Y"]


# ---- mab_buf_8 and mab_tie_1 -----------------------------------------------

def test_buffer_pins_and_antenna():
    pins = parse(lef.macro(cells.build("mab_buf_8", RULES), RULES))["pins"]
    assert (pins["A"]["DIRECTION"], pins["X"]["DIRECTION"]) == ("INPUT", "OUTPUT")
    assert pins["A"]["ANTENNAGATEAREA"] == pytest.approx(2 * (0.755 + 2.525) * 0.15)
    assert pins["X"]["ANTENNADIFFAREA"] == pytest.approx(2 * 0.28 * (1.005 + 3.365))
    assert "ANTENNAGATEAREA" not in pins["X"]


def test_tie_pins_and_antenna():
    pins = parse(lef.macro(cells.build("mab_tie_1", RULES), RULES))["pins"]
    for name in ("HI", "LO"):
        assert (pins[name]["DIRECTION"], pins[name]["USE"]) == ("OUTPUT", "SIGNAL")
        assert pins[name]["ANTENNAGATEAREA"] == pytest.approx(0.42 * 0.15)
        assert pins[name]["ANTENNADIFFAREA"] == pytest.approx(0.42 * 0.265)


@pytest.mark.parametrize("name, pins", [("mab_buf_8", ("A", "X")), ("mab_tie_1", ("HI", "LO"))])
def test_signal_pins_sit_on_tracks(name, pins):
    cell = cells.build(name, RULES)
    shapes = labelled(cell)
    r = RULES.rules.mcon_size // 2
    for pin in pins:
        box, = shapes[pin]["li1"]
        left, bottom, right, top = box
        middle = (left + right) // 2
        assert (left + right) % 2 == 0 and (middle - RULES.track_x(0)) % RULES.site.width == 0
        assert any(bottom <= y - r and y + r <= top for y in RULES.free_track_ys), pin
    for label in cell.labels:
        if label.text in pins:
            assert (label.x - RULES.track_x(0)) % RULES.site.width == 0, label.text
            assert label.y in RULES.free_track_ys, label.text


# ---- site ------------------------------------------------------------------

def test_site():
    site = parse(lef.site(RULES))
    assert site["name"] == "unitmab"
    assert site["size"] == (460, 5440)
    assert site["class"] == "CORE"
    assert site["symmetry"] == "X Y"
    assert "SIZE 0.460 BY 5.440 ;" in lef.site(RULES)


def test_second_drain_column_joins_the_output_pin():
    # the second drain column of mab_buf_8's output stage is joined to X by a
    # bar in the gate band, so both belong to the pin and neither to OBS
    macro = parse(lef.macro(cells.build("mab_buf_8", RULES), RULES))
    column, bar = (2045, 420, 2215, 5025), (2045, 1430, 3075, 1600)
    assert {column, bar} <= set(macro["pins"]["X"]["rects"]["li1"])
    assert not {column, bar} & set(macro["obs"].get("li1", []))


# ---- antenna areas of overlapping shapes -----------------------------------

def test_overlapping_gate_poly_counts_once():
    # two poly shapes overlap by 50 nm over one 400 nm diffusion: 200 nm of gate
    cell = Cell("overlap")
    cell.add(L.DIFF, 0, 0, 1000, 400)
    cell.add(L.POLY, 400, -200, 550, 600)
    cell.add(L.POLY, 500, -200, 600, 600)
    cell.add(L.POLY, 400, 700, 600, 900)
    cell.add(L.POLY, 400, 600, 600, 700)
    cell.add(L.LICON, 415, 715, 585, 885)
    pin = cell.add(L.LI1, 400, 700, 600, 900).box
    gate, diffusion = lef.antenna(cell, [pin])
    assert (gate, diffusion) == (200 * 400, 0)


def test_notched_diffusion_counts_whole():
    # an L-shaped drain, 300 by 600 plus 300 by 200, reached through one licon
    cell = Cell("notch")
    cell.add(L.DIFF, 0, 0, 300, 600)
    cell.add(L.DIFF, 300, 0, 600, 200)
    cell.add(L.POLY, 600, -200, 750, 400)
    cell.add(L.DIFF, 750, 0, 900, 200)
    cell.add(L.LICON, 65, 400, 235, 570)
    pin = cell.add(L.LI1, 65, 320, 235, 650).box
    assert lef.antenna(cell, [pin]) == (0, 300 * 600 + 300 * 200)
