# ----------------------------------------------------------------------------
# test_c2r.py   mab_c2r_2: reset devices and leakage in reset
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base import template
from mabrik.layout import cells
from mabrik.characterisation import kitlib

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cells" / "mab_c2r_2" / "mab_c2r_2.cdl"

LAYOUT = cells.source("mab_c2r_2")

# largest leakage of any state in nW, at each corner's committed Liberty
LEAKAGE_NW = {"mabrik__tt_025C_1v80.lib": 10, "mabrik__ss_100C_1v60.lib": 50}


def devices():
    return {name: (d, g, s) for name, d, g, s in
            re.findall(r"^(XM\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+\w+\s+sky130", CDL.read_text(), re.M)}


def test_rb_cuts_the_stack_at_ground_and_sets_qn():
    found = devices()
    assert found["XMNI"] == ("rb", "R", "VGND") and found["XMPI"] == ("rb", "R", "VPWR")
    assert found["XMNS"] == ("sg", "rb", "VGND")
    assert found["XMNA"] == ("sn", "A", "sg") and found["XMNB"] == ("qn", "B", "sn")
    assert found["XMPS"] == ("qn", "rb", "VPWR")


@pytest.mark.parametrize("library, limit", LEAKAGE_NW.items())
def test_every_leakage_state_under_its_limit(library, limit):
    states = kitlib.leakage(ROOT / "views" / "liberty" / library, "mab_c2r_2")
    assert len(states) == 10
    worst = max(states, key=states.get)
    assert states[worst] < limit, f"{worst} leaks {states[worst]:.1f} nW"


@pytest.mark.parametrize("point", LAYOUT.SWEEP, ids=repr)
def test_every_sweep_point_builds(point):
    assert set(point) <= set(LAYOUT.SIZES)
    LAYOUT.build(template.load(), **point)
