# ----------------------------------------------------------------------------
# test_template.py   template loader, derived tap pitch and bad files
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from mabrik.base import template
from mabrik.layout import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "template"

BAD = {
    "garbled_value.toml":     r"row\.height: expected a length in um, got 'tall'",
    "off_grid.toml":          r"site\.width: 0\.461 um is off the 5 nm manufacturing grid by 1 nm",
    "row_height_off.toml":    r"row\.height 5445 nm is not 16 tracks of 340 nm",
    "missing_key.toml":       r"wells\.lvtn_top: missing",
    "syntax_error.toml":      r"line 62",
    "tap_distance_past.toml": r"flow tap distance leaves row starts beyond latch-up reach",
    "keeper_past_length.toml": r"keepers\.mab_c2_2\.nfet_length 1005 nm lies outside 150 to 1000 nm",
    "crossings_missing.toml": r"pins\.min_crossings: missing",
    "crossings_garbled.toml": r"pins\.min_crossings: expected a positive whole number, got 'two'",
    "no_such_file.toml":      r"cannot read template .*no_such_file\.toml",
}


def variant(tmp_path, old: str, new: str) -> Path:
    text = template.DEFAULT.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# ---- real template ---------------------------------------------------------

def test_real_template_loads():
    rules = template.load()
    assert rules.row.height == 5440
    assert rules.row.tracks * rules.row.track_pitch == 16 * 340
    assert (rules.site.name, rules.site.width, rules.site.height) == ("unitmab", 460, 5440)
    assert rules.grid.manufacturing == 5


def test_tap_pitch():
    rules = template.load()
    assert rules.taps.latchup_reach == 15000
    assert rules.tap_contact_width == 170
    assert rules.tap_pitch_sites == 65
    assert rules.tap_pitch == 29900


def test_flow_tap_distance_within_reach():
    rules = template.load()
    assert rules.taps.flow_tap_distance == 14000
    assert rules.taps.flow_tap_distance + rules.tap_contact_width <= rules.taps.latchup_reach


@pytest.mark.parametrize("reach, sites", [("15.095", 66), ("15.090", 65), ("15.1", 66)])
def test_tap_pitch_boundary(tmp_path, reach, sites):
    path = variant(tmp_path, "latchup_reach     = 15.0 ", f"latchup_reach     = {reach} ")
    rules = template.load(path)
    assert rules.tap_pitch_sites == sites
    assert rules.tap_pitch == sites * 460


def test_flow_tap_distance_at_reach(tmp_path):
    path = variant(tmp_path, "flow_tap_distance = 14.0 ", "flow_tap_distance = 14.830 ")
    assert template.load(path).taps.flow_tap_distance == 14830


def test_keeper_at_longest_gate():
    keeper = template.load().keepers.mab_c2_2
    assert keeper["nfet_length"] == keeper["pfet_length"] == 1000


@pytest.mark.parametrize("count, message", [
    ("12", None),
    ("13", r"pins\.min_crossings 13 exceeds the 12 free tracks"),
    ("0", r"pins\.min_crossings: expected a positive whole number, got 0"),
])
def test_min_crossings_limit(tmp_path, count, message):
    path = variant(tmp_path, "min_crossings = 2 ", f"min_crossings = {count} ")
    if message is None:
        assert template.load(path).pins.min_crossings == 12
    else:
        with pytest.raises(template.TemplateError, match=message):
            template.load(path)


KEEPER = "nfet_width  = 0.42\nnfet_length = 1.0\npfet_width  = 0.42\n"


@pytest.mark.parametrize("cell", ["mab_c2_2", "mab_c2r_2"])
@pytest.mark.parametrize("old, new, message", [
    ("pfet_width  = 0.42", "pfet_width  = 0.415", r"pfet_width 415 nm is below devices\.min_width"),
    ("pfet_width  = 0.42\n", "", r"keepers\.{cell}: missing pfet_width"),
    ("pfet_width  = 0.42", "pfet_width  = 0.42\nstack = 0.5", r"keepers\.{cell}: unknown key stack"),
    ("nfet_length = 1.0", "nfet_length = 1.005", r"keepers\.{cell}\.nfet_length 1005 nm lies outside"),
])
def test_bad_keeper(tmp_path, cell, old, new, message):
    section = f"[keepers.{cell}]\n" + KEEPER
    with pytest.raises(template.TemplateError, match=message.format(cell=cell)):
        template.load(variant(tmp_path, section, section.replace(old, new)))


# ---- bad templates ---------------------------------------------------------

def test_cases_are_present():
    assert {p.name for p in CASES.glob("*.toml")} == set(BAD) - {"no_such_file.toml"}


@pytest.mark.parametrize("name", BAD)
def test_bad_template_fails(name):
    with pytest.raises(template.TemplateError, match=BAD[name]):
        template.load(CASES / name)


@pytest.mark.parametrize("name", BAD)
def test_build_refuses_bad_template(name, tmp_path):
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "mabrik", "build", "--template", str(CASES / name),
         "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "mabrik:" in result.stderr
    assert name in result.stderr
    assert not out.exists()


def test_build_writes_views(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "mabrik", "build", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = cells.names()
    assert sorted(p.stem for p in (out / "gds").glob("*.gds")) == names
    assert sorted(p.stem for p in (out / "lef").glob("*.lef")) == sorted(names + ["unitmab"])
