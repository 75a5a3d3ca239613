# ----------------------------------------------------------------------------
# cells.py   finds and builds the cells of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def names() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/layout.py"))


def build(name: str, template):
    source = CELLS / name / "layout.py"
    if not source.exists():
        raise FileNotFoundError(f"no layout source {source}")
    spec = importlib.util.spec_from_file_location(f"mabrik_cell_{name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = module.build(template)
    if cell.name != name:
        raise ValueError(f"{source} builds {cell.name}, not {name}")
    return cell
