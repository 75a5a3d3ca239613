# ----------------------------------------------------------------------------
# crosscheck.py   second sources for the characteriser's figures
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mabrik import characterize as ch
from mabrik import function, kitlib
from mabrik.characterize import CharacterizeError, Corner, Deck, Probe
from mabrik.function import Function

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBERTY = ch.MODELS.parents[2] / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS = ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__xor2_2")
KIT_POINT = (3, 3)            # index of the kit's own slew and load
KIT_TOLERANCE = 0.10
ENERGY_CELL = "mab_inv_4"
ENERGY_TOLERANCE = 0.10
LEAKAGE_CELL = "mab_inv_4"
LEAKAGE_TOLERANCE = 0.05
CAPACITANCE_CELL, CAPACITANCE_PIN = "mab_inv_4", "A"
# The channel's charge swing is about 60 to 75 percent of W L Cox, which the
# hand figure takes whole, so it lies about a quarter above the measured one.
CAPACITANCE_TOLERANCE = 0.30
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Row:
    check: str
    item: str
    ours: float
    other: float
    tolerance: float
    unit: str
    wrong: bool = False

    @property
    def error(self) -> float:
        if self.other == 0:
            return float("inf")
        return abs(self.ours - self.other) / abs(self.other)

    @property
    def passed(self) -> bool:
        return not self.wrong and self.error <= self.tolerance


# ---- kit cells at one point --------------------------------------------------

def kit_function(cell: str, path: Path = KIT_LIBERTY) -> Function:
    text = kitlib.read(Path(path))
    body = kitlib.group(text, "cell", cell, str(path))
    pins, functions, loads = {}, {}, {}
    for pin in ("A", "B", "X", "Y"):
        try:
            pin_body = kitlib.group(body, "pin", pin, cell)
        except kitlib.LibertyError:
            continue
        direction = kitlib.attribute(pin_body, "direction")
        pins[pin] = direction
        if direction == "output":
            functions[pin] = kitlib.attribute(pin_body, "function")
            loads[pin] = float(kitlib.attribute(pin_body, "max_capacitance"))
    return Function(cell, pins, functions, None, loads)


def kit_point(cell: str, fn: Function, path: Path = KIT_LIBERTY) -> tuple[float, float]:
    """The slew and load of KIT_POINT in the kit's own tables."""
    arc = fn.arcs()[0]
    table = kitlib.table(path, cell, arc.output, "cell_rise", arc.pin, arc.sense)
    return table.slews[KIT_POINT[0]], table.loads[KIT_POINT[1]]


def point_probes(fn: Function, slew: float, load: float) -> list[Probe]:
    probes = []
    for arc in fn.arcs():
        for side in arc.sides:
            (vectors, _), = ch.side_vectors(fn, arc.pin, dict(side))
            probes.append(Probe(fn.cell, arc.pin, vectors, slew,
                                ch.checked_load(load, fn.max_capacitance[arc.output]),
                                arc.output, arc.sense, (fn.cell, arc.pin, arc.sense, side)))
    return probes


def kit_rows(fn: Function, figures: dict[tuple, dict[str, float]],
             path: Path = KIT_LIBERTY) -> list[Row]:
    rows = []
    for (_, pin, sense, side), measured in figures.items():
        output = fn.outputs[0]
        for name in FIGURES:
            table = kitlib.table(path, fn.cell, output, name, pin, sense)
            expected = table.values[KIT_POINT[0]][KIT_POINT[1]]
            label = f"{fn.cell.removeprefix('sky130_fd_sc_hd__')} {pin} {sense.split('_')[0]} {name}"
            rows.append(Row("kit", label, measured[name] * 1e3, expected * 1e3,
                            KIT_TOLERANCE, "ps"))
    return rows


# ---- energy against C V squared ----------------------------------------------

def energy_rows(fn: Function, corner: Corner, figures: dict[str, float], load: float) -> list[Row]:
    """Into the largest load the rising output draws about C V squared from
    the supply, and the falling output draws little."""
    charge = load * corner.vdd ** 2
    rows = [Row("energy", f"{fn.cell} supply energy, output rising, {load:g} pF",
                figures["rise_supply"], charge, ENERGY_TOLERANCE, "pJ")]
    # the falling output is judged as an addition to the rising one
    rows.append(Row("energy", f"{fn.cell} C V squared plus falling supply energy",
                    charge + figures["fall_supply"], charge, ENERGY_TOLERANCE, "pJ"))
    return rows


# ---- leakage against a long transient ---------------------------------------

def leakage_rows(fn: Function, corner: Corner, point: dict[str, float],
                 average: dict[str, float], states: tuple) -> list[Row]:
    rows = []
    for index, (_, levels, state, _) in enumerate(states):
        op = -point[f"i(vp{index})"] * corner.vdd * 1e9
        transient = -average[f"avg_i_vp{index}"] * corner.vdd * 1e9
        rows.append(Row("leakage", f"{fn.cell} {fn.when(dict(levels), state)}", op, transient,
                        LEAKAGE_TOLERANCE, "nW"))
    return rows


def swapped(rows: list[Row]) -> list[str]:
    """States whose figure lies nearer another state's second source."""
    wrong = []
    for row in rows:
        own = abs(row.ours - row.other)
        if any(abs(row.ours - other.other) < own for other in rows if other is not row):
            wrong.append(row.item)
    return wrong


# ---- pin capacitance against gate area ---------------------------------------

def capacitance_row(corner: Corner, liberty: Path, extracted: Path) -> Row:
    from mabrik import handcalc

    hand = handcalc.pin_capacitance(extracted / f"{CAPACITANCE_CELL}.spice", CAPACITANCE_CELL,
                                    CAPACITANCE_PIN, corner.process)
    measured = kitlib.capacitance(liberty, CAPACITANCE_CELL, CAPACITANCE_PIN) * 1e3
    return Row("capacitance", f"{CAPACITANCE_CELL} {CAPACITANCE_PIN}", measured, hand.total,
               CAPACITANCE_TOLERANCE, "fF")


# ---- run ---------------------------------------------------------------------

def typical(corners: list[Corner]) -> Corner:
    for corner in corners:
        if corner.process == "tt":
            return corner
    raise CharacterizeError("the limits file has no typical corner")


def run_all(folder: Path, extracted: Path, liberty: Path, workers: int = 2) -> list[Row]:
    corner = typical(ch.corners())
    kit = {c: kit_function(c) for c in KIT_CELLS}
    energy = function.load(ENERGY_CELL)
    leak = function.load(LEAKAGE_CELL)
    cells = {**kit, ENERGY_CELL: energy, LEAKAGE_CELL: leak}
    netlists = {c: str((extracted / f"{c}.spice").resolve()) for c in cells}
    ports_of = {c: ch.ports(Path(netlists[c]), c) for c in cells}
    outputs_of = {c: f.outputs for c, f in cells.items()}

    probes = []
    for cell, fn in kit.items():
        slew, load = kit_point(cell, fn)
        probes += point_probes(fn, slew, load)
    largest = energy.max_capacitance[energy.outputs[0]]
    probes += point_probes(energy, ch.slews()[0], largest)
    point = Deck("crosscheck.points", corner, "table", tuple(probes),
                 tuple((c, netlists[c]) for c in cells))
    operating, = ch.leakage_decks([leak], corner, netlists)
    still = Deck("crosscheck.still", corner, "still", (), operating.netlists, operating.states)
    operating = Deck("crosscheck.leakage", corner, "leakage", (), operating.netlists,
                     operating.states)

    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {d.name: pool.submit(ch.run, d, str(folder), outputs_of, ports_of)
                   for d in (point, operating, still)}
        results = {name: future.result() for name, future in futures.items()}

    figures = ch.table_figures(point, results[point.name])
    rows = []
    for cell, fn in kit.items():
        rows += kit_rows(fn, {k: v for k, v in figures.items() if k[0] == cell})
    energy_key = next(p.key for p in probes if p.cell == ENERGY_CELL)
    rows += energy_rows(energy, corner, figures[energy_key], largest)
    leakage = leakage_rows(leak, corner, results[operating.name], results[still.name],
                           operating.states)
    rows += leakage
    for item in swapped(leakage):
        rows.append(Row("leakage", f"{item} nearer another state", 0, 0, 0, "", wrong=True))
    try:
        rows.append(capacitance_row(corner, liberty, extracted))
    except ImportError as error:
        raise CharacterizeError(f"no hand calculation of pin capacitance: {error}") from None
    return rows


def report(rows: list[Row]) -> str:
    lines = [f"{'check':<12} {'item':<48} {'ours':>10} {'other':>10} {'error':>7} {'limit':>6}"]
    for row in rows:
        error = f"{row.error * 100:6.1f}%" if row.other else "   n/a"
        mark = "" if row.passed else "  MISS"
        lines.append(f"{row.check:<12} {row.item:<48} {row.ours:>10.4g} {row.other:>10.4g} "
                     f"{error} {row.tolerance * 100:5.0f}% {row.unit}{mark}")
    missed = sum(1 for r in rows if not r.passed)
    lines.append(f"{len(rows) - missed} of {len(rows)} within tolerance")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.crosscheck")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crosscheck")
    parser.add_argument("--extracted", type=Path, default=ch.EXTRACTED)
    parser.add_argument("--liberty", type=Path,
                        default=ROOT / "build" / "liberty" / "mabrik__tt_025C_1v80.lib")
    arguments = parser.parse_args(argv)
    try:
        rows = run_all(arguments.runs, arguments.extracted, arguments.liberty)
    except (CharacterizeError, kitlib.LibertyError, function.FunctionError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0 if all(r.passed for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
