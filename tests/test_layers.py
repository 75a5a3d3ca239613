# ----------------------------------------------------------------------------
# test_layers.py   subpackages import only those beneath them
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RANKS = {"base": 0, "layout": 1, "characterisation": 2, "studies": 3}
QA = "qa"            # sits on the base beside the layout side


def imported(path: Path) -> list[tuple[int, str]]:
    """Line and subpackage of every mabrik import of a file."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [node.module] if node.module != "mabrik" else \
                [f"mabrik.{a.name}" for a in node.names]
        elif isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        else:
            continue
        for name in names:
            parts = name.split(".")
            if parts[0] == "mabrik":
                found.append((node.lineno, parts[1] if len(parts) > 1 else ""))
    return found


def allowed(own: str, other: str) -> bool:
    if other == own:
        return True
    if own == QA:
        return other == "base"
    if other == QA or other not in RANKS or own not in RANKS:
        return False
    return RANKS[other] < RANKS[own]


def upward(package: Path, name: str) -> list[str]:
    return [f"{path.relative_to(package)}:{line} imports mabrik.{other}"
            for path in sorted((package / name).rglob("*.py"))
            for line, other in imported(path) if not allowed(name, other)]


@pytest.mark.parametrize("name", RANKS)
def test_no_subpackage_imports_one_above_it(name):
    assert upward(ROOT / "mabrik", name) == []


def test_every_module_sits_in_a_subpackage():
    loose = [p.name for p in (ROOT / "mabrik").glob("*.py")
             if p.name not in ("__init__.py", "__main__.py")]
    assert loose == []


def test_layout_sources_import_the_layout_side_and_the_base_only():
    for path in sorted((ROOT / "cells").glob("*/layout.py")):
        assert {other for _, other in imported(path)} <= {"base", "layout"}, path


def test_an_upward_import_is_found(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "gds.py").write_text(
        "from mabrik.base import template\nfrom mabrik.studies import sweep\n")
    (tmp_path / "qa").mkdir()
    (tmp_path / "qa" / "grid.py").write_text("from mabrik import layout\n")
    assert upward(tmp_path, "layout") == ["layout/gds.py:2 imports mabrik.studies"]
    assert upward(tmp_path, "qa") == ["qa/grid.py:1 imports mabrik.layout"]


def test_an_import_from_below_passes(tmp_path):
    (tmp_path / "studies").mkdir()
    (tmp_path / "studies" / "sweep.py").write_text(
        "import mabrik.layout.gds\nfrom mabrik.characterisation import liberty\n")
    assert upward(tmp_path, "studies") == []
