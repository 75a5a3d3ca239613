# ----------------------------------------------------------------------------
# maxcap.py   output slews at max_capacitance at the slow corner
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mabrik import characterize as ch
from mabrik import function, kitlib, study
from mabrik.characterize import CharacterizeError, Corner
from mabrik.function import Function, FunctionError
from mabrik.kitlib import LibertyError
from mabrik.study import StudyError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "maxcap.sp"
RUNS = ROOT / "build" / "maxcap"
INPUT_SLEW_NS = 0.1
TRANSITIONS = ("rise_transition", "fall_transition")
DECK_MEASURES = ("start", "rise", "high", "fall", "low")
SEED = 1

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
    source: str                 # Liberty or deck
    remark: str = ""            # a fault apart from the figure

    @property
    def figure(self) -> float:
        return max(self.rise, self.fall)

    @property
    def passed(self) -> bool:
        return not self.remark and BAND_NS[0] <= self.figure <= BAND_NS[1]


def largest(arcs: list[tuple[float, float]]) -> tuple[float, float]:
    """The largest rise and the largest fall slew over the arcs of an output."""
    if not arcs:
        raise MaxcapError("no arc to take the largest slew of")
    return max(rise for rise, _ in arcs), max(fall for _, fall in arcs)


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


def liberty_arcs(path: Path, cell: str, output: str) -> list[tuple[str, str]]:
    """Related pin and timing sense of every timing group of an output."""
    body, where = pin(path, cell, output)
    arcs = []
    for timing in kitlib.groups(body, "timing", None, where):
        related = kitlib.attribute(timing, "related_pin")
        sense = kitlib.attribute(timing, "timing_sense")
        if related is None or sense is None:
            raise LibertyError(f"a timing group of {where} lacks its related_pin or timing_sense")
        arcs.append((related, sense))
    return arcs


def liberty_max_capacitance(path: Path, cell: str, output: str) -> float:
    body, where = pin(path, cell, output)
    return kitlib.number(body, "max_capacitance", where)


def at_input_slew(table: kitlib.Table) -> float:
    # Linear along the input-slew axis to 0.1 ns, which the bilinear lookup
    # reduces to at the table's last load.
    return table.at(INPUT_SLEW_NS, table.loads[-1])


def liberty_row(path: Path, fn: Function, output: str, arcs: list[tuple[str, str]]) -> Row:
    load = fn.max_capacitance[output]
    if not fn.sequential:
        expected = sorted((a.pin, a.sense) for a in fn.arcs() if a.output == output)
        if sorted(arcs) != expected:
            raise LibertyError(f"{path.name}:{fn.cell}/{output} has the arcs {sorted(arcs)}, "
                               f"and its function source {expected}")
    remarks = []
    given = liberty_max_capacitance(path, fn.cell, output)
    if not same(given, load):
        remarks.append(f"Liberty max_capacitance {given:g} pF")

    figures = []
    for related, sense in arcs:
        pair = []
        for name in TRANSITIONS:
            table = kitlib.table(path, fn.cell, output, name, related, sense)
            if not same(table.loads[-1], load):
                remarks.append(f"{name} from {related} ends at {table.loads[-1]:g} pF")
            pair.append(at_input_slew(table))
        figures.append((pair[0], pair[1]))
    rise, fall = largest(figures)
    return Row(fn.cell, output, load, rise, fall, "Liberty", ", ".join(dict.fromkeys(remarks)))


# ---- deck ------------------------------------------------------------------

def short(cell: str) -> str:
    return cell.removeprefix("mab_")


def instances(text: str) -> dict[str, int]:
    """Nets of each cell instanced in the deck."""
    found = {}
    for line in re.findall(r"(?im)^x\S*[ \t]+(.*\S)[ \t]*$", text):
        *nets, cell = line.split()
        found[cell] = len(nets)
    return found


def deck_text(fns: dict[str, Function], corner: Corner, extracted: Path,
              deck: Path = DECK) -> tuple[str, list[Function]]:
    """The committed deck behind a header of models, netlists and loads, and
    the cells that it holds."""
    try:
        title, body = deck.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise MaxcapError(f"cannot read the deck {deck}: {error}") from None
    held = instances(body)
    if not held:
        raise MaxcapError(f"{deck.name} holds no cell")

    cells, includes = [], []
    for cell, nets in held.items():
        if cell not in fns or len(fns[cell].max_capacitance) != 1:
            raise MaxcapError(f"{deck.name} holds {cell}, which is no library cell "
                              f"with one switching output")
        netlist = (extracted / f"{cell}.spice").resolve()
        ports = ch.ports(netlist, cell)
        if len(ports) != nets:
            raise MaxcapError(f"{deck.name} connects {nets} nets to {cell}, "
                              f"whose netlist has {len(ports)} ports")
        cells.append(fns[cell])
        includes.append(f".include {netlist}")

    low, high = (corner.vdd * pct / 100 for pct in (ch.SLEW_LOW_PCT, ch.SLEW_HIGH_PCT))
    loads = " ".join(f"load_{short(fn.cell)}={next(iter(fn.max_capacitance.values())):g}p"
                     for fn in cells)
    lines = [title, f".lib {ch.MODELS} {corner.process}", f".temp {corner.temp:g}",
             f".option klu seed={SEED}", *includes,
             f".param vdd={corner.vdd:g} ramp={ch.ramp(INPUT_SLEW_NS):.6g}n "
             f"low={low:g} high={high:g}",
             f".param {loads}", body]
    return "\n".join(lines), cells


def run_deck(text: str, folder: Path) -> str:
    try:
        return study.simulate(folder, "deck", text)
    except StudyError as error:
        raise MaxcapError(f"{folder}: {error}") from None


def deck_rows(output: str, cells: list[Function], corner: Corner) -> list[Row]:
    names = [f"{short(fn.cell)}_{m}" for fn in cells for m in DECK_MEASURES]
    try:
        measured = study.measures(output, names)
    except StudyError as error:
        raise MaxcapError(f"deck: {error}") from None

    rows, vdd = [], corner.vdd
    for fn in cells:
        (output_pin, load), = fn.max_capacitance.items()
        get = lambda name: measured[f"{short(fn.cell)}_{name}"]
        remarks = [f"{output_pin} at {get(name):.3f} V {when}"
                   for name, level, when in (("start", 0, "before rising"),
                                             ("high", 1, "after rising"),
                                             ("low", 0, "after falling"))
                   if abs(get(name) - level * vdd) > ch.SETTLED * vdd]
        rise, fall = get("rise") * 1e9, get("fall") * 1e9
        if rise <= 0 or fall <= 0:
            remarks.append("a slew that is not positive")
        rows.append(Row(fn.cell, output_pin, load, rise, fall, "deck", ", ".join(remarks)))
    return rows


# ---- run -------------------------------------------------------------------

def check(cells: list[str] | None = None, liberty: Path | None = None, runs: Path = RUNS,
          extracted: Path = ch.EXTRACTED, deck: Path = DECK) -> tuple[list[Row], list[str]]:
    """Rows of every switching output, and the cells without one."""
    corner = slow(ch.corners())
    path = Path(liberty or ROOT / corner.lib)
    if not path.is_file():
        raise MaxcapError(f"no Liberty file {path}")
    fns = {cell: function.load(cell) for cell in cells or ch.library_cells()}
    outputs, plain = plan(fns)

    found, simulated = {}, []
    for fn, output in outputs:
        arcs = liberty_arcs(path, fn.cell, output)
        if arcs:
            found[(fn.cell, output)] = liberty_row(path, fn, output, arcs)
        elif fn.sequential:
            simulated.append((fn.cell, output))
        else:
            raise LibertyError(f"no timing table to {fn.cell}/{output} in {path.name}")

    if simulated:
        text, held = deck_text(fns, corner, extracted, deck)
        missing = [c for c, _ in simulated if c not in {fn.cell for fn in held}]
        if missing:
            raise MaxcapError(f"{', '.join(missing)} has no arc in {path.name} "
                              f"and no instance in {deck.name}")
        for row in deck_rows(run_deck(text, runs / corner.name), held, corner):
            if (row.cell, row.output) in simulated:
                found[(row.cell, row.output)] = row
    return [found[(fn.cell, output)] for fn, output in outputs], plain


def report(rows: list[Row], plain: list[str]) -> str:
    lines = [f"band {BAND_NS[0]:g} to {BAND_NS[1]:g} ns at ss, input slew {INPUT_SLEW_NS:g} ns",
             f"{'cell':<12} {'output':<7} {'load (pF)':>9} {'rise (ns)':>10} {'fall (ns)':>10}"
             f"  {'source':<8} result"]
    for row in rows:
        mark = "pass" if row.passed else "MISS"
        remark = f"  {row.remark}" if row.remark else ""
        lines.append(f"{row.cell:<12} {row.output:<7} {row.max_capacitance:>9g} {row.rise:>10.3f} "
                     f"{row.fall:>10.3f}  {row.source:<8} {mark}{remark}")
    for cell in plain:
        lines.append(f"{cell:<12} no switching output")
    passed = sum(1 for row in rows if row.passed)
    lines.append(f"{passed} of {len(rows)} within the band")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.maxcap")
    parser.add_argument("--liberty", type=Path, help="default: the ss Liberty of the limits file")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--extracted", type=Path, default=ch.EXTRACTED)
    arguments = parser.parse_args(argv)
    try:
        rows, plain = check(liberty=arguments.liberty, runs=arguments.runs,
                            extracted=arguments.extracted)
    except (MaxcapError, CharacterizeError, LibertyError, FunctionError) as error:
        print(f"maxcap: {error}", file=sys.stderr)
        return 1
    print(report(rows, plain))
    return 0 if rows and all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
