# ----------------------------------------------------------------------------
# test_pinaccess.py   OpenROAD pin access probe on the library's LEFs
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from mabrik.base import template
from mabrik.layout import cells, lef, platform
from test_template import variant

ROOT = Path(__file__).resolve().parent.parent
RULES = template.load()
ROW = re.compile(r"^(mab_\w+)\s+(\w+)\s+(N|FS)\s+(\d+)\s+(\d+)(  short)?$", re.M)


def views(folder: Path, rules=RULES, names=None) -> Path:
    """Cell and site LEFs of the library, drawn to the rule file given."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or cells.names():
        lef.write(lef.macro(cells.build(name, rules), rules), folder / f"{name}.lef")
    lef.write(lef.site(rules), folder / f"{rules.site.name}.lef")
    return folder


def probe(tmp_path, lefs: Path) -> subprocess.CompletedProcess:
    platform.write(RULES, tmp_path / "platform", os.environ["PDK_ROOT"])
    return subprocess.run(
        ["openroad", "-python", "-no_init", "-no_splash", "-exit", "block/pinaccess.py",
         str(tmp_path / "platform"), str(lefs)], cwd=ROOT, capture_output=True, text=True)


def test_every_pin_has_two_on_grid_points(tmp_path):
    result = probe(tmp_path, views(tmp_path / "lef"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    rows = ROW.findall(result.stdout)
    pins = {(name, pin) for name, pin, *_ in rows}
    assert ("mab_xor2_2", "B") in pins and ("mab_c2r_2", "R") in pins
    assert len(rows) == 2 * len(pins)
    assert all(int(grid) >= RULES.pins.min_crossings for _, _, _, grid, _, _ in rows)


def test_single_track_pin_is_short(tmp_path):
    lefs = views(tmp_path / "lef")
    single = template.load(variant(tmp_path, "min_crossings = 2 ", "min_crossings = 1 "))
    views(lefs, single, ["mab_inv_4"])
    result = probe(tmp_path, lefs)
    assert result.returncode == 1
    short = {(name, pin, row, grid) for name, pin, row, grid, _, mark in ROW.findall(result.stdout)
             if mark}
    assert short == {("mab_inv_4", "A", "N", "1"), ("mab_inv_4", "A", "FS", "1")}


def test_missing_lef_fails(tmp_path):
    lefs = views(tmp_path / "lef")
    (lefs / "mab_xor2_2.lef").unlink()
    result = probe(tmp_path, lefs)
    assert result.returncode == 2
    assert re.search(r"pinaccess: no LEF .*mab_xor2_2\.lef", result.stderr)
    assert not ROW.search(result.stdout)



def test_garbled_lef_fails(tmp_path):
    lefs = views(tmp_path / "lef")
    path = lefs / "mab_inv_4.lef"
    text = path.read_text()
    assert text.count("RECT 0.115 1.105 ") == 1
    path.write_text(text.replace("RECT 0.115 1.105 ", "RECT 0.115 1.1O5 "))
    result = probe(tmp_path, lefs)
    assert result.returncode == 2
    assert re.search(r"pinaccess: cannot read .*mab_inv_4\.lef", result.stderr)
    assert not ROW.search(result.stdout)
