# ----------------------------------------------------------------------------
# kitlib.py   delay tables read from a kit's Liberty file
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from bisect import bisect_right
from dataclasses import dataclass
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

def group(text: str, kind: str, name: str | None, where: str) -> str:
    """Body of the first group KIND (NAME) { ... } in text."""
    label = r'[^)]*' if name is None else r'\s*"?' + re.escape(name) + r'"?\s*'
    match = re.search(r"\b" + re.escape(kind) + r"\s*\(" + label + r"\)\s*\{", text)
    if match is None:
        raise LibertyError(f"no {kind} ({name or ''}) in {where}")
    depth, start = 1, match.end()
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise LibertyError(f"{kind} ({name or ''}) in {where} is not closed")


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

def table(path: str | Path, cell: str, pin: str, kind: str) -> Table:
    """A delay or transition table (cell_rise, cell_fall, ...) of one output pin."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    where = f"{path.name}:{cell}/{pin}/{kind}"
    pin_body = group(group(text, "cell", cell, path.name), "pin", pin, where)
    named = re.search(re.escape(kind) + r'\s*\(\s*"?([^")]*)"?\s*\)', pin_body)
    if named is None:
        raise LibertyError(f"no {kind} in {where}")
    template = named.group(1)
    variables = group(text, "lu_table_template", template, path.name)
    order = re.findall(r'variable_[12]\s*:\s*"?(\w+)"?', variables)
    if order != ["input_net_transition", "total_output_net_capacitance"]:
        raise LibertyError(f"template {template} in {path.name} has variables {order}")

    body = group(pin_body, kind, None, where)
    slews = numbers(body, "index_1", where)[0]
    loads = numbers(body, "index_2", where)[0]
    values = numbers(body, "values", where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: values are not {len(slews)} by {len(loads)}")
    if slews != sorted(slews) or loads != sorted(loads) or len(slews) < 2 or len(loads) < 2:
        raise LibertyError(f"{where}: indices are not increasing")
    return Table(slews, loads, values)


def capacitance(path: str | Path, cell: str, pin: str) -> float:
    """The capacitance attribute of an input pin, in pF."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    where = f"{path.name}:{cell}/{pin}"
    pin_body = group(group(text, "cell", cell, path.name), "pin", pin, where)
    # Nested groups are cut away first, because a timing or power group may
    # hold a capacitance of its own.
    own, previous = pin_body, None
    while own != previous:
        previous, own = own, re.sub(r"\{[^{}]*\}", "", own)
    match = re.search(r"(?<![_\w])capacitance\s*:\s*([^;\s]+)\s*;", own)
    if match is None:
        raise LibertyError(f"no capacitance in {where}")
    try:
        return float(match.group(1))
    except ValueError:
        raise LibertyError(f"capacitance in {where} is not a number: {match.group(1)!r}") from None
