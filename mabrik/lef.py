# ----------------------------------------------------------------------------
# lef.py   LEF abstracts of cells and of the site
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from mabrik import layers as L
from mabrik.geometry import Cell, Rect, difference, intersect, region_area
from mabrik.template import Template

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

LEF_LAYER = {L.LI1: "li1", L.MET1: "met1", L.NWELL_PIN: "nwell", L.PWELL_PIN: "pwell"}
PIN_LAYERS = {L.LI1_LABEL: L.LI1, L.MET1_LABEL: L.MET1,
              L.NWELL_LABEL: L.NWELL_PIN, L.PWELL_LABEL: L.PWELL_PIN}
POWER = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def cell_class(name: str) -> str:
    kind = name.split("_")[1] if name.count("_") >= 2 else ""
    return CLASSES.get(kind, "CORE")


# ---- rectangle arithmetic --------------------------------------------------

def touches(a: Rect | tuple, b: Rect | tuple) -> bool:
    a = a.box if isinstance(a, Rect) else a
    b = b.box if isinstance(b, Rect) else b
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlaps(a: tuple, b: tuple) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def connected(seeds: list[tuple], shapes: list[tuple]) -> list[tuple]:
    """Shapes of one layer reached from the seeds through touching shapes."""
    found, frontier = [], list(seeds)
    rest = list(shapes)
    while frontier:
        current = frontier.pop()
        keep = []
        for shape in rest:
            if touches(current, shape):
                found.append(shape)
                frontier.append(shape)
            else:
                keep.append(shape)
        rest = keep
    return found


# ---- antenna areas ---------------------------------------------------------

def antenna(cell: Cell, pin_boxes: list[tuple]) -> tuple[int, int]:
    """Gate area and diffusion area reached from li1 pin shapes through licons."""
    rects, _ = cell.flat()
    boxes = {layer: [r.box for r in rects if r.layer == layer]
             for layer in (L.LI1, L.LICON, L.POLY, L.DIFF)}
    li1 = connected(pin_boxes, boxes[L.LI1]) + pin_boxes
    licons = [c for c in boxes[L.LICON] if any(overlaps(c, s) for s in li1)]

    poly = connected([c for c in licons if any(overlaps(c, p) for p in boxes[L.POLY])],
                     boxes[L.POLY])
    gates = intersect(poly, boxes[L.DIFF])

    # diffusion split at every gate, keeping each piece that holds a pin's licon
    pieces = difference(boxes[L.DIFF], intersect(boxes[L.POLY], boxes[L.DIFF]))
    seeds = [q for q in pieces if any(overlaps(q, c) for c in licons)]
    return region_area(gates), region_area(connected(seeds, pieces) + seeds)


# ---- writers ---------------------------------------------------------------

def site(t: Template) -> str:
    s = t.site
    return (HEADER + f"\nSITE {s.name}\n  CLASS {s.values['class']} ;\n"
            f"  SYMMETRY {s.symmetry} ;\n  SIZE {um(s.width)} BY {um(s.height)} ;\n"
            f"END {s.name}\n\nEND LIBRARY\n")


def macro(cell: Cell, t: Template) -> str:
    if cell.boundary is None:
        raise ValueError(f"cell {cell.name} has no boundary")
    rects, labels = cell.flat()
    x0, y0, x1, y1 = cell.boundary

    # pins: the shapes under each label
    pins: dict[str, list[Rect]] = {}
    for label in labels:
        layer = PIN_LAYERS.get(label.layer)
        if layer is None:
            continue
        under = [r for r in rects if r.layer == layer
                 and r.left <= label.x <= r.right and r.bottom <= label.y <= r.top]
        if not under:
            raise ValueError(f"{cell.name}: label {label.text} at ({label.x}, {label.y}) "
                             f"lies on no {layer.name} shape")
        for rect in under:
            if rect not in pins.setdefault(label.text, []):
                pins[label.text].append(rect)

    # li1 that touches a signal pin is the same net, so it joins the pin
    # rather than blocking it
    li1 = [r for r in rects if r.layer == L.LI1]
    for name, shapes in pins.items():
        if name in POWER:
            continue
        seeds = [r.box for r in shapes if r.layer == L.LI1]
        reached = set(connected(seeds, [r.box for r in li1]))
        for rect in li1:
            if rect.box in reached and rect not in shapes:
                shapes.append(rect)

    pin_shapes = {(r.layer, r.box) for shapes in pins.values() for r in shapes}
    obstructions = [r for r in rects if r.layer in (L.LI1, L.MET1)
                    and (r.layer, r.box) not in pin_shapes]

    lines = [HEADER, f"MACRO {cell.name}",
             f"  CLASS {cell_class(cell.name)} ;",
             f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {um(-x0)} {um(-y0)} ;",
             f"  SIZE {um(x1 - x0)} BY {um(y1 - y0)} ;",
             f"  SYMMETRY {t.site.symmetry} ;",
             f"  SITE {t.site.name} ;"]
    for name in sorted(pins):
        shapes = pins[name]
        lines.append(f"  PIN {name}")
        if name in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[name]} ;"]
            if shapes[0].layer == L.MET1:
                lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diffusion = antenna(cell, [r.box for r in shapes if r.layer == L.LI1])
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {gate_text(diffusion)} ;")
                direction = "OUTPUT"
            else:
                direction = "INPUT"
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate_text(gate)} ;")
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for layer in (L.LI1, L.MET1, L.NWELL_PIN, L.PWELL_PIN):
            on_layer = [r for r in shapes if r.layer == layer]
            if on_layer:
                lines.append(f"      LAYER {LEF_LAYER[layer]} ;")
                lines += [f"        RECT {um(r.left)} {um(r.bottom)} {um(r.right)} {um(r.top)} ;"
                          for r in on_layer]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer in (L.LI1, L.MET1):
            on_layer = sorted({r.box for r in obstructions if r.layer == layer})
            if on_layer:
                lines.append(f"    LAYER {LEF_LAYER[layer]} ;")
                lines += [f"      RECT {um(b[0])} {um(b[1])} {um(b[2])} {um(b[3])} ;"
                          for b in on_layer]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def gate_text(area_nm2: int) -> str:
    return f"{area_nm2 / 1e6:.6f}"


def write(text: str, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
