# ----------------------------------------------------------------------------
# maxcap.py   output slews at max_capacitance at the slow corner
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from mabrik.characterisation import characterize as ch
from mabrik.characterisation import function, kitlib
from mabrik.characterisation.characterize import CharacterizeError, Corner
from mabrik.characterisation.function import Function, FunctionError
from mabrik.characterisation.kitlib import LibertyError

ROOT = Path(__file__).resolve().parents[2]
INPUT_SLEW_NS = 0.1
TRANSITIONS = ("rise_transition", "fall_transition")

# An output's max_capacitance must give a largest slew at ss within 10
# percent of 1.5 ns, the edges included.
BAND_NS = (1.35, 1.65)


class MaxcapError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    output: str
    max_capacitance: float      # pF, from the function source
    rise: float                 # ns, 20 to 80 percent
    fall: float
    remark: str = ""            # a fault apart from the figure

    @property
    def figure(self) -> float:
        return max(self.rise, self.fall)

    @property
    def passed(self) -> bool:
        return not self.remark and BAND_NS[0] <= self.figure <= BAND_NS[1]


def largest(arcs: list[tuple[float | None, float | None]]) -> tuple[float, float]:
    """The largest rise and the largest fall slew over the arcs of an output;
    an arc of a statetable gives one edge only."""
    rises = [rise for rise, _ in arcs if rise is not None]
    falls = [fall for _, fall in arcs if fall is not None]
    if not rises or not falls:
        raise MaxcapError(f"no arc to take the largest {'rise' if not rises else 'fall'} "
                          f"slew of")
    return max(rises), max(falls)


def same(first: float, second: float) -> bool:
    return math.isclose(first, second, rel_tol=1e-6)


# ---- cells -----------------------------------------------------------------

def slow(corners: list[Corner]) -> Corner:
    for corner in corners:
        if corner.process == "ss":
            return corner
    raise MaxcapError("the limits file has no ss corner")


def plan(fns: dict[str, Function]) -> tuple[list[tuple[Function, str]], list[str]]:
    """The switching outputs to check, and the cells that have none."""
    outputs, plain = [], []
    for cell, fn in fns.items():
        if fn.max_capacitance:
            outputs += [(fn, output) for output in fn.max_capacitance]
        elif fn.inputs:
            raise MaxcapError(f"{cell} has inputs but no output with a max_capacitance")
        else:
            plain.append(cell)
    return outputs, plain


# ---- Liberty ---------------------------------------------------------------

def pin(path: Path, cell: str, output: str) -> tuple[str, str]:
    where = f"{path.name}:{cell}/{output}"
    text = kitlib.read(path)
    return kitlib.group(kitlib.group(text, "cell", cell, path.name), "pin", output, where), where


def liberty_arcs(path: Path, cell: str, output: str) -> list[tuple[str, str, str | None, str]]:
    """Related pin, timing sense, when and body of every timing group of an output."""
    body, where = pin(path, cell, output)
    arcs = []
    for timing in kitlib.groups(body, "timing", None, where):
        related = kitlib.attribute(timing, "related_pin")
        sense = kitlib.attribute(timing, "timing_sense")
        if related is None or sense is None:
            raise LibertyError(f"a timing group of {where} lacks its related_pin or timing_sense")
        arcs.append((related, sense, kitlib.attribute(timing, "when"), timing))
    return arcs


def liberty_max_capacitance(path: Path, cell: str, output: str) -> float:
    body, where = pin(path, cell, output)
    return kitlib.number(body, "max_capacitance", where)


def at_input_slew(table: kitlib.Table) -> float:
    # Linear along the input-slew axis to 0.1 ns, which the bilinear lookup
    # reduces to at the table's last load.
    return table.at(INPUT_SLEW_NS, table.loads[-1])


def liberty_row(path: Path, fn: Function, output: str,
                arcs: list[tuple[str, str, str | None, str]]) -> Row:
    load = fn.max_capacitance[output]
    found = sorted((related, sense, when or "") for related, sense, when, _ in arcs)
    expected = sorted((a.pin, a.sense, a.when or "") for a in fn.arcs() if a.output == output)
    if found != expected:
        raise LibertyError(f"{path.name}:{fn.cell}/{output} has the arcs {found}, "
                           f"and its function source {expected}")
    remarks = []
    given = liberty_max_capacitance(path, fn.cell, output)
    if not same(given, load):
        remarks.append(f"Liberty max_capacitance {given:g} pF")

    figures, text = [], kitlib.read(path)
    for related, sense, when, body in arcs:
        where = f"{path.name}:{fn.cell}/{output}/{related}" + (f" when {when}" if when else "")
        edge = fn.sequential and next(a.edge for a in fn.arcs()
                                      if (a.pin, a.sense, a.when) == (related, sense, when))
        pair = []
        for name in TRANSITIONS:
            if edge and not name.startswith(edge):
                pair.append(None)
                continue
            table = kitlib.lookup(text, body, name, f"{where}/{name}")
            if not same(table.loads[-1], load):
                remarks.append(f"{name} from {related} ends at {table.loads[-1]:g} pF")
            pair.append(at_input_slew(table))
        figures.append((pair[0], pair[1]))
    rise, fall = largest(figures)
    return Row(fn.cell, output, load, rise, fall, ", ".join(dict.fromkeys(remarks)))


# ---- run -------------------------------------------------------------------

def check(cells: list[str] | None = None, liberty: Path | None = None
          ) -> tuple[list[Row], list[str]]:
    """Rows of every switching output, and the cells without one."""
    corner = slow(ch.corners())
    path = Path(liberty or ROOT / corner.lib)
    if not path.is_file():
        raise MaxcapError(f"no Liberty file {path}")
    fns = {cell: function.load(cell) for cell in cells or ch.library_cells()}
    outputs, plain = plan(fns)

    rows = []
    for fn, output in outputs:
        arcs = liberty_arcs(path, fn.cell, output)
        if not arcs:
            raise LibertyError(f"no timing table to {fn.cell}/{output} in {path.name}")
        rows.append(liberty_row(path, fn, output, arcs))
    return rows, plain


def report(rows: list[Row], plain: list[str]) -> str:
    lines = [f"band {BAND_NS[0]:g} to {BAND_NS[1]:g} ns at ss, input slew {INPUT_SLEW_NS:g} ns",
             f"{'cell':<12} {'output':<7} {'load (pF)':>9} {'rise (ns)':>10} {'fall (ns)':>10}"
             f"  result"]
    for row in rows:
        mark = "pass" if row.passed else "MISS"
        remark = f"  {row.remark}" if row.remark else ""
        lines.append(f"{row.cell:<12} {row.output:<7} {row.max_capacitance:>9g} {row.rise:>10.3f} "
                     f"{row.fall:>10.3f}  {mark}{remark}")
    for cell in plain:
        lines.append(f"{cell:<12} no switching output")
    passed = sum(1 for row in rows if row.passed)
    lines.append(f"{passed} of {len(rows)} within the band")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.studies.maxcap")
    parser.add_argument("--liberty", type=Path, help="default: the ss Liberty of the limits file")
    arguments = parser.parse_args(argv)
    try:
        rows, plain = check(liberty=arguments.liberty)
    except (MaxcapError, CharacterizeError, LibertyError, FunctionError) as error:
        print(f"maxcap: {error}", file=sys.stderr)
        return 1
    print(report(rows, plain))
    return 0 if rows and all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
