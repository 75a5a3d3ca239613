# ----------------------------------------------------------------------------
# magic.py   Magic layout view of a cell for sky130A
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from mabrik.layout import layers as L
from mabrik.layout import lef
from mabrik.layout.geometry import Box, Cell, difference, intersect, union
from mabrik.base.template import Template

# One Magic unit is 5 nm under "magscale 1 2" in the sky130A technology.
# Magic warns about a zero timestamp, so the fixed stamp is one second.
UNIT = 5
TIMESTAMP = 1

# Magic regrows every licon and mcon as squares of these sizes on GDS output.
LICON_CUT = 170
MCON_CUT = 170


class MagicError(Exception):
    pass


# ---- types -----------------------------------------------------------------

# primary type names, in the order of the technology file
TYPES = ("nwell", "pwell", "nmos", "scnmos", "pmos", "scpmos", "pmoslvt", "nmoslvt",
         "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff",
         "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1")

CONTACTS = ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont")

PLANES = {
    "well":    ("nwell", "pwell"),
    "active":  ("nmos", "scnmos", "pmos", "scpmos", "pmoslvt", "nmoslvt", "ndiff", "pdiff",
                "ndiffc", "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
                "poly", "polycont"),
    "locali":  ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "locali",
                "viali"),
    "metal1":  ("viali", "metal1"),
}

# How each drawn or pin layer reaches the Magic view. Implants, the threshold
# layer and the standard-cell marker only choose among the types of the
# diffusion they cover, and npc takes no part in the types.
ROLES = {
    L.NWELL:     "type nwell",
    L.DIFF:      "ndiff, pdiff, their contacts and the gates",
    L.TAP:       "psubdiff, nsubdiff and their contacts",
    L.POLY:      "poly, polycont and the gates",
    L.LICON:     "the contact types",
    L.NSDM:      "selects the n types",
    L.PSDM:      "selects the p types",
    L.LVTN:      "selects nmoslvt and pmoslvt",
    L.NPC:       "mask hint only",
    L.LI1:       "type locali",
    L.MCON:      "type viali",
    L.MET1:      "type metal1",
    L.STDCELL:   "selects scnmos and scpmos",
    L.BOUNDARY:  "property FIXED_BBOX",
    L.LI1_PIN:   "label area",
    L.MET1_PIN:  "label area",
    L.NWELL_PIN: "label area",
    L.PWELL_PIN: "label area on type pwell",
}

# Magic has no type for these layers. On GDS output it grows them around the
# types by its own rules and adds the area of the MASKHINTS_<name> property
# (sky130A technology file, section cifoutput, style gdsii). Each hint holds
# the drawn layer, so the layer comes back as drawn unless Magic grows past
# it, which the hint cannot take back.
HINTS = {
    L.NSDM:    "NSDM",
    L.PSDM:    "PSDM",
    L.LVTN:    "LVTN",
    L.NPC:     "NPC",
    L.STDCELL: "STDCELL",
}

LABELS = {
    L.LI1_LABEL:   ("locali", L.LI1_PIN),
    L.MET1_LABEL:  ("metal1", L.MET1_PIN),
    L.NWELL_LABEL: ("nwell", L.NWELL_PIN),
    L.PWELL_LABEL: ("pwell", L.PWELL_PIN),
}

PIN_CONDUCTORS = {L.LI1_PIN: L.LI1, L.MET1_PIN: L.MET1, L.NWELL_PIN: L.NWELL}


# ---- derivation ------------------------------------------------------------

def where(box: Box) -> str:
    return f"({box[0]}, {box[1]}, {box[2]}, {box[3]})"


def derive(cell: Cell) -> dict[str, list[Box]]:
    """Magic types of the flattened cell, as disjoint boxes in nanometres."""
    rects, _ = cell.flat()
    for rect in rects:
        if rect.layer not in ROLES:
            raise MagicError(f"{cell.name}: {rect.layer.name} ({rect.layer.gds_layer}/"
                             f"{rect.layer.gds_datatype}) at {where(rect.box)} has no Magic type")
    drawn = {layer: union([r.box for r in rects if r.layer == layer]) for layer in ROLES}

    def fail(text: str, region: list[Box]):
        if region:
            raise MagicError(f"{cell.name}: {text} at {where(region[0])}")

    diff, tap, poly, licon = drawn[L.DIFF], drawn[L.TAP], drawn[L.POLY], drawn[L.LICON]
    nsdm, psdm, lvtn, marker = drawn[L.NSDM], drawn[L.PSDM], drawn[L.LVTN], drawn[L.STDCELL]
    li, mcon, met1, nwell = drawn[L.LI1], drawn[L.MCON], drawn[L.MET1], drawn[L.NWELL]

    # active areas and their implants
    active = union(diff, tap)
    fail("diff overlaps tap", intersect(diff, tap))
    fail("poly over tap", intersect(poly, tap))
    fail("diffusion under both nsdm and psdm", intersect(active, intersect(nsdm, psdm)))
    fail("diffusion under neither nsdm nor psdm", difference(active, union(nsdm, psdm)))

    # contacts: each licon lies wholly in one of diff, tap or poly outside diff
    field_poly = difference(poly, diff)
    gate = intersect(diff, poly)
    for rect in rects:
        if rect.layer != L.LICON:
            continue
        homes = [region for region in (diff, tap, field_poly) if not difference([rect.box], region)]
        if len(homes) != 1:
            raise MagicError(f"{cell.name}: licon at {where(rect.box)} is not inside exactly "
                             f"one of diff, tap or poly outside diff")
    fail("licon on a gate", intersect(licon, gate))

    types: dict[str, list[Box]] = {}

    # gates
    for prefix, implant in (("n", nsdm), ("p", psdm)):
        devices = intersect(gate, implant)
        types[f"{prefix}moslvt"] = intersect(devices, lvtn)
        standard = difference(devices, lvtn)
        types[f"sc{prefix}mos"] = intersect(standard, marker)
        types[f"{prefix}mos"] = difference(standard, marker)

    # diffusion, taps, poly
    plain = difference(diff, union(poly, licon))
    types["ndiff"], types["pdiff"] = intersect(plain, nsdm), intersect(plain, psdm)
    contact = intersect(diff, licon)
    types["ndiffc"], types["pdiffc"] = intersect(contact, nsdm), intersect(contact, psdm)
    plain = difference(tap, licon)
    types["nsubdiff"], types["psubdiff"] = intersect(plain, nsdm), intersect(plain, psdm)
    contact = intersect(tap, licon)
    types["nsubdiffcont"] = intersect(contact, nsdm)
    types["psubdiffcont"] = intersect(contact, psdm)
    types["polycont"] = intersect(field_poly, licon)
    types["poly"] = difference(field_poly, licon)

    # Contacts carry their locali, and viali its locali and metal1, so the plain
    # types are cut back from them to keep each plane free of overlaps. An mcon
    # on a licon is written in both contact types, which Magic reads as stacked.
    fail("licon outside li1", difference(licon, li))
    fail("mcon outside li1", difference(mcon, li))
    fail("mcon outside met1", difference(mcon, met1))
    types["viali"] = mcon
    types["locali"] = difference(li, union(licon, mcon))
    types["metal1"] = difference(met1, mcon)

    # Magic cuts a contact area into squares on output, so anything but one
    # square cut per contact area would come back changed.
    for name in CONTACTS + ("viali",):
        size = MCON_CUT if name == "viali" else LICON_CUT
        for box in types[name]:
            if box[2] - box[0] != size or box[3] - box[1] != size:
                raise MagicError(f"{cell.name}: {name} area {where(box)} is not one "
                                 f"{size} nm square cut")

    # wells
    pwell = drawn[L.PWELL_PIN]
    fail("pwell pin inside nwell", intersect(pwell, nwell))
    types["nwell"], types["pwell"] = nwell, pwell

    # pins lie on their conductor
    for pin, conductor in PIN_CONDUCTORS.items():
        fail(f"{pin.name} outside {conductor.name}", difference(drawn[pin], drawn[conductor]))
    return {name: types[name] for name in TYPES if types[name]}


# ---- ports -----------------------------------------------------------------

def ports(cell: Cell) -> list[tuple[str, str, Box]]:
    """Magic label type, text and area of every pin label, one per pin shape under it."""
    rects, labels = cell.flat()
    found = []
    for label in labels:
        if label.layer not in LABELS:
            raise MagicError(f"{cell.name}: label {label.text} on {label.layer.name} "
                             f"has no Magic type")
        kind, pin = LABELS[label.layer]
        under = sorted({r.box for r in rects if r.layer == pin and r.left <= label.x <= r.right
                        and r.bottom <= label.y <= r.top})
        if not under:
            raise MagicError(f"{cell.name}: label {label.text} at ({label.x}, {label.y}) "
                             f"lies on no {pin.name} shape")
        found += [(kind, label.text, box) for box in under]
    return sorted(set(found), key=lambda p: (p[1], TYPES.index(p[0]), p[2]))


def port_class(cell: Cell, name: str, kinds: set[str]) -> str:
    if name in lef.POWER:
        use = "power" if lef.POWER[name] == "POWER" else "ground"
        return f"{use} bidirectional" + (" abutment" if "metal1" in kinds else "")
    rects, labels = cell.flat()
    points = [(t.x, t.y) for t in labels if t.text == name and t.layer == L.LI1_LABEL]
    shapes = [r.box for r in rects if r.layer == L.LI1 and any(
        r.left <= x <= r.right and r.bottom <= y <= r.top for x, y in points)]
    _, diffusion = lef.antenna(cell, shapes)
    return "signal output" if diffusion else "signal input"


# ---- writer ----------------------------------------------------------------

def units(value: int, what: str) -> int:
    if value % UNIT:
        raise MagicError(f"{what}: {value} nm is off the {UNIT} nm Magic grid")
    return value // UNIT


def box_text(box: Box, what: str) -> str:
    return " ".join(str(units(v, what)) for v in box)


def text(cell: Cell, t: Template, hints: bool = True) -> str:
    types = derive(cell)
    pins = ports(cell)

    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {TIMESTAMP}"]
    for name, boxes in types.items():
        lines.append(f"<< {name} >>")
        lines += [f"rect {box_text(b, f'{cell.name} {name}')}" for b in boxes]

    # labels: ports numbered in alphabetical order
    if pins:
        lines.append("<< labels >>")
        names = sorted({p[1] for p in pins})
        for kind, name, box in pins:
            kinds = {p[0] for p in pins if p[1] == name}
            size = 200 if name in lef.POWER else 340
            lines += [f"flabel {kind} s {box_text(box, f'{cell.name} label {name}')} "
                      f"0 FreeSans {size} 0 0 0 {name}",
                      f"port {names.index(name) + 1} nsew {port_class(cell, name, kinds)}"]

    # properties, sorted by key
    properties = {"LEFclass": lef.cell_class(cell.name), "LEFsite": t.site.name,
                  "LEFsymmetry": t.site.symmetry}
    outline = union([r.box for r in cell.flat()[0] if r.layer == L.BOUNDARY])
    if len(outline) > 1:
        raise MagicError(f"{cell.name}: {L.BOUNDARY.name} is not one rectangle")
    if outline:
        properties["FIXED_BBOX"] = box_text(outline[0], f"{cell.name} boundary")

    # mask hints, one property per layer with its boxes in a row
    if hints:
        for layer, name in HINTS.items():
            boxes = union([r.box for r in cell.flat()[0] if r.layer == layer])
            if boxes:
                properties[f"MASKHINTS_{name}"] = " ".join(
                    box_text(b, f"{cell.name} {layer.name}") for b in boxes)
    lines.append("<< properties >>")
    lines += [f"string {key} {properties[key]}" for key in sorted(properties)]
    lines += ["<< end >>", ""]
    return "\n".join(lines)


def write(text: str, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
