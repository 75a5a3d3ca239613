# ----------------------------------------------------------------------------
# kitlib.py   delay tables read from a kit's Liberty file
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from bisect import bisect_right
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    slews: list[float]       # input transition, ns
    loads: list[float]       # output load, pF
    values: list[list[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear value inside the table; a point outside it is an error."""
        for value, axis, name in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not axis[0] <= value <= axis[-1]:
                raise LibertyError(f"{name} {value} lies outside the table ({axis[0]} to {axis[-1]})")
        i = min(bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        j = min(bisect_right(self.loads, load) - 1, len(self.loads) - 2)
        s0, s1, c0, c1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
        u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
        grid = self.values
        return ((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j]
                + (1 - u) * v * grid[i][j + 1] + u * v * grid[i + 1][j + 1])


# ---- groups ----------------------------------------------------------------

def labelled(text: str, kind: str, name: str | None, where: str,
             first: bool = False) -> list[tuple[str, str]]:
    """(label, body) of every group KIND (LABEL) { ... } at any depth in text, or of the first."""
    label = r'[^)]*' if name is None else r'\s*"?' + re.escape(name) + r'"?\s*'
    found = []
    for match in re.finditer(r"\b" + re.escape(kind) + r"\s*\((" + label + r")\)\s*\{", text):
        depth, start = 1, match.end()
        for position in range(start, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    found.append((match.group(1).strip(), text[start:position]))
                    break
        else:
            raise LibertyError(f"{kind} ({name or ''}) in {where} is not closed")
        if first:
            break
    return found


def groups(text: str, kind: str, name: str | None, where: str,
           first: bool = False) -> list[str]:
    """Bodies of every group KIND (NAME) { ... } at any depth in text, or of the first."""
    return [body for _, body in labelled(text, kind, name, where, first)]


def named(text: str, kind: str, where: str) -> dict[str, str]:
    """Bodies of the groups KIND ("name") { ... } in text by name; a name given twice is an error."""
    found = {}
    for label, body in labelled(text, kind, None, where):
        name = label.strip('"').strip()
        if name in found:
            raise LibertyError(f"{kind} {name} is given twice in {where}")
        found[name] = body
    return found


def group(text: str, kind: str, name: str | None, where: str) -> str:
    """Body of the first group KIND (NAME) { ... } in text."""
    bodies = groups(text, kind, name, where, first=True)
    if not bodies:
        raise LibertyError(f"no {kind} ({name or ''}) in {where}")
    return bodies[0]


def attribute(body: str, key: str) -> str | None:
    """A simple attribute of a group, outside its inner groups."""
    # Inner groups are cut away first, because a timing or power group may
    # hold an attribute of the same name.
    flat, previous = body, None
    while flat != previous:
        previous, flat = flat, re.sub(r"\{[^{}]*\}", "", flat)
    match = re.search(r"(?<![\w])" + re.escape(key) + r'\s*:\s*"?([^";]*)"?\s*;', flat)
    return None if match is None else match.group(1).strip()


def output_function(pin_body: str, internal: str | None, where: str) -> str | None:
    """The function of an output pin, given as function or, where it follows
    the internal node of the cell's statetable, as state_function."""
    plain = attribute(pin_body, "function")
    state = attribute(pin_body, "state_function")
    node = attribute(pin_body, "internal_node")
    if plain is not None and state is not None:
        raise LibertyError(f"{where}: both function and state_function")
    if node is not None and node != internal:
        raise LibertyError(f"{where}: internal_node {node}, which is no statetable's "
                           "internal node")

    # ABC stops on a plain function that names an internal node, so that
    # form is refused here as well.
    if plain is not None and internal is not None and \
            re.search(r"(?<!\w)" + re.escape(internal) + r"(?!\w)", plain):
        raise LibertyError(f"{where}: function {plain!r} names the internal node {internal}, "
                           "which only state_function may")
    if state is not None and node is None:
        raise LibertyError(f"{where}: state_function without internal_node")
    return plain if state is None else state


def timing(pin_body: str, related: str | None, sense: str | None, where: str) -> str:
    """The one timing group of a pin with the related pin and sense asked for."""
    if related is None and sense is None:
        return pin_body
    chosen = [body for body in groups(pin_body, "timing", None, where)
              if (related is None or attribute(body, "related_pin") == related)
              and (sense is None or attribute(body, "timing_sense") == sense)]
    asked = f"related_pin {related} and timing_sense {sense}"
    if not chosen:
        raise LibertyError(f"no timing group with {asked} in {where}")
    if len(chosen) > 1:
        raise LibertyError(f"{len(chosen)} timing groups with {asked} in {where}")
    return chosen[0]


def numbers(body: str, key: str, where: str) -> list[list[float]]:
    match = re.search(re.escape(key) + r"\s*\((.*?)\)\s*;", body, re.S)
    if match is None:
        raise LibertyError(f"no {key} in {where}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    if not rows:
        raise LibertyError(f"{key} in {where} holds no quoted numbers")
    try:
        return [[float(v) for v in row.replace("\\", "").split(",")] for row in rows]
    except ValueError:
        raise LibertyError(f"{key} in {where} holds something other than numbers") from None


# ---- tables ----------------------------------------------------------------

def read(path: Path) -> str:
    try:
        stat = path.stat()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return cached(str(path), stat.st_mtime_ns, stat.st_size)


@lru_cache(maxsize=4)
def cached(path: str, mtime: int, size: int) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None


def table(path: str | Path, cell: str, pin: str, kind: str, related: str | None = None,
          sense: str | None = None) -> Table:
    """A delay or transition table (cell_rise, cell_fall, ...) of one output pin.

    With a related pin or a timing sense, exactly one timing group must match.
    """
    path = Path(path)
    text = read(path)
    where = f"{path.name}:{cell}/{pin}/{kind}"
    pin_body = timing(group(group(text, "cell", cell, path.name), "pin", pin, where),
                      related, sense, where)
    return lookup(text, pin_body, kind, where)


def lookup(text: str, body: str, kind: str, where: str) -> Table:
    """The first table KIND of a group body (a pin, timing or internal_power
    group), on its template in the library text."""
    header = re.search(r"\b" + re.escape(kind) + r'\s*\(\s*"?([^")]*)"?\s*\)', body)
    if header is None:
        raise LibertyError(f"no {kind} in {where}")
    template = header.group(1)
    try:
        variables = group(text, "lu_table_template", template, where)
    except LibertyError:
        variables = group(text, "power_lut_template", template, where)
    order = re.findall(r'variable_[12]\s*:\s*"?(\w+)"?', variables)
    if order not in (["input_net_transition", "total_output_net_capacitance"],
                     ["input_transition_time", "total_output_net_capacitance"]):
        raise LibertyError(f"{where}: template {template} has variables {order}")

    inner = group(body, kind, None, where)
    slews = numbers(inner, "index_1", where)[0]
    loads = numbers(inner, "index_2", where)[0]
    values = numbers(inner, "values", where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: values are not {len(slews)} by {len(loads)}")
    if not all(math.isfinite(v) for row in values + [slews, loads] for v in row):
        raise LibertyError(f"{where}: holds a value that is not finite")
    if len(slews) < 2 or len(loads) < 2 or any(b <= a for axis in (slews, loads)
                                                for a, b in zip(axis, axis[1:])):
        raise LibertyError(f"{where}: indices are not increasing")
    return Table(slews, loads, values)


def conditional(path: str | Path, cell: str, pin: str, kind: str, group_name: str,
                related: str, when: str | None) -> Table:
    """Table KIND of the one group GROUP_NAME (timing or internal_power) of an
    output pin with the related pin and when asked for; no when asks for the
    group that has none."""
    path = Path(path)
    text = read(path)
    where = f"{path.name}:{cell}/{pin}/{kind}"
    pin_body = group(group(text, "cell", cell, path.name), "pin", pin, where)
    chosen = [body for body in groups(pin_body, group_name, None, where)
              if attribute(body, "related_pin") == related and attribute(body, "when") == when]
    if len(chosen) != 1:
        raise LibertyError(f"{len(chosen)} {group_name} groups of related_pin {related} and "
                           f"when {when or 'none'} in {where}")
    return lookup(text, chosen[0], kind, where)


def arc_table(path: str | Path, cell: str, pin: str, kind: str, related: str,
              when: str | None = None) -> Table:
    """A delay or transition table of one timing group, picked by related pin and when."""
    return conditional(path, cell, pin, kind, "timing", related, when)


def number(body: str, key: str, where: str) -> float:
    """A simple attribute that must be a finite number."""
    value = attribute(body, key)
    if value is None:
        raise LibertyError(f"no {key} in {where}")
    try:
        result = float(value)
    except ValueError:
        raise LibertyError(f"{key} in {where} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise LibertyError(f"{key} in {where} is not finite: {value!r}")
    return result


def pin_group(path: Path, cell: str, pin: str) -> tuple[str, str]:
    where = f"{path.name}:{cell}/{pin}"
    return group(group(read(path), "cell", cell, path.name), "pin", pin, where), where


def capacitance(path: str | Path, cell: str, pin: str) -> float:
    """The capacitance attribute of an input pin, in pF."""
    body, where = pin_group(Path(path), cell, pin)
    return number(body, "capacitance", where)


def edge_capacitance(path: str | Path, cell: str, pin: str) -> tuple[float, float]:
    """The rise_capacitance and fall_capacitance of an input pin, in pF."""
    body, where = pin_group(Path(path), cell, pin)
    return number(body, "rise_capacitance", where), number(body, "fall_capacitance", where)


def power(path: str | Path, cell: str, pin: str, kind: str, related: str,
          when: str | None = None) -> Table:
    """A rise_power or fall_power table of an output pin's internal_power
    group for one related pin (and one when, where the pin has several)."""
    return conditional(path, cell, pin, kind, "internal_power", related, when)


# ---- leakage ---------------------------------------------------------------

def leakage(path: str | Path, cell: str) -> dict[str, float]:
    """Leakage power of each state of a cell, by its when, in nW."""
    path = Path(path)
    text = read(path)
    unit = attribute(group(text, "library", None, path.name), "leakage_power_unit")
    scale = {"1nW": 1.0, "1uW": 1e3, "1pW": 1e-3}.get(unit or "")
    if scale is None:
        raise LibertyError(f"{path.name}: leakage_power_unit {unit!r} is not 1pW, 1nW or 1uW")
    where = f"{path.name}:{cell}"
    found = {}
    for body in groups(group(text, "cell", cell, path.name), "leakage_power", None, where):
        when, value = attribute(body, "when"), attribute(body, "value")
        if when is None or value is None:
            raise LibertyError(f"a leakage_power group of {where} lacks its when or value")
        if when in found:
            raise LibertyError(f"leakage state {when} is given twice in {where}")
        try:
            found[when] = float(value) * scale
        except ValueError:
            raise LibertyError(f"leakage of {when} in {where} is not a number: {value!r}") from None
    if not found:
        raise LibertyError(f"no leakage state in {where}")
    return found
