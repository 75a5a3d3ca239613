# ----------------------------------------------------------------------------
# test_muller.py   shared stacks and keeper of the C-elements
# ----------------------------------------------------------------------------

import pytest

from mabrik.base import template
from mabrik.layout import cells, gds
from mabrik.layout import layers as L
from mabrik.layout.devices import first_contact_x
from mabrik.layout.muller import Core

RULES = template.load()
NAMES = ("mab_c2_2", "mab_c2r_2")


def stack_heights(name: str, cell) -> list[int]:
    """Heights of the stack diffusion, which starts left of the first source column."""
    shift = getattr(cells.source(name), "RESET_SITES", 0) * RULES.site.width
    core = Core(RULES, name, RULES.nfet_width, RULES.pfet_width,
                left=first_contact_x(RULES) + shift)
    left = core.source_stack - core.edge
    return sorted(r.height for r in cell.shapes_on(L.DIFF) if r.left == left)


@pytest.mark.parametrize("name", NAMES)
def test_chosen_sizes_build_the_same_cell(name):
    chosen = cells.source(name).SIZES
    assert gds.stream(cells.build(name, RULES, **chosen)) == gds.stream(cells.build(name, RULES))


def test_c2r_draws_its_chosen_stack_widths():
    assert stack_heights("mab_c2r_2", cells.build("mab_c2r_2", RULES)) == [700, 1660]


def test_c2r_stack_override_changes_the_stacks():
    cell = cells.build("mab_c2r_2", RULES, stack_nfet_width=840, stack_pfet_width=1500)
    assert stack_heights("mab_c2r_2", cell) == [840, 1500]


@pytest.mark.parametrize("name", NAMES)
def test_stacks_wider_than_the_diffusion(name):
    with pytest.raises(ValueError, match=f"{name}: stack pfet width .* lies outside"):
        cells.build(name, RULES, stack_pfet_width=RULES.pfet_width + 5)


@pytest.mark.parametrize("name", NAMES)
def test_stacks_under_the_least_width_or_off_grid(name):
    least = RULES.devices.min_width
    with pytest.raises(ValueError, match=f"{name}: stack nfet width {least - 5} nm lies outside"):
        cells.build(name, RULES, stack_nfet_width=least - 5)
    with pytest.raises(ValueError, match=f"{name}: stack nfet width 702 nm is off"):
        cells.build(name, RULES, stack_nfet_width=702)


@pytest.mark.parametrize("size", ["series_nfet_width", "reset_pfet_width", "inverter_nfet_width",
                                  "inverter_pfet_width"])
def test_c2r_reset_devices_keep_to_the_model_widths(size):
    least = RULES.devices.min_width
    cells.build("mab_c2r_2", RULES, **{size: least})
    with pytest.raises(ValueError, match=f"mab_c2r_2: .* width {least - 5} nm lies outside"):
        cells.build("mab_c2r_2", RULES, **{size: least - 5})
    full = RULES.pfet_width if "pfet" in size else RULES.nfet_width
    if size != "reset_pfet_width":
        cells.build("mab_c2r_2", RULES, **{size: full})
    with pytest.raises(ValueError, match=f"mab_c2r_2: .* width {full + 5} nm lies outside"):
        cells.build("mab_c2r_2", RULES, **{size: full + 5})
    with pytest.raises(ValueError, match=f"mab_c2r_2: .* width 702 nm is off"):
        cells.build("mab_c2r_2", RULES, **{size: 702})


def test_c2r_reset_pfet_stays_above_the_stack():
    # pdiff top 5.205 um, stack pfet top 1.84 + 1.66 um, diffusion spacing 0.27 um
    widest = 5205 - (1840 + 1660 + 270)
    cells.build("mab_c2r_2", RULES, reset_pfet_width=widest)
    with pytest.raises(ValueError, match=f"a reset pfet of {widest + 5} nm reaches down"):
        cells.build("mab_c2r_2", RULES, reset_pfet_width=widest + 5)


def test_c2r_reset_stage_takes_four_sites_left_of_the_stacks():
    c2, c2r = cells.build("mab_c2_2", RULES), cells.build("mab_c2r_2", RULES)
    shift = 4 * RULES.site.width
    assert c2r.boundary[2] == c2.boundary[2] + shift
    moved = sorted((r.left + shift, r.bottom, r.right + shift, r.top)
                   for r in c2.shapes_on(L.DIFF))
    kept = sorted(r.box for r in c2r.shapes_on(L.DIFF) if r.left >= shift)
    assert all(box in kept for box in moved if box[0] > shift + 200)
