# ----------------------------------------------------------------------------
# corners.py   process corners of the specification's limits file
# ----------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "mabrik.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str = ""


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                                  c.get("lib", [""])[0]) for c in entries}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error!r}") from None
