# ----------------------------------------------------------------------------
# test_readme.py   README cell table against the committed LEF
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from mabrik.base import template

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
LEF = ROOT / "views" / "lef"
SITE = template.load().site.width


def library_cells() -> list[str]:
    with open(ROOT / "signoff" / "mabrik.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def cell_table(text: str) -> dict[str, int]:
    """Sites of each cell in the README's cell table."""
    part = re.search(r"^## \d+\. Cells$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if part is None:
        raise LookupError("no section Cells")
    rows = [line for line in part.group(1).splitlines() if line.startswith("| mab_")]
    if not rows:
        raise LookupError("no cell rows")

    found = {}
    for row in rows:
        names, _, sites = (cell.strip() for cell in row.strip("|").split("|"))
        names = names.split(", ")
        stem = names[0].rsplit("_", 1)[0]
        names = [names[0]] + [stem + name if name.startswith("_") else name
                              for name in names[1:]]
        counts = sites.split(", ")
        if len(counts) != len(names) or not all(c.isdigit() for c in counts):
            raise ValueError(f"sites {sites!r} do not fit {', '.join(names)}")
        found.update(zip(names, map(int, counts)))
    return found


def lef_sites(text: str, cell: str) -> int:
    size = re.search(rf"MACRO {cell}\b.*?SIZE ([\d.]+) BY [\d.]+ ;", text, re.S)
    if size is None:
        raise LookupError(f"no SIZE of {cell}")
    width = round(float(size.group(1)) * 1000)
    if width % SITE:
        raise ValueError(f"{cell} is {width} nm wide, not a whole number of sites")
    return width // SITE


# ---- the committed files ----------------------------------------------------

def test_every_library_cell_has_its_lef_width():
    table = cell_table(README.read_text())
    assert sorted(table) == sorted(library_cells())
    for cell in library_cells():
        assert table[cell] == lef_sites((LEF / f"{cell}.lef").read_text(), cell), cell


# ---- cases ------------------------------------------------------------------

def test_row_of_several_cells():
    text = "## 4. Cells\n\n| Cell | Function | Sites |\n|---|---|---|\n" \
           "| mab_fill_1, _2 | rails | 1, 2 |\n| mab_c2_2 | C-element | 9 |\n"
    assert cell_table(text) == {"mab_fill_1": 1, "mab_fill_2": 2, "mab_c2_2": 9}


@pytest.mark.parametrize("text, why", [
    ("## 4. Cell list\n| mab_c2_2 | C-element | 9 |\n", "no section Cells"),
    ("## 4. Cells\n| Cell | Function | Sites |\n", "no cell rows"),
    ("## 4. Cells\n| mab_c2_2 | C-element | 9O |\n", "do not fit"),
    ("## 4. Cells\n| mab_fill_1, _2 | rails | 1 |\n", "do not fit"),
])
def test_garbled_cell_table_fails(text, why):
    with pytest.raises((LookupError, ValueError), match=why):
        cell_table(text)


def test_lef_width_off_the_site_fails():
    assert lef_sites("MACRO case\n  SIZE 5.980 BY 5.440 ;\nEND case\n", "case") == 13
    with pytest.raises(ValueError, match="not a whole number"):
        lef_sites("MACRO case\n  SIZE 5.985 BY 5.440 ;\nEND case\n", "case")
    with pytest.raises(LookupError, match="no SIZE of case"):
        lef_sites("MACRO case\nEND case\n", "case")
