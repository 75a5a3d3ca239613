# ----------------------------------------------------------------------------
# cells.py   finds and builds the cells of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"


def names() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/layout.py"))


def source(name: str):
    """The layout module of a cell, loaded afresh."""
    path = CELLS / name / "layout.py"
    if not path.exists():
        raise FileNotFoundError(f"no layout source {path}")
    spec = importlib.util.spec_from_file_location(f"mabrik_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name: str, template, **sizes):
    """A cell at its chosen sizes, or with some of them replaced."""
    module = source(name)
    if sizes:
        chosen = getattr(module, "SIZES", None)
        if not isinstance(chosen, dict):
            raise ValueError(f"{name} has no SIZES to replace")
        unknown = sorted(set(sizes) - set(chosen))
        if unknown:
            raise ValueError(f"{name} has no size {', '.join(unknown)}")
        cell = module.build(template, **sizes)
    else:
        cell = module.build(template)
    if cell.name != name:
        raise ValueError(f"{module.__file__} builds {cell.name}, not {name}")
    return cell
