# ----------------------------------------------------------------------------
# verilog.py   Verilog models of the cells from their Liberty
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from mabrik.characterisation import function, kitlib

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "views" / "liberty" / "mabrik__tt_025C_1v80.lib"
OUT = ROOT / "views" / "verilog"

SLEW = 0.1                          # ns, input transition of the delays
LOAD = 0.01                         # pF, output load of the delays
POWER = ("VPWR", "VGND", "VPB", "VNB")
SENSES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
SYMBOLS = {"L": "0", "H": "1", "-": "?", "N": "-"}


class VerilogError(Exception):
    pass


# ---- Liberty ---------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    name: str
    text: str

    @classmethod
    def load(cls, liberty: str | Path | Library) -> Library:
        """A Library, Liberty text, or the path of a Liberty file (text holds a brace)."""
        if isinstance(liberty, Library):
            return liberty
        if isinstance(liberty, Path) or "{" not in liberty:
            return cls(Path(liberty).name, kitlib.read(Path(liberty)))
        return cls("Liberty text", liberty)

    @cached_property
    def cells(self) -> dict[str, str]:
        return kitlib.named(self.text, "cell", self.name)

    def cell(self, name: str) -> str:
        if name not in self.cells:
            raise VerilogError(f"{name} is not in {self.name}")
        return self.cells[name]

    def check_units(self) -> None:
        flat, previous = kitlib.group(self.text, "library", None, self.name), None
        while flat != previous:
            previous, flat = flat, re.sub(r"\{[^{}]*\}", "", flat)
        time = kitlib.attribute(flat, "time_unit")
        load = re.search(r'\bcapacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)', flat)
        if time is None or time.replace(" ", "").lower() != "1ns":
            raise VerilogError(f"{self.name}: time_unit must be 1ns, not {time or 'missing'}")
        if load is None or float(load.group(1)) != 1 or load.group(2).lower() != "pf":
            raise VerilogError(f"{self.name}: capacitive_load_unit must be (1, pf), not "
                               f"{load.group(0) if load else 'missing'}")


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: str | None
    rise: float | None              # ns, cell_rise at SLEW and LOAD
    fall: float | None              # ns, cell_fall at SLEW and LOAD


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict[str, str]                # signal pin -> direction
    functions: dict[str, str | None]    # output -> Liberty function
    statetable: function.Statetable | None
    arcs: list[Arc]


def rows(text: str) -> tuple[str, ...]:
    return tuple(" ".join(row.replace("\\", " ").split()) for row in text.split(","))


def read_cell(library: Library, name: str) -> Cell:
    body = library.cell(name)
    where = f"{library.name}:{name}"

    # power pins
    power = sorted(kitlib.named(body, "pg_pin", where))
    if power != sorted(POWER):
        raise VerilogError(f"{name}: pg_pins in {library.name} are {' '.join(power) or 'none'}, "
                           f"not {' '.join(sorted(POWER))}")

    # statetable
    tables = kitlib.labelled(body, "statetable", None, where)
    if len(tables) > 1:
        raise VerilogError(f"{name}: {len(tables)} statetables in {library.name}")
    statetable = None
    if tables:
        label, table_body = tables[0]
        names = re.findall(r'"([^"]*)"', label) or [p.strip() for p in label.split(",")]
        text = kitlib.attribute(table_body, "table")
        if len(names) != 2 or len(names[1].split()) != 1 or not text:
            raise VerilogError(f"{name}: cannot read statetable ({label}) in {library.name}")
        statetable = function.Statetable(tuple(names[0].split()), names[1].strip(), rows(text))

    # signal pins and arcs
    pins, functions, arcs = {}, {}, []
    for pin, pin_body in kitlib.named(body, "pin", where).items():
        pin_where = f"{where}/{pin}"
        pins[pin] = kitlib.attribute(pin_body, "direction") or "none"
        if pins[pin] != "output":
            continue
        functions[pin] = kitlib.output_function(
            pin_body, statetable.internal if statetable else None, pin_where)
        for timing_body in kitlib.groups(pin_body, "timing", None, pin_where):
            kind = kitlib.attribute(timing_body, "timing_type") or "combinational"
            related = (kitlib.attribute(timing_body, "related_pin") or "").split()
            if kind != "combinational" or not related:
                raise VerilogError(f"{name}: timing group of {pin} with timing_type {kind} and "
                                   f"related_pin {' '.join(related) or 'none'} is not written")
            sense = kitlib.attribute(timing_body, "timing_sense") or "non_unate"
            if sense not in SENSES:
                raise VerilogError(f"{name}: {pin} has timing_sense {sense}")
            when = kitlib.attribute(timing_body, "when")
            for one in related:
                condition = f" when {when}" if when else ""
                delays = []
                for edge in ("cell_rise", "cell_fall"):
                    edge_where = f"{pin_where}/{one}{condition}/{edge}"
                    if not re.search(r"\b" + edge + r"\s*\(", timing_body):
                        delays.append(None)
                        continue
                    delays.append(kitlib.lookup(library.text, timing_body, edge, edge_where)
                                  .at(SLEW, LOAD))
                    # Verilog has no negative path delay, so such a table is refused
                    # rather than clipped.
                    if delays[-1] < 0:
                        raise VerilogError(f"{edge_where} is {delays[-1]:.6f} ns at {SLEW} ns and "
                                           f"{LOAD} pF, and a path delay cannot be negative")
                if delays == [None, None]:
                    raise VerilogError(f"{pin_where}/{one}{condition}: timing group has neither "
                                       "cell_rise nor cell_fall")
                arcs.append(Arc(one, pin, sense, when, *delays))
    return Cell(name, pins, functions, statetable, arcs)


# ---- agreement with the function source ------------------------------------

def check(cell: Cell, source: function.Function, library: str) -> None:
    """Stop where the Liberty and the function source disagree."""
    problem = source.disagreement(cell.pins, cell.functions, cell.statetable, library)
    if problem:
        raise VerilogError(f"{cell.name}: {problem}")

    inputs = set(source.inputs)
    for arc in cell.arcs:
        if arc.related not in inputs:
            raise VerilogError(f"{cell.name}: timing group of {arc.output} has related_pin "
                               f"{arc.related}, which is no input")
        names = function.Expression(arc.when).names() if arc.when else set()
        if names - inputs:
            raise VerilogError(f"{cell.name}: when {arc.when!r} of {arc.related} to {arc.output} "
                               f"names {', '.join(sorted(names - inputs))}, which is no input")


# ---- Verilog text ----------------------------------------------------------

def expression(text: str) -> str:
    """A Liberty function in Verilog operators."""
    def walk(node, parent):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "!":
            return "~" + walk(node[1], "!")
        inner = f"{walk(node[1], kind)} {kind} {walk(node[2], kind)}"
        return inner if parent in (None, kind) else f"({inner})"
    return walk(function.Expression(text).tree, None)


def ports(cell: Cell, order: list[str]) -> list[str]:
    lines = [f"module {cell.name} ("]
    lines += [f"    {p}," for p in order[:-1]] + [f"    {p}" for p in order[-1:]]
    lines.append("`ifdef USE_POWER_PINS")
    first = "  , " if order else "    "
    lines += [f"{first if k == 0 else '    '}{p}{',' if k < len(POWER) - 1 else ''}"
              for k, p in enumerate(POWER)]
    lines += ["`endif", ");", ""]
    width = max((len(d) for d in cell.pins.values()), default=5)
    lines += [f"    {cell.pins[p]:<{width}} {p};" for p in order]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    {'input':<{width}} {p};" for p in POWER]
    lines.append("`endif")
    return lines


def primitive(cell: Cell) -> list[str]:
    """The statetable as a sequential user-defined primitive of the internal node."""
    table = cell.statetable
    width = max(len(n) for n in table.inputs)
    lines = [f"primitive {cell.name}_state ({table.internal}, {', '.join(table.inputs)});",
             f"    output {table.internal};",
             f"    input  {', '.join(table.inputs)};",
             f"    reg    {table.internal};", "", "    table",
             "    //  " + " ".join(f"{n:<{width}}" for n in table.inputs) + " : now : next"]
    for given, now, after in table.parsed():
        lines.append("        " + " ".join(f"{SYMBOLS[s]:<{width}}" for s in given)
                     + f" :  {SYMBOLS[now]}  :  {SYMBOLS[after]}   ;")
    lines += ["    endtable", "endprimitive", ""]
    return lines


def latch(cell: Cell) -> list[str]:
    """The statetable as a latch of the internal node, for readers without primitives."""
    table = cell.statetable
    count = len(table.inputs)
    lines = [f"    reg {table.internal};", "", "    always @*",
             f"        casez ({{{', '.join(table.inputs)}}})"]
    for given, now, after in table.parsed():
        if now != "-":
            raise VerilogError(f"{cell.name}: statetable row {' '.join(given)} : {now} : {after} "
                               "depends on the state, which the latch form cannot hold")
        if after != "N":
            pattern = "".join(SYMBOLS[s] for s in given)
            lines.append(f"            {count}'b{pattern}: {table.internal} = 1'b{SYMBOLS[after]};")
    lines += ["        endcase"]
    return lines


def paths(arcs: list[Arc]) -> list[Arc]:
    """Arcs as specify paths. A statetable cell gives each edge of a pin its own
    timing group, each with the side levels that let that edge switch; such a
    pair becomes one path without a condition, because the pin's edge alone
    decides which delay applies."""
    result, groups = [], {}
    for arc in arcs:
        groups.setdefault((arc.related, arc.output, arc.sense), []).append(arc)
    for (related, output, sense), group in groups.items():
        if all(a.rise is not None and a.fall is not None for a in group):
            result += group
            continue
        rises = [a.rise for a in group if a.rise is not None]
        falls = [a.fall for a in group if a.fall is not None]
        if len(group) != 2 or len(rises) != 1 or len(falls) != 1:
            raise VerilogError(f"{related} to {output} {sense}: {len(group)} timing groups give "
                               f"{len(rises)} cell_rise and {len(falls)} cell_fall, not one each")
        result.append(Arc(related, output, sense, None, rises[0], falls[0]))
    return result


def specify(arcs: list[Arc]) -> list[str]:
    arcs = paths(arcs)
    conditions = [f"if ({expression(a.when)}) " if a.when else "" for a in arcs]
    width = max(len(c) for c in conditions)
    lines = [f"    // cell_rise and cell_fall at {SLEW:g} ns input slew and "
             f"{LOAD * 1000:g} fF ({LOAD:g} pF) load",
             "    // Yosys defines SYNTHESIS and parses path polarity only with -specify,",
             "    // so it takes the same paths without polarity.",
             "    specify"]
    for guard, polar in (("`ifdef SYNTHESIS", False), ("`else", True)):
        lines.append(guard)
        for arc, condition in zip(arcs, conditions):
            sense = SENSES[arc.sense] if polar else ""
            path = f"({arc.related} {sense}=> {arc.output})"
            lines.append(f"        {condition:<{width}}{path} = ({arc.rise:.6f}, {arc.fall:.6f});")
    lines += ["`endif", "    endspecify"]
    return lines


def model(cell: str, liberty: str | Path | Library, source: function.Function) -> str:
    """The text of the Verilog model of one cell, checked against its function source."""
    library = Library.load(liberty)
    library.check_units()
    found = read_cell(library, cell)
    check(found, source, library.name)

    order = source.outputs + source.inputs
    lines = [f"// generated by the Verilog writer of mabrik (make views) from {library.name}; do not edit", "",
             "`timescale 1ns / 1ps", "`default_nettype none", ""]
    table = found.statetable
    if table is not None:
        lines += ["`ifndef SYNTHESIS", ""] + primitive(found) + ["`endif", ""]
    lines += ["`celldefine"] + ports(found, order)

    if table is not None:
        lines += ["", "    // Yosys reads no user-defined primitive, so it takes this latch instead.",
                  "`ifdef SYNTHESIS"] + latch(found)
        lines += ["`else", f"    wire {table.internal};", "",
                  f"    {found.name}_state state ({table.internal}, {', '.join(table.inputs)});",
                  "`endif"]
    if source.outputs:
        lines.append("")
        lines += [f"    assign {output} = {expression(source.functions[output])};"
                  for output in source.outputs]

    switching = [o for o in source.outputs if source.functions[o] not in ("0", "1")]
    if found.arcs:
        try:
            lines += [""] + specify(found.arcs)
        except VerilogError as error:
            raise VerilogError(f"{cell}: {error}") from None
    elif switching:
        raise VerilogError(f"{cell}: {', '.join(switching)} switch, and {library.name} has no "
                           "timing group for them")
    lines += ["", "endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


# ---- command line ----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.characterisation.verilog",
                                     description="Verilog models of the cells from their Liberty")
    parser.add_argument("--liberty", default=str(LIBERTY), help="Liberty of the delays")
    parser.add_argument("--out", default=str(OUT), help="folder of the models")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the Liberty)")
    args = parser.parse_args(argv)

    # every model is made before the first file is written
    try:
        library = Library.load(Path(args.liberty))
        names = args.cells or list(library.cells)
        texts = {name: model(name, library, function.load(name)) for name in names}
    except (VerilogError, kitlib.LibertyError, function.FunctionError) as error:
        print(f"mabrik.characterisation.verilog: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    print(f"mabrik.characterisation.verilog: wrote {len(texts)} models from {library.name} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
