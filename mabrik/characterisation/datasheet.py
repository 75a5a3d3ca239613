# ----------------------------------------------------------------------------
# datasheet.py   one-page datasheet and layout picture of each cell
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from mabrik.base import ngspice, template
from mabrik.base.ngspice import SpiceError
from mabrik.characterisation import function, kitlib, liberty, method
from mabrik.layout import cells
from mabrik.layout import layers as L

ROOT = Path(__file__).resolve().parents[2]

SLEW  = 0.1              # ns
LOADS = (0.01, 0.1)      # pF, then the output's max_capacitance
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct",
              "slew_lower_threshold_pct", "slew_upper_threshold_pct")
AREA_TOLERANCE = 1e-4    # um2
LOAD_TOLERANCE = 1e-9    # pF
KIT_DEVICE = "sky130_fd_pr__"


class DatasheetError(Exception):
    pass


# ---- corners ---------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    volts: float
    celsius: float
    path: Path
    text: str
    thresholds: dict

    @property
    def title(self) -> str:
        return f"{self.name} ({self.volts:.2f} V, {self.celsius:g} C)"


def number(body: str, key: str, where: str, required: bool = True) -> float | None:
    if not required and kitlib.attribute(body, key) is None:
        return None
    try:
        return kitlib.number(body, key, where)
    except kitlib.LibertyError as error:
        raise DatasheetError(str(error)) from None


def corner(path: Path, limits: method.Corner) -> Corner:
    """One Liberty file, with the conditions of its corner in the limits file."""
    name, volts, celsius = limits.name, limits.vdd, limits.temp
    try:
        text = kitlib.read(path)
        library = kitlib.group(text, "library", None, path.name)
    except kitlib.LibertyError as error:
        raise DatasheetError(str(error)) from None

    # units
    for key, unit in UNITS.items():
        value = kitlib.attribute(library, key)
        if value is None or value.replace(" ", "").lower() != unit.lower():
            raise DatasheetError(f"{path.name}: {key} is {value!r}, not {unit!r}")
    load = re.search(r'\bcapacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)', library)
    if load is None or load.group(2).lower() != "pf" or not is_one(load.group(1)):
        found = load.group(0) if load else None
        raise DatasheetError(f"{path.name}: capacitive_load_unit is {found!r}, not 1 pf")

    # conditions of the corner
    for key, expected in (("nom_voltage", volts), ("nom_temperature", celsius)):
        value = number(library, key, path.name, required=False)
        if value is not None and abs(value - expected) > 1e-6:
            raise DatasheetError(f"{path.name}: {key} is {value:g}, but corner {name} of the "
                                 f"limits file has {expected:g}")

    # thresholds
    thresholds = {}
    for key in THRESHOLDS:
        rise = number(library, f"{key}_rise", path.name)
        fall = number(library, f"{key}_fall", path.name)
        if rise != fall:
            raise DatasheetError(f"{path.name}: {key} is {rise:g} for rise and {fall:g} "
                                 "for fall")
        thresholds[key] = rise
    derate = number(library, "slew_derate_from_library", path.name, required=False)
    if derate is not None and derate != 1.0:
        raise DatasheetError(f"{path.name}: slew_derate_from_library is {derate:g}, "
                             "but the datasheet gives transitions as measured")
    return Corner(name, volts, celsius, path, text, thresholds)


def is_one(text: str) -> bool:
    try:
        return float(text) == 1.0
    except ValueError:
        return False


# ---- one cell in one Liberty -----------------------------------------------

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None
    function: str | None
    max_capacitance: float | None


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str
    when: str | None
    kind: str
    body: str
    power: str

    def matches(self, other: "Arc") -> bool:
        return (self.output, self.related, self.sense, self.kind) == \
            (other.output, other.related, other.sense, other.kind) \
            and agree(self.when, other.when)


@dataclass(frozen=True)
class View:
    corner: Corner
    area: float
    leakage: dict
    cell_leakage: float
    power_pins: dict
    pins: dict
    statetable: tuple | None
    arcs: list


def agree(first: str | None, second: str | None) -> bool:
    if first is None or second is None:
        return first is None and second is None
    return function.same_function(first, second)


def names_of(body: str, kind: str) -> list[str]:
    return re.findall(r"\b" + kind + r'\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', body)


def statetable_of(body: str, where: str) -> function.Statetable | None:
    header = re.search(r'\bstatetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)', body)
    if header is None:
        if re.search(r"\bstatetable\s*\(", body):
            raise DatasheetError(f"{where}: cannot read the statetable header")
        return None
    table = kitlib.attribute(kitlib.group(body, "statetable", None, where), "table")
    if table is None:
        raise DatasheetError(f"{where}: statetable holds no table")
    return function.Statetable(tuple(header.group(1).split()), header.group(2).strip(),
                               tuple(table.split(",")))


def power_of(related: str, when: str | None, powers: list, where: str) -> str:
    """The internal_power group of an arc, or that of its pin without a when."""
    chosen = [body for pin, condition, body in powers if pin == related and agree(condition, when)]
    if not chosen:
        chosen = [body for pin, condition, body in powers if pin == related and condition is None]
    if len(chosen) != 1:
        raise DatasheetError(f"{where}: {len(chosen)} internal_power groups for related_pin "
                             f"{related} when {when or 'any'}")
    return chosen[0]


def view(at: Corner, cell: str) -> View:
    source = at.path.name
    where = f"{source}:{cell}"
    body = kitlib.group(at.text, "cell", cell, source)
    area = number(body, "area", where)
    cell_leakage = number(body, "cell_leakage_power", where)

    leakage = {}
    for group in kitlib.groups(body, "leakage_power", None, where):
        when = kitlib.attribute(group, "when") or "default"
        if when in leakage:
            raise DatasheetError(f"{where}: two leakage_power groups when {when}")
        leakage[when] = number(group, "value", f"{where}/leakage_power {when}")

    power_pins = {}
    for name in names_of(body, "pg_pin"):
        power_pins[name] = kitlib.attribute(kitlib.group(body, "pg_pin", name, where),
                                            "pg_type") or "-"

    statetable = statetable_of(body, where)
    pins, arcs = {}, []
    for name in names_of(body, "pin"):
        place = f"{where}/{name}"
        if name in pins:
            raise DatasheetError(f"{place}: pin given twice")
        pin_body = kitlib.group(body, "pin", name, where)
        direction = kitlib.attribute(pin_body, "direction")
        if direction not in ("input", "output"):
            raise DatasheetError(f"{place}: direction {direction!r}")
        timings = kitlib.groups(pin_body, "timing", None, place)
        if direction == "input" and timings:
            raise DatasheetError(f"{place}: the datasheet cannot report the timing groups "
                                 "of an input pin")
        pins[name] = Pin(name, direction, number(pin_body, "capacitance", place,
                                                 required=direction == "input"),
                         kitlib.output_function(
                             pin_body, statetable.internal if statetable else None, place),
                         number(pin_body, "max_capacitance", place, required=False))

        powers = []
        for group in kitlib.groups(pin_body, "internal_power", None, place):
            related = kitlib.attribute(group, "related_pin")
            if related is None:
                raise DatasheetError(f"{place}: internal_power without related_pin")
            powers.append((related, kitlib.attribute(group, "when"), group))
        for group in timings:
            related = kitlib.attribute(group, "related_pin")
            sense = kitlib.attribute(group, "timing_sense")
            if related is None or sense is None:
                raise DatasheetError(f"{place}: timing group without related_pin or timing_sense")
            when = kitlib.attribute(group, "when")
            arcs.append(Arc(name, related, sense, when,
                            kitlib.attribute(group, "timing_type") or "combinational",
                            group, power_of(related, when, powers, place)))
    return View(at, area, leakage, cell_leakage, power_pins, pins, statetable, arcs)


# ---- arc figures -----------------------------------------------------------

EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
ENERGIES = ("rise_power", "fall_power")


def present(body: str, kind: str) -> bool:
    return re.search(r"\b" + kind + r"\s*\(", body) is not None


def figures(arc: Arc, at: Corner, cell: str, load: float) -> list:
    """Delay rise and fall, slew rise and fall and energy of an arc at a load."""
    where = f"{at.path.name}:{cell}/{arc.output} from {arc.related} {arc.sense}" \
        + (f" when {arc.when}" if arc.when else "")

    def value(body, kind):
        table = kitlib.lookup(at.text, body, kind, f"{where}/{kind}")
        try:
            return table.at(SLEW, load)
        except kitlib.LibertyError as error:
            raise DatasheetError(f"{where}/{kind}: {error}") from None

    delays, slews = [], []
    for delay, transition in EDGES:
        if present(arc.body, delay) != present(arc.body, transition):
            raise DatasheetError(f"{where}: {delay} and {transition} must come together")
        found = present(arc.body, delay)
        delays.append(value(arc.body, delay) if found else None)
        slews.append(value(arc.body, transition) if found else None)
    if delays == [None, None]:
        raise DatasheetError(f"{where}: neither cell_rise nor cell_fall")
    energies = [value(arc.power, kind) for kind in ENERGIES if present(arc.power, kind)]
    if not energies:
        raise DatasheetError(f"{where}: internal_power holds neither rise_power nor fall_power")
    return delays + slews + [sum(energies)]


# ---- schematic -------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    kind: str
    width: int          # nm
    length: int         # nm
    count: int


def schematic(cell: str) -> tuple[str, list[str], list[Device]]:
    """Description, ports and devices of the cell's CDL netlist."""
    path = cells.CELLS / cell / f"{cell}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    banner = re.search(r"^\*\s+" + re.escape(cell) + r"\.cdl\s+(\S.*)$", text, re.M)
    if banner is None:
        raise DatasheetError(f"{path.name} has no banner describing the cell")

    try:
        ports, body = ngspice.subcircuit(text, cell)
    except SpiceError as error:
        raise DatasheetError(f"{path.name}: {error}") from None

    devices = []
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "XM":
            raise DatasheetError(f"{path.name}: cannot read {line!r}")
        plain = [w for w in words[1:] if "=" not in w]
        values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        unknown = sorted(set(values) - {"w", "l", "m"})
        model = plain[-1] if plain else ""
        if not model.startswith(KIT_DEVICE) or "w" not in values or "l" not in values \
                or unknown:
            raise DatasheetError(f"{path.name}: {words[0]} is not a kit device with w and l "
                                 f"only ({line!r})")
        try:
            width, length = (round(float(values[k]) * 1000) for k in ("w", "l"))
            count = int(values.get("m", "1"))
        except ValueError:
            raise DatasheetError(f"{path.name}: {words[0]} has a size that is not a number") \
                from None
        devices.append(Device(model[len(KIT_DEVICE):], width, length, count))
    return banner.group(1).strip(), ports, devices


# ---- checks against the sources --------------------------------------------

def check(cell: str, source: function.Function, views: list[View], ports: list[str],
          area: float):
    first = views[0]
    for seen in views:
        where = f"{seen.corner.path.name}:{cell}"
        problem = source.disagreement({n: p.direction for n, p in seen.pins.items()},
                                      {n: p.function for n, p in seen.pins.items()},
                                      seen.statetable, seen.corner.path.name)
        if problem:
            raise DatasheetError(f"{cell}: {problem}")
        for name in source.outputs:
            pin = seen.pins[name]
            wanted = source.max_capacitance.get(name)
            if wanted is not None and (pin.max_capacitance is None
                                       or abs(pin.max_capacitance - wanted) > LOAD_TOLERANCE):
                raise DatasheetError(f"{where}/{name}: max_capacitance {pin.max_capacitance}, "
                                     f"but {wanted} in the function source")
        if abs(seen.area - area) > AREA_TOLERANCE:
            raise DatasheetError(f"{where}: area {seen.area:g} um2, but the layout "
                                 f"has {area:.4f} um2")

        arcs = source.arcs()
        for arc in arcs:
            found = [a for a in seen.arcs if (a.output, a.related, a.sense)
                     == (arc.output, arc.pin, arc.sense) and agree(a.when, arc.when)]
            if len(found) != 1:
                raise DatasheetError(f"{where}: {len(found)} timing groups for {arc.pin} "
                                     f"to {arc.output} {arc.sense} when {arc.when or 'any'}")
        if len(seen.arcs) != len(arcs):
            raise DatasheetError(f"{where}: {len(seen.arcs)} timing groups, but the "
                                 f"function has {len(arcs)} arcs")
        for arc in seen.arcs:
            if seen.pins[arc.output].max_capacitance is None:
                raise DatasheetError(f"{where}/{arc.output}: no max_capacitance")

    # corners against each other
    for seen in views[1:]:
        where = f"{seen.corner.path.name}:{cell}"
        if list(seen.power_pins) != list(first.power_pins):
            raise DatasheetError(f"{where}: pg_pins {list(seen.power_pins)}, but "
                                 f"{list(first.power_pins)} in {first.corner.path.name}")
        if sorted(seen.leakage) != sorted(first.leakage):
            raise DatasheetError(f"{where}: leakage states differ from "
                                 f"{first.corner.path.name}")
        if len(seen.arcs) != len(first.arcs) or \
                any(sum(a.matches(b) for b in seen.arcs) != 1 for a in first.arcs):
            raise DatasheetError(f"{where}: timing groups differ from {first.corner.path.name}")
        for pin in source.outputs:
            if seen.pins[pin].max_capacitance != first.pins[pin].max_capacitance:
                raise DatasheetError(f"{where}/{pin}: max_capacitance differs from "
                                     f"{first.corner.path.name}")
        if seen.corner.thresholds != first.corner.thresholds:
            raise DatasheetError(f"{seen.corner.path.name}: thresholds differ from "
                                 f"{first.corner.path.name}")

    # schematic ports
    missing = [p for p in source.pins if p not in ports]
    if missing:
        raise DatasheetError(f"{cell}.cdl: no port {', '.join(missing)}")


# ---- text ------------------------------------------------------------------

def fixed(value: float | None, digits: int) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def grid(headers: list[str], rows: list[list[str]]) -> str:
    """A simple reStructuredText table, columns wide enough for every entry."""
    widths = [max(len(str(r[i])) for r in [headers] + rows) for i in range(len(headers))]
    rule = "  ".join("=" * w for w in widths)

    def line(row):
        return "  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip()
    return "\n".join([rule, line(headers), rule] + [line(r) for r in rows] + [rule]) + "\n"


def heading(text: str, mark: str, over: bool = False) -> str:
    rule = mark * len(text)
    return (f"{rule}\n" if over else "") + f"{text}\n{rule}\n"


def relative(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def article(text: str) -> str:
    return "an" if text[:1].lower() in "aeiou" else "a"


def describe_function(source: function.Function) -> list[str]:
    if not source.pins:
        return ["The cell has no signal pins and no logic function.\n"]
    sentences = []
    for pin in source.outputs:
        text = source.functions[pin]
        if text in ("0", "1"):
            sentences.append(f"The output {pin} is constant at {text}.")
        elif source.statetable is not None and source.statetable.internal in \
                function.Expression(text).names():
            sentences.append(f"The output {pin} is ``{text}`` in Liberty notation, where "
                             f"{source.statetable.internal} is the state held by the "
                             "statetable below.")
        else:
            sentences.append(f"The output {pin} is ``{text}`` in Liberty notation.")
    parts = [" ".join(sentences) + "\n"]

    if source.statetable is not None:
        table = source.statetable
        parts.append("The state table is given below. L and H are low and high, a dash "
                     "stands for either level, and N keeps the present state.\n")
        rows = [given + [now, after] for given, now, after in table.parsed()]
        parts.append(grid(list(table.inputs) + [f"Present {table.internal}",
                                                f"Next {table.internal}"], rows))
    elif source.inputs:
        parts.append("The truth table is given below.\n")
        rows = [[str(levels[n]) for n in source.inputs]
                + [str(source.output(p, levels)) for p in source.outputs]
                for levels in source.vectors()]
        parts.append(grid(source.inputs + source.outputs, rows))
    return parts


def describe_pins(source: function.Function, views: list[View]) -> list[str]:
    power = views[0].power_pins
    if not source.pins:
        if not power:
            return ["The Liberty gives the cell no pins.\n"]
        return ["The cell has power pins only, which are listed below with their pg_type.\n",
                grid(["Pin", "Type"], [[name, kind] for name, kind in power.items()])]

    corners = " and ".join(v.corner.title for v in views)
    parts = [f"The pins are listed below. Capacitances are read from the Liberty files at "
             f"{corners}, and each power pin is given with its pg_type.\n"]
    rows = []
    for name, direction in source.pins.items():
        pins = [v.pins[name] for v in views]
        rows.append([name, direction] + [fixed(p.capacitance, 5) for p in pins]
                    + [source.functions.get(name, "-"), fixed(pins[0].max_capacitance, 3)])
    for name, kind in power.items():
        rows.append([name, kind] + ["-"] * len(views) + ["-", "-"])
    headers = ["Pin", "Direction"] + [f"{v.corner.name} (pF)" for v in views] \
        + ["Function", "Max load (pF)"]
    parts.append(grid(headers, rows))
    return parts


def describe_timing(cell: str, source: function.Function, views: list[View]) -> list[str]:
    parts = []
    first = views[0]
    if not source.pins:
        return ["The cell has no signal pins, so it has no timing arcs.\n"]
    if not first.arcs:
        if all(source.functions[p] in ("0", "1") for p in source.outputs):
            parts.append("The outputs are constant, so the cell has no timing arcs.\n")
        else:
            raise DatasheetError(f"{cell}: no timing groups")
    else:
        limits = first.corner.thresholds
        parts.append(f"Every figure is read from the Liberty tables at an input slew of "
                     f"{SLEW:g} ns by bilinear interpolation, at loads of "
                     f"{' pF, '.join(f'{c:g}' for c in LOADS)} pF and the output's "
                     f"max_capacitance. Delays are taken from "
                     f"{limits['input_threshold_pct']:g} percent of the input to "
                     f"{limits['output_threshold_pct']:g} percent of the output, and slews "
                     f"between {limits['slew_lower_threshold_pct']:g} and "
                     f"{limits['slew_upper_threshold_pct']:g} percent of the supply.\n")
        parts.append("The timing arcs are listed below.\n")
        kinds = any(a.kind != "combinational" for a in first.arcs)
        rows = [[str(i), a.related, a.output, a.sense, a.when or "any"]
                + ([a.kind] if kinds else []) for i, a in enumerate(first.arcs, 1)]
        parts.append(grid(["Arc", "From", "To", "Sense", "When"] + (["Type"] if kinds else []),
                          rows))

        parts.append("The figures of each arc are given below. Rise and fall name the output "
                     "edge, and the energy is the sum of the arc's rise and fall internal "
                     "energy.\n")
        if source.sequential:
            parts.append("An arc of the statetable switches the output on one edge only, the "
                         "one that its when allows, so the other edge is given as a dash.\n")
        rows = []
        for index, arc in enumerate(first.arcs, 1):
            for seen in views:
                own = next(a for a in seen.arcs if a.matches(arc))
                for load in LOADS + (seen.pins[arc.output].max_capacitance,):
                    values = figures(own, seen.corner, cell, load)
                    rows.append([str(index), seen.corner.name, fixed(load, 3)]
                                + [fixed(v, 4) for v in values])
        parts.append(grid(["Arc", "Corner", "Load (pF)", "Rise (ns)", "Fall (ns)",
                           "Rise slew (ns)", "Fall slew (ns)", "Energy (pJ)"], rows))
    for pin in source.resets():
        parts.append(" ".join(liberty.reset_note(source, pin)) + "\n")
    return parts


def describe_power(views: list[View]) -> list[str]:
    first = views[0]
    if first.leakage:
        parts = ["The leakage of each state is given below in nW, with the cell's leakage "
                 "(cell_leakage_power) in the last row.\n"]
    else:
        parts = ["The Liberty gives no leakage by state, so only the cell's leakage "
                 "(cell_leakage_power) is given below in nW.\n"]
    rows = [[when] + [fixed(v.leakage[when], 5) for v in views] for when in first.leakage]
    rows.append(["cell_leakage_power"] + [fixed(v.cell_leakage, 5) for v in views])
    parts.append(grid(["State"] + [f"{v.corner.name} (nW)" for v in views], rows))
    return parts


def describe_physical(size: dict, devices: list[Device]) -> list[str]:
    parts = ["The size of the cell is given below.\n"]
    parts.append(grid(["Item", "Value"], [
        ["Width", f"{size['sites']} sites of {size['site']}, {size['width'] / 1000:.3f} um"],
        ["Height", f"{size['height'] / 1000:.3f} um"],
        ["Area", f"{size['area']:.4f} um2"],
    ]))
    if not devices:
        parts.append("The CDL netlist of the cell contains no devices.\n")
        return parts
    parts.append("The devices of the CDL netlist are counted below by kind, with their "
                 "total width.\n")
    rows = []
    for kind in sorted({d.kind for d in devices}):
        chosen = [d for d in devices if d.kind == kind]
        lengths = sorted({d.length for d in chosen})
        rows.append([kind, str(sum(d.count for d in chosen)),
                     f"{sum(d.width * d.count for d in chosen) / 1000:.3f}",
                     ", ".join(f"{v / 1000:.2f}" for v in lengths)])
    parts.append(grid(["Device", "Count", "Total width (um)", "Lengths (um)"], rows))
    return parts


# ---- layout picture --------------------------------------------------------

# bottom to top
DRAWN = ((L.NWELL, "#dce8c8", "1"),
         (L.DIFF,  "#3f9b45", "0.85"),
         (L.TAP,   "#2b6c8c", "0.85"),
         (L.POLY,  "#d23a2c", "0.75"),
         (L.LI1,   "#8b5fc7", "0.55"),
         (L.MET1,  "#3b73d1", "0.4"))
LABELS = (L.LI1_LABEL, L.MET1_LABEL)
MARGIN = 300             # nm
LINE   = 30              # nm, boundary bars
SCALE = 1000             # nm, length of the scale bar
PIXELS_PER_UM = 60


def picture(layout, origin: str) -> str:
    if layout.boundary is None:
        raise DatasheetError(f"{layout.name} has no boundary")
    rects, labels = layout.flat()
    x0, y0, x1, y1 = layout.boundary
    drawn = [r for r in rects if any(r.layer == layer for layer, _, _ in DRAWN)]
    left = min([x0] + [r.left for r in drawn]) - MARGIN
    right = max([x1] + [r.right for r in drawn]) + MARGIN
    top = max([y1] + [r.top for r in drawn]) + MARGIN
    bottom = min([y0] + [r.bottom for r in drawn])
    right = max(right, left + MARGIN + SCALE + 1100)          # room for the bar's text
    bar = top - bottom + MARGIN
    width, height = right - left, bar + 2 * MARGIN

    lines = [f"<!-- generated by the datasheet writer of mabrik (make views) from {origin}; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" viewBox="0 0 {width} {height}" '
             f'width="{round(width * PIXELS_PER_UM / 1000)}" '
             f'height="{round(height * PIXELS_PER_UM / 1000)}">',
             f'<rect id="background" x="0" y="0" width="{width}" height="{height}" '
             'fill="#ffffff"/>']
    for layer, colour, opacity in DRAWN:
        shapes = [r for r in drawn if r.layer == layer]
        if not shapes:
            continue
        lines.append(f'<g id="{layer.name}" fill="{colour}" fill-opacity="{opacity}">')
        lines += [f'<rect x="{r.left - left}" y="{top - r.top}" width="{r.width}" '
                  f'height="{r.height}"/>' for r in shapes]
        lines.append("</g>")

    # The boundary is four thin filled bars rather than a stroke, because
    # some SVG renderers draw no strokes.
    edges = ((x0, y0, x1, y0 + LINE), (x0, y1 - LINE, x1, y1),
             (x0, y0, x0 + LINE, y1), (x1 - LINE, y0, x1, y1))
    lines.append('<g id="boundary" fill="#000000">')
    lines += [f'<rect x="{a - left}" y="{top - d}" width="{c - a}" height="{d - b}"/>'
              for a, b, c, d in edges]
    lines.append("</g>")

    # pin labels
    lines.append('<g id="labels" font-family="DejaVu Sans" font-size="260" font-weight="bold" '
                 'text-anchor="middle" dominant-baseline="central" fill="#000000">')
    lines += [f'<text x="{t.x - left}" y="{top - t.y}">{escape(t.text)}</text>'
              for t in labels if t.layer in LABELS]
    lines.append("</g>")

    # scale bar
    lines.append('<g id="scale" fill="#000000" font-family="DejaVu Sans" font-size="220">')
    lines.append(f'<rect x="{MARGIN}" y="{bar}" width="{SCALE}" height="40"/>')
    lines.append(f'<text x="{MARGIN + SCALE + 100}" y="{bar + 80}">{SCALE // 1000} um</text>')
    lines.append("</g>")
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# ---- datasheet -------------------------------------------------------------

def datasheet(cell: str, corners: list[Corner], rules) -> tuple[str, str]:
    """The reStructuredText and SVG text of one cell's datasheet."""
    try:
        source = function.load(cell)
        description, ports, devices = schematic(cell)
        try:
            layout = cells.build(cell, rules)
        except (FileNotFoundError, ValueError, TypeError) as error:
            raise DatasheetError(f"layout: {error}") from None
        if layout.boundary is None:
            raise DatasheetError("layout has no boundary")
        x0, y0, x1, y1 = layout.boundary
        site = rules.site.width
        if (x1 - x0) % site:
            raise DatasheetError(f"width {x1 - x0} nm is not a whole number of sites")
        size = {"sites": (x1 - x0) // site, "site": rules.site.name, "width": x1 - x0,
                "height": y1 - y0, "area": (x1 - x0) * (y1 - y0) / 1e6}
        views = [view(c, cell) for c in corners]
        check(cell, source, views, ports, size["area"])

        folder = f"cells/{cell}"
        origins = [f"{folder}/cell.toml", f"{folder}/{cell}.cdl", f"{folder}/layout.py"] \
            + [c.path.name for c in corners]
        short = re.split(r"[,:]", description)[0].strip()

        parts = [f".. generated by the datasheet writer of mabrik (make views) from {', '.join(origins[:-1])} and "
                 f"{origins[-1]}; do not edit\n",
                 f".. {'-' * 76}\n.. {cell}.rst   datasheet of {cell}\n.. {'-' * 76}\n",
                 heading(cell, "=", over=True),
                 f"{cell} is {article(short)} {short} cell of the Mabrik library, drawn on the "
                 f"{rules.site.name} template.\n"]
        sections = (("Function", describe_function(source)),
                    ("Pins", describe_pins(source, views)),
                    ("Timing", describe_timing(cell, source, views)),
                    ("Power", describe_power(views)),
                    ("Physical", describe_physical(size, devices)),
                    ("Layout", [f"The layout is drawn below from the shapes of the geometry "
                                f"core, with nwell, diffusion and tap, poly, li1 and met1 "
                                f"stacked in that order, the pin labels and the cell "
                                f"boundary in black. The bar under the cell is "
                                f"{SCALE // 1000} um long.\n",
                                f".. image:: {cell}.svg\n   :alt: layout of {cell}\n"]))
        for index, (title, body) in enumerate(sections, 1):
            parts.append(heading(f"{index}. {title}", "="))
            parts += body
        drawing = picture(layout, f"{folder}/layout.py")
    except (DatasheetError, kitlib.LibertyError, function.FunctionError) as error:
        raise DatasheetError(f"{cell}: {error}") from None
    return "\n".join(parts), drawing


def write(names: list[str], liberty: Path, out: Path, rules) -> list[Path]:
    """Every datasheet is made before the first file is written."""
    try:
        limits = method.corners()
    except method.CharacterizeError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner(Path(liberty) / Path(c.lib).name, c) for c in limits]
    pages = {name: datasheet(name, corners, rules) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (text, drawing) in pages.items():
        for path, content in ((out / f"{name}.rst", text), (out / f"{name}.svg", drawing)):
            path.write_text(content)
            written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.characterisation.datasheet")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--liberty-dir", default=str(ROOT / "views" / "liberty"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    parser.add_argument("--template", default=str(template.DEFAULT))
    args = parser.parse_args(argv)
    try:
        rules = template.load(args.template)
        names = args.cells or cells.names()
        written = write(names, Path(args.liberty_dir), Path(args.out), rules)
    except (DatasheetError, template.TemplateError) as error:
        print(f"mabrik.characterisation.datasheet: {error}", file=sys.stderr)
        return 2
    print(f"mabrik.characterisation.datasheet: wrote {len(written) // 2} datasheets in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
