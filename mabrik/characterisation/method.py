# ----------------------------------------------------------------------------
# method.py   table grid, thresholds and figures of the characteriser
# ----------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mabrik.base.corners import LIMITS, Corner, CornerError
from mabrik.base.corners import corners as base_corners

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "mabrik.toml"

# ---- method ----------------------------------------------------------------

SLEW_FIRST_NS = 0.01
SLEW_LAST_NS = 1.5
LOAD_FIRST_PF = 0.0005
GRID = 7
DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80
SLEW_DERATE = 1.0


class CharacterizeError(Exception):
    pass


def corners(path: Path = LIMITS) -> list[Corner]:
    try:
        found = list(base_corners(path).values())
    except CornerError as error:
        raise CharacterizeError(str(error)) from None
    for corner in found:
        if not corner.lib:
            raise CharacterizeError(f"corner {corner.name} of {path} names no Liberty file")
    return found


def library_cells(path: Path = CONFIG) -> list[str]:
    try:
        return list(tomllib.loads(Path(path).read_text())["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharacterizeError(f"cannot read the cells of {path}: {error!r}") from None


def slews() -> list[float]:
    ratio = SLEW_LAST_NS / SLEW_FIRST_NS
    return [float(f"{SLEW_FIRST_NS * ratio ** (k / (GRID - 1)):.7g}") for k in range(GRID)]


def loads(max_capacitance: float) -> list[float]:
    if max_capacitance <= LOAD_FIRST_PF:
        raise CharacterizeError(f"max_capacitance {max_capacitance} pF is not above "
                                f"the first load {LOAD_FIRST_PF} pF")
    ratio = max_capacitance / LOAD_FIRST_PF
    return [float(f"{LOAD_FIRST_PF * ratio ** (k / (GRID - 1)):.7g}") for k in range(GRID)]


def checked_load(load: float, max_capacitance: float) -> float:
    if load > max_capacitance * (1 + 1e-9):
        raise CharacterizeError(f"load {load} pF is past max_capacitance {max_capacitance} pF")
    return load


# ---- figures ---------------------------------------------------------------

@dataclass
class Arcs:
    delay: dict[str, list[list[float]]]        # cell_rise cell_fall rise_transition fall_transition
    power: dict[str, list[list[float]]]        # rise_power fall_power
    slews: list[float]
    loads: list[float]
    when: str | None = None


@dataclass
class Figures:
    cell: str
    corner: Corner
    arcs: dict[tuple, Arcs] = field(default_factory=dict)     # (pin, output, sense, edge) -> tables
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> rise, fall
    leakage: list[tuple[str, float]] = field(default_factory=list)              # when, nW
