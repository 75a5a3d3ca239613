# ----------------------------------------------------------------------------
# test_nologic.py   supply current deck of the cells with no logic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "nologic"


# The deck is run as signoff runs it, with the supply and the cells added
# after its title line, here on stand-in cells of known current.
@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nologic")
    title, body = (ROOT / "benches" / "nologic.sp").read_text().split("\n", 1)
    deck = [title, ".param vdd=1.8", f".include {CASES / 'leaky_cells.spice'}", body]
    output = ngspice.run(folder, "run", "\n".join(deck))
    pairs = re.findall(r"^(\w+_leak_na) = (\S+)$", output, re.M)
    return {name: float(value) for name, value in pairs}


def test_every_cell_is_printed(printed):
    assert sorted(printed) == ["fill_1_leak_na", "fill_2_leak_na", "fill_4_leak_na",
                               "fill_8_leak_na", "tap_1_leak_na"]


def test_current_just_past_and_under_one_na(printed):
    assert printed["tap_1_leak_na"] == pytest.approx(1.01, rel=1e-4)
    assert printed["fill_1_leak_na"] == pytest.approx(0.99, rel=1e-4)


def test_reverse_current_prints_its_magnitude(printed):
    assert printed["fill_2_leak_na"] == pytest.approx(2.0, rel=1e-4)


def test_well_current_is_counted(printed):
    assert printed["fill_8_leak_na"] == pytest.approx(1.01, rel=1e-4)


def test_no_path_is_zero(printed):
    assert printed["fill_4_leak_na"] == 0
