# ----------------------------------------------------------------------------
# test_magic.py   Magic view: type derivation and round trip through Magic
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from mabrik.base import template
from mabrik.layout import cells, gds, magic
from mabrik.layout import layers as L
from mabrik.layout.geometry import Cell, Layer, intersect, union

RULES = template.load()

CELLS = ["mab_inv_4", "mab_tap_1", "mab_c2_2", "mab_xor2_2", "mab_c2r_2"]

PINS = (L.NWELL_PIN, L.PWELL_PIN, L.LI1_PIN, L.MET1_PIN)
TEXTS = (L.NWELL_LABEL, L.PWELL_LABEL, L.LI1_LABEL, L.MET1_LABEL)
STACKABLE = set(magic.CONTACTS) | {"viali"}


# ---- derivation ------------------------------------------------------------

def device(implant, *extra) -> Cell:
    """A poly line across a diffusion, under one implant."""
    cell = Cell("device")
    cell.add(L.DIFF, 0, 0, 1000, 500)
    cell.add(L.POLY, 400, -200, 550, 700)
    cell.add(implant, -200, -200, 1200, 700)
    for layer in extra:
        cell.add(layer, -200, -200, 1200, 700)
    return cell


def test_gate_and_the_poly_beyond_it():
    types = magic.derive(device(L.NSDM, L.LVTN))
    assert types["nmoslvt"] == [(400, 0, 550, 500)]
    assert types["poly"] == [(400, -200, 550, 0), (400, 500, 550, 700)]
    assert types["ndiff"] == [(0, 0, 400, 500), (550, 0, 1000, 500)]
    assert set(types) == {"nmoslvt", "poly", "ndiff"}


@pytest.mark.parametrize("implant, extra, gate", [
    (L.NSDM, (), "nmos"),
    (L.NSDM, (L.STDCELL,), "scnmos"),
    (L.PSDM, (), "pmos"),
    (L.PSDM, (L.STDCELL,), "scpmos"),
    (L.PSDM, (L.LVTN,), "pmoslvt"),
    (L.PSDM, (L.LVTN, L.STDCELL), "pmoslvt"),
])
def test_gate_type_follows_implant_threshold_and_marker(implant, extra, gate):
    types = magic.derive(device(implant, *extra))
    assert types[gate] == [(400, 0, 550, 500)]
    assert set(types) == {gate, "poly", "ndiff" if implant == L.NSDM else "pdiff"}


@pytest.mark.parametrize("implant, plain, contact", [
    (L.NSDM, "nsubdiff", "nsubdiffcont"),
    (L.PSDM, "psubdiff", "psubdiffcont"),
])
def test_tap_takes_the_substrate_types(implant, plain, contact):
    cell = Cell("tap")
    cell.add(L.NWELL, -500, -500, 700, 1200)
    cell.add(implant, -200, -200, 400, 900)
    cell.add(L.TAP, 0, 0, 170, 700)
    cell.add(L.LICON, 0, 265, 170, 435)
    cell.add(L.LI1, 0, 185, 170, 515)
    types = magic.derive(cell)
    assert types[plain] == [(0, 0, 170, 265), (0, 435, 170, 700)]
    assert types[contact] == [(0, 265, 170, 435)]
    assert types["locali"] == [(0, 185, 170, 265), (0, 435, 170, 515)]
    assert "ndiff" not in types and "pdiff" not in types


def test_contacts_are_cut_from_the_types_below():
    cell = device(L.NSDM, L.LVTN)
    cell.add(L.LICON, 100, 165, 270, 335)
    cell.add(L.POLY, 300, 800, 650, 1100)
    cell.add(L.LICON, 390, 865, 560, 1035)
    cell.add(L.LI1, 100, 85, 270, 415)
    cell.add(L.LI1, 350, 785, 600, 1115)
    cell.add(L.MCON, 390, 865, 560, 1035)
    cell.add(L.MET1, 350, 835, 600, 1065)
    types = magic.derive(cell)
    assert types["ndiffc"] == [(100, 165, 270, 335)]
    assert types["polycont"] == [(390, 865, 560, 1035)]
    assert types["viali"] == [(390, 865, 560, 1035)]
    assert intersect(types["ndiff"], types["ndiffc"]) == []
    assert intersect(types["poly"], types["polycont"]) == []
    assert intersect(types["metal1"], types["viali"]) == []
    assert intersect(types["locali"], types["ndiffc"] + types["polycont"]) == []


def bad(cell: Cell, layer, box) -> Cell:
    cell.add(layer, *box)
    return cell


GARBLED = [
    pytest.param(bad(device(L.NSDM), Layer("met2", 69, 20), (0, 0, 100, 100)),
                 r"met2 \(69/20\).*no Magic type", id="unmapped-layer"),
    pytest.param(bad(device(L.NSDM), L.LI1_LABEL, (0, 0, 100, 100)),
                 r"li1.label \(67/5\).*no Magic type", id="rectangle-on-label-layer"),
    pytest.param(bad(Cell("bare"), L.DIFF, (0, 0, 500, 500)),
                 "neither nsdm nor psdm", id="no-implant"),
    pytest.param(bad(device(L.NSDM), L.PSDM, (0, 0, 100, 100)),
                 "both nsdm and psdm", id="two-implants"),
    pytest.param(bad(device(L.NSDM), L.LICON, (2000, 0, 2170, 170)),
                 "licon at .* not inside", id="licon-on-nothing"),
    pytest.param(bad(device(L.NSDM), L.LICON, (400, 100, 570, 270)),
                 "licon on a gate", id="licon-on-gate"),
    pytest.param(bad(device(L.NSDM), L.LICON, (100, 100, 270, 270)),
                 "licon outside li1", id="licon-without-li1"),
    pytest.param(bad(bad(device(L.NSDM), L.LI1, (0, 0, 500, 500)), L.LICON, (100, 100, 300, 300)),
                 "ndiffc area .* not one 170 nm square", id="wide-licon"),
    pytest.param(bad(bad(Cell("via"), L.LI1, (0, 0, 500, 500)), L.MCON, (100, 100, 270, 270)),
                 "mcon outside met1", id="mcon-without-met1"),
    pytest.param(bad(Cell("pin"), L.LI1_PIN, (0, 0, 500, 500)),
                 "li1.pin outside li1", id="pin-without-li1"),
]


@pytest.mark.parametrize("cell, message", GARBLED)
def test_garbled_input_is_refused(cell, message):
    with pytest.raises(magic.MagicError, match=message):
        magic.derive(cell)


def test_label_off_its_pin_is_refused():
    cell = Cell("label")
    cell.add(L.LI1, 0, 0, 170, 500)
    cell.add(L.LI1_PIN, 0, 0, 170, 500)
    cell.label("A", L.LI1_LABEL, 300, 250)
    with pytest.raises(magic.MagicError, match="label A .* no li1.pin shape"):
        magic.text(cell, RULES)


def test_coordinate_off_the_magic_grid_is_refused():
    cell = Cell("grid")
    cell.add(L.LI1, 0, 0, 172, 500)
    with pytest.raises(magic.MagicError, match="172 nm is off the 5 nm Magic grid"):
        magic.text(cell, RULES)


def test_every_drawn_layer_has_a_role():
    assert set(L.DRAWN) <= set(magic.ROLES)


# ---- library views ---------------------------------------------------------

@pytest.mark.parametrize("name", cells.names())
def test_planes_hold_no_overlaps(name):
    types = magic.derive(cells.build(name, RULES))
    for plane, members in magic.PLANES.items():
        present = [t for t in members if t in types]
        for i, first in enumerate(present):
            for second in present[i + 1:]:
                if {first, second} <= STACKABLE:
                    continue
                assert intersect(types[first], types[second]) == [], (plane, first, second)


@pytest.mark.parametrize("name", cells.names())
def test_view_is_a_layout_and_is_repeatable(name):
    first = magic.text(cells.build(name, RULES), RULES)
    assert first == magic.text(cells.build(name, RULES), RULES)
    assert first.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n")
    assert first.endswith("<< end >>\n")
    assert "GDS_" not in first
    assert "<< metal1 >>" in first and "<< locali >>" in first


@pytest.mark.parametrize("name", cells.names())
def test_hints_carry_the_drawn_layers(name):
    cell = cells.build(name, RULES)
    text = magic.text(cell, RULES)
    written = dict(re.findall(r"^string MASKHINTS_(\S+) (.*)$", text, re.M))
    for layer, hint in magic.HINTS.items():
        drawn = union([tuple(v // magic.UNIT for v in r.box)
                       for r in cell.flat()[0] if r.layer == layer])
        assert hint_boxes(written.get(hint, "")) == drawn, hint
    assert set(written) <= set(magic.HINTS.values())
    assert "MASKHINTS_" not in magic.text(cell, RULES, hints=False)


def test_inverter_ports():
    text = magic.text(cells.build("mab_inv_4", RULES), RULES)
    ports = re.findall(r"^flabel (\S+) .* (\S+)\nport (\d+) nsew (.*)$", text, re.M)
    assert ports == [
        ("locali", "A",    "1", "signal input"),
        ("metal1", "VGND", "2", "ground bidirectional abutment"),
        ("pwell",  "VNB",  "3", "ground bidirectional"),
        ("nwell",  "VPB",  "4", "power bidirectional"),
        ("metal1", "VPWR", "5", "power bidirectional abutment"),
        ("locali", "Y",    "6", "signal output"),
    ]


# ---- round trip through Magic ----------------------------------------------

def gdsii_style() -> list[dict]:
    """Layer rules of the GDS output style of the sky130A technology file."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert path.is_file(), f"no technology file {path}"
    lines = [line.split("#", 1)[0].split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words]
    start = lines.index(["cifoutput"])
    start = lines.index(["style", "gdsii"], start)
    rules = []
    for words in lines[start + 1:]:
        if words[0] in ("style", "end"):
            break
        if words[0] in ("layer", "templayer"):
            rules.append({"name": words[1], "hints": [], "calma": None})
        elif rules and words[0] == "mask-hints":
            rules[-1]["hints"].append(words[1])
        elif rules and words[0] == "calma":
            rules[-1]["calma"] = (int(words[1]), int(words[2]))
    assert rules, f"no layer rules in style gdsii of {path}"
    return rules


@pytest.mark.parametrize("layer", magic.HINTS, ids=lambda layer: layer.name)
def test_technology_adds_the_hint_to_its_layer(layer):
    honoured = [rule["name"] for rule in gdsii_style()
                if rule["calma"] == layer.key and magic.HINTS[layer] in rule["hints"]]
    assert honoured, f"no GDS output rule for {layer.key} takes mask-hints {magic.HINTS[layer]}"


def magic_command() -> list[str]:
    binary = shutil.which("magic")
    assert binary, "magic is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"no Magic start-up file {rcfile}"
    return [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


# Magic reports an unknown type, a foreign technology or a missing cell and
# carries on, so every line of stdout between the markers must be expected. A
# .mag line that Magic drops without a word shows up in the layer comparison.
SCRIPT = """\
puts "mabrik begin"
if {{[catch {{
    load {name}
    foreach key {{{keys}}} {{ puts "mabrik hint $key [property $key]" }}
    gds write {name}.gds
}} message]}} {{
    puts "mabrik error $message"
}}
puts "mabrik end"
quit -noprompt
"""

EXPECTED = (r"Cell {name} read from current working directory",
            r"   Generating output for cell {name}")

# Magic 8.3.629 prints this on stderr once for every complete group of four
# values that it reads from a mask hint, the kit's own views included. The
# lines are counted against the boxes written, and the hints that Magic holds
# after the load are compared with the written ones.
HINT_NOTICE = "Mask-hint property number of values is not divisible by four.  Truncated."


def hint_boxes(value: str) -> list:
    values = [int(v) for v in value.split()]
    assert len(values) % 4 == 0, value
    return union([tuple(values[i:i + 4]) for i in range(0, len(values), 4)])


def through_magic(cell: Cell, folder: Path, hints: bool = True) -> Path:
    name = cell.name
    text = magic.text(cell, RULES, hints=hints)
    written = dict(re.findall(r"^string (MASKHINTS_\S+) (.*)$", text, re.M))
    assert bool(written) == hints, sorted(written)
    magic.write(text, folder / f"{name}.mag")
    (folder / "round_trip.tcl").write_text(SCRIPT.format(name=name, keys=" ".join(written)))
    run = subprocess.run(magic_command() + ["round_trip.tcl"], cwd=folder, text=True,
                         stdin=subprocess.DEVNULL, capture_output=True)
    transcript = run.stdout + run.stderr
    assert run.returncode == 0, transcript

    # stderr holds the hint notices and nothing else
    notices = run.stderr.splitlines()
    assert set(notices) <= {HINT_NOTICE}, transcript
    assert len(notices) == sum(len(v.split()) // 4 for v in written.values()), transcript

    # stdout between the markers
    assert "mabrik begin" in run.stdout and "mabrik end" in run.stdout, transcript
    inside = run.stdout.split("mabrik begin\n", 1)[1].split("mabrik end", 1)[0].splitlines()
    held = dict(line.split(" ", 3)[2:] for line in inside if line.startswith("mabrik hint "))
    unexpected = [line for line in inside if not line.startswith("mabrik hint ")
                  and line not in [e.format(name=name) for e in EXPECTED]]
    assert not unexpected, transcript
    assert sorted(held) == sorted(written), transcript
    for key, value in written.items():
        assert hint_boxes(held[key]) == hint_boxes(value), (key, transcript)

    output = folder / f"{name}.gds"
    assert output.is_file(), transcript
    return output


def read(path: Path, name: str):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert top is not None, f"{path} holds no cell {name}"
    top.flatten(True)
    shapes, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes[(info.layer, info.datatype)] = db.Region(top.shapes(index)).merged()
        texts[(info.layer, info.datatype)] = sorted(
            s.text.string for s in top.shapes(index).each() if s.is_text())
    return shapes, texts


@pytest.fixture(scope="module")
def round_trips(tmp_path_factory):
    done = {}

    def get(name, hints=True):
        if (name, hints) not in done:
            folder = tmp_path_factory.mktemp(name)
            cell = cells.build(name, RULES)
            own = gds.write(cell, folder / "own" / f"{name}.gds")
            done[name, hints] = (read(own, name), read(through_magic(cell, folder, hints), name))
        return done[name, hints]
    return get


@pytest.mark.parametrize("layer", L.DRAWN, ids=lambda layer: layer.name)
@pytest.mark.parametrize("name", CELLS)
def test_drawn_layer_comes_back(round_trips, name, layer):
    (own, _), (back, _) = round_trips(name)
    empty = db.Region()
    mine, theirs = own.get(layer.key, empty), back.get(layer.key, empty)
    xor = mine ^ theirs
    assert xor.is_empty(), (f"{name} {layer.name}: {xor.area() / 1e6:.4f} um2 differ, "
                            f"own {mine.area() / 1e6:.4f} um2 in {mine.bbox()}, "
                            f"Magic {theirs.area() / 1e6:.4f} um2 in {theirs.bbox()}")


# Magic writes each text at the centre of its label box, so the texts are
# compared by name and the pin shapes by area.
@pytest.mark.parametrize("name", CELLS)
def test_pins_and_texts_come_back(round_trips, name):
    (own_shapes, own_texts), (shapes, texts) = round_trips(name)
    empty = db.Region()
    for layer in PINS:
        assert (own_shapes.get(layer.key, empty) ^ shapes.get(layer.key, empty)).is_empty(), \
            layer.name
    for layer in TEXTS:
        assert sorted(set(own_texts.get(layer.key, []))) == \
            sorted(set(texts.get(layer.key, []))), layer.name


# Without hints Magic grows the implants, lvtn and npc from the types alone.
# What it grows must lie inside the drawn layer, because the hint only adds
# area and cannot take back what Magic grew past the drawn shapes.
@pytest.mark.parametrize("layer", (L.NSDM, L.PSDM, L.LVTN, L.NPC), ids=lambda layer: layer.name)
@pytest.mark.parametrize("name", CELLS)
def test_grown_layer_lies_inside_the_drawn_one(round_trips, name, layer):
    (own, _), (grown, _) = round_trips(name, hints=False)
    empty = db.Region()
    mine, theirs = own.get(layer.key, empty), grown.get(layer.key, empty)
    outside = theirs - mine
    assert outside.is_empty(), (f"{name} {layer.name}: Magic grows {outside.area() / 1e6:.4f} um2 "
                                f"outside the drawn layer, in {outside.bbox()}")


# An implant drawn on the diffusion edge is narrower than what Magic grows,
# and the hint is added to that growth rather than replacing it.
def tight_device() -> Cell:
    cell = Cell("tight")
    cell.add(L.DIFF, 0, 0, 1000, 500)
    cell.add(L.POLY, 400, -200, 550, 700)
    cell.add(L.NSDM, 0, 0, 1000, 500)
    cell.add(L.NSDM, 2000, 0, 2500, 500)
    return cell


@pytest.mark.parametrize("hints", [False, True], ids=["bare", "hints"])
def test_growth_past_the_drawn_implant_is_seen(tmp_path, hints):
    shapes, _ = read(through_magic(tight_device(), tmp_path, hints), "tight")
    drawn = db.Region(db.Box(0, 0, 1000, 500)) + db.Region(db.Box(2000, 0, 2500, 500))
    grown = shapes[L.NSDM.key]
    assert not (grown - drawn).is_empty()
    assert (drawn - grown).is_empty() == hints
