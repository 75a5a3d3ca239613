# ----------------------------------------------------------------------------
# test_pins.py   signal pins on the vertical tracks and free crossings
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base import template
from mabrik.layout import cells, lef
from test_template import variant

RULES = template.load()
CASES = Path(__file__).resolve().parent / "cases" / "pins"

GOOD = ["at_limit.lef", "track_at_edge.lef"]
SHORT = {
    "one_short.lef":      r"^A: 1 of the 2 free crossings needed$",
    "off_centre.lef":     r"^A: 0 of the 2 free crossings needed$",
    "rail_track.lef":     r"^A: 1 of the 2 free crossings needed$",
    "met1_only.lef":      r"^A: 0 of the 2 free crossings needed$",
    "between_tracks.lef": r"^A: column from 2075 to 2370 nm lies between vertical tracks$",
}
UNREAD = {
    "garbled.lef":        r"not a number in .*1\.1O5",
    "short_rect.lef":     r"RECT needs four numbers",
    "unread.lef":         r"unread line in pin A: 'POLYGON",
    "unclosed.lef":       r"pin A has no END",
    "no_such_file.lef":   r"cannot read .*no_such_file\.lef",
}


class PinError(Exception):
    pass


# ---- LEF pins --------------------------------------------------------------

def nm(word: str, line: str) -> int:
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise PinError(f"not a number in {line.strip()!r}") from None


def signal_pins(text: str) -> dict[str, list[tuple[int, int, int, int]]]:
    """li1 rectangles of each signal pin of a LEF macro, as a router reads them."""
    pins, pin = {}, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if pin is None:
            if key == "PIN":
                pin, use, layer, boxes = words[1], None, None, []
            continue
        if key == "END" and len(words) > 1:
            if words[1:] != [pin]:
                raise PinError(f"pin {pin} has no END")
            if use is None:
                raise PinError(f"pin {pin} has no USE")
            if use == "SIGNAL":
                pins[pin] = boxes
            pin = None
        elif key == "RECT":
            if len(words) != 5 or layer is None:
                raise PinError(f"RECT needs four numbers on a layer: {line.strip()!r}")
            if layer == "li1":
                boxes.append(tuple(nm(word, line) for word in words[1:]))
        elif key == "LAYER":
            layer = words[1]
        elif key == "USE":
            use = words[1]
        elif key not in ("DIRECTION", "SHAPE", "PORT", "END") and not key.startswith("ANTENNA"):
            raise PinError(f"unread line in pin {pin}: {line.strip()!r}")
    if pin is not None:
        raise PinError(f"pin {pin} has no END")
    return pins


def read(path: Path) -> dict:
    try:
        return signal_pins(path.read_text())
    except OSError as error:
        raise PinError(f"cannot read {path}: {error.strerror}") from None


# ---- crossings -------------------------------------------------------------

def problems(pins: dict, rules) -> list[str]:
    """Columns off the vertical tracks, and pins short of free crossings.

    A column is a rectangle taller than wide, and only a column centred on a
    track gives crossings.
    """
    r = rules.rules.mcon_size // 2
    offset, pitch = rules.grid.vertical_track_offset, rules.grid.vertical_track_pitch
    least = rules.pins.min_crossings
    found = []
    for name, boxes in sorted(pins.items()):
        crossings = set()
        for left, bottom, right, top in boxes:
            if top - bottom <= right - left:
                continue
            first = offset + max(0, -(-(left - offset) // pitch)) * pitch
            if first > right:
                found.append(f"{name}: column from {left} to {right} nm lies between "
                             f"vertical tracks")
            doubled = left + right
            if doubled % 2 or (doubled // 2 - offset) % pitch or right - left < 2 * r:
                continue
            crossings |= {(doubled // 2, y) for y in rules.free_track_ys
                          if bottom <= y - r and y + r <= top}
        if len(crossings) < least:
            found.append(f"{name}: {len(crossings)} of the {least} free crossings needed")
    return found


# ---- library ---------------------------------------------------------------

@pytest.mark.parametrize("name", cells.names())
def test_cell_pins(name):
    pins = signal_pins(lef.macro(cells.build(name, RULES), RULES))
    if name.split("_")[1] not in ("tap", "fill"):
        assert pins, name
    assert problems(pins, RULES) == []


def test_gate_pin_follows_rule(tmp_path):
    # a rule file asking for one crossing draws the old single-track pin
    rules = template.load(variant(tmp_path, "min_crossings = 2 ", "min_crossings = 1 "))
    pins = signal_pins(lef.macro(cells.build("mab_inv_4", rules), rules))
    assert problems(pins, RULES) == ["A: 1 of the 2 free crossings needed"]
    assert problems(pins, rules) == []


# ---- cases -----------------------------------------------------------------

def test_cases_are_present():
    names = set(GOOD) | set(SHORT) | set(UNREAD)
    assert {p.name for p in CASES.glob("*.lef")} == names - {"no_such_file.lef"}


@pytest.mark.parametrize("name", GOOD)
def test_good_case_passes(name):
    pins = read(CASES / name)
    assert list(pins) == ["A"]
    assert problems(pins, RULES) == []


@pytest.mark.parametrize("name", SHORT)
def test_short_case_fails(name):
    found = problems(read(CASES / name), RULES)
    assert len(found) == 1 and re.match(SHORT[name], found[0]), found


@pytest.mark.parametrize("name", UNREAD)
def test_unread_case_fails(name):
    with pytest.raises(PinError, match=UNREAD[name]):
        read(CASES / name)
