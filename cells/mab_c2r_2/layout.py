# ----------------------------------------------------------------------------
# layout.py   mab_c2r_2, resettable weak-feedback Muller C-element
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import (first_contact_x, gate_contact, gate_pin, half, licon_column, sized,
                            trimmed)
from mabrik.layout.muller import Core, inverter_output

NAME = "mab_c2r_2"

# widths of the input stacks, the reset devices and the R inverter in nm
SIZES = {"stack_nfet_width": 700, "stack_pfet_width": 1660,
         "series_nfet_width": 1005, "reset_pfet_width": 1260,
         "inverter_nfet_width": 840, "inverter_pfet_width": 420}
# The stacks as first drawn leave room for a reset pfet of at most 1.095 um,
# so that point keeps the reset stage it was first drawn with.
SWEEP = [
    {"stack_nfet_width": 1005, "stack_pfet_width": 2000, "reset_pfet_width": 420,
     "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"series_nfet_width": 700},
    {"stack_nfet_width": 840, "series_nfet_width": 840},
    {"stack_nfet_width": 840, "stack_pfet_width": 1500},
    {"reset_pfet_width": 420, "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"reset_pfet_width": 840, "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"reset_pfet_width": 840, "inverter_nfet_width": 840, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1000, "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1000, "inverter_nfet_width": 840, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1260, "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1260, "inverter_nfet_width": 840, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1260, "inverter_nfet_width": 840, "inverter_pfet_width": 840},
    {"reset_pfet_width": 1435, "inverter_nfet_width": 420, "inverter_pfet_width": 420},
    {"reset_pfet_width": 1435, "inverter_nfet_width": 840, "inverter_pfet_width": 420},
]

# The reset stage takes the sites left of the stacks of mab_c2_2, so that the
# stacks, the keeper and the output keep their tracks.
RESET_SITES = 4


def build(t, **sizes):
    size = sized(SIZES, sizes)
    rules = t.rules
    left = first_contact_x(t) + RESET_SITES * t.site.width
    core = Core(t, NAME, size["stack_nfet_width"], size["stack_pfet_width"], left=left)
    r, step, gate, edge, cap = core.r, core.step, core.gate, core.edge, core.cap
    li_end, li_rail, stop = core.li_end, core.li_rail, core.stop
    pad_half = r + rules.licon_poly_enclosure
    mcon = half(rules.mcon_size)
    for kind, width, full in (("series nfet", size["series_nfet_width"], t.nfet_width),
                              ("inverter nfet", size["inverter_nfet_width"], t.nfet_width),
                              ("reset pfet", size["reset_pfet_width"], t.pfet_width),
                              ("inverter pfet", size["inverter_pfet_width"], t.pfet_width)):
        try:
            trimmed(t, width, full, kind)
        except ValueError as error:
            raise ValueError(f"{NAME}: {error}") from None

    # ---- columns -----------------------------------------------------------

    # The R inverter drives rb into the series nfet at the ground end of the
    # nfet stack and the reset pfet on qn, which share one gate. The series
    # gate keeps a poly spacing from the A contact at the stack source.
    source_inverter = first_contact_x(t)
    gate_inverter = source_inverter + step
    inverter_out = source_inverter + 2 * step
    source_series = core.source_stack - pad_half - rules.poly_spacing - gate - step
    gate_series = source_series + step
    if source_series - edge - (inverter_out + edge) < rules.diff_spacing:
        raise ValueError(f"{NAME}: no room for the reset stage in {RESET_SITES} sites")

    # the reset pfet stays above the input stack's pfets and their gate ends
    reset_bottom = core.p_top - size["reset_pfet_width"]
    if reset_bottom < core.stack_p_top + max(rules.diff_spacing, cap + rules.poly_diff_spacing):
        raise ValueError(f"{NAME}: a reset pfet of {size['reset_pfet_width']} nm reaches down "
                         f"to the input stack")

    series_top = core.n_bottom + size["series_nfet_width"]
    inverter_n_top = core.n_bottom + size["inverter_nfet_width"]
    inverter_p_bottom = core.p_top - size["inverter_pfet_width"]

    # qn leaves the reset pfet on met1 along the last free track.
    strap_y = t.track_y(t.rails.free_tracks[1])

    def reset(cell):
        # diffusion: series nfet into the stack, reset pfet and inverter at the top
        # a series nfet wider than the stack stops a poly spacing short of the A gate
        series_right = core.source_stack + edge
        if series_top > core.stack_n_top:
            series_right = min(series_right, core.gate_a - gate - rules.poly_diff_spacing)
        cell.add(L.DIFF, source_series - edge, core.n_bottom, series_right, series_top)
        cell.add(L.DIFF, source_series - edge, reset_bottom, core.source_stack + edge, core.p_top)
        cell.add(L.DIFF, source_inverter - edge, core.n_bottom, inverter_out + edge,
                 inverter_n_top)
        cell.add(L.DIFF, source_inverter - edge, inverter_p_bottom, inverter_out + edge,
                 core.p_top)

        # gates, each contacted in the band at the column on its left
        for x in (gate_inverter, gate_series):
            cell.add(L.POLY, x - gate, core.n_bottom - cap, x + gate, core.p_top + cap)
        for pad_x, gate_x in ((source_inverter, gate_inverter), (source_series, gate_series)):
            pad = gate_contact(t, cell, pad_x, core.y_gate)
            cell.add(L.POLY, pad[0], pad[1], gate_x + gate, pad[3])

        # R pin over the inverter source, whose supplies stay clear of it
        r_bottom, r_top = gate_pin(t, cell, "R", t.track_x(0), source_inverter)
        x = source_inverter
        _, high = licon_column(t, cell, x, core.n_first, min(inverter_n_top - rules.licon_diff_end,
                                                             r_bottom - stop))
        cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)
        low, _ = licon_column(t, cell, x, max(inverter_p_bottom + rules.licon_diff_end,
                                              r_top + stop), core.height - core.clear)
        cell.add(L.LI1, x - r, low - li_end, x + r, core.height + li_rail)

        # rb from both inverter drains along the band to the series gate contact
        x = inverter_out
        low, _ = licon_column(t, cell, x, core.n_first, inverter_n_top - rules.licon_diff_end)
        _, high = licon_column(t, cell, x, inverter_p_bottom + rules.licon_diff_end,
                               core.height - core.clear)
        cell.add(L.LI1, x - r, low - li_end, x + r, high + li_end)
        cell.add(L.LI1, x - r, core.y_gate - r, source_series + r, core.y_gate + r)
        cell.add(L.LI1, source_series - r, core.band_bottom, source_series + r, core.band_top)

        # series nfet source
        x = source_series
        _, high = licon_column(t, cell, x, core.n_first,
                               min(series_top - rules.licon_diff_end, core.band_bottom - stop))
        cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)

        # reset pfet: source on the VPWR column of the stacks, drain to qn
        x = core.source_stack
        licon_column(t, cell, x, reset_bottom + rules.licon_diff_end, core.height - core.clear)
        x = source_series
        low, high = licon_column(t, cell, x, reset_bottom + rules.licon_diff_end,
                                 core.height - core.clear)
        cell.add(L.LI1, x - r, min(strap_y - mcon, low - li_end), x + r, high + li_end)
        side, end = rules.met1_mcon_enclosure, rules.met1_mcon_end
        for x in (source_series, core.state):
            cell.add(L.MCON, x - mcon, strap_y - mcon, x + mcon, strap_y + mcon)
        cell.add(L.MET1, source_series - mcon - end, strap_y - mcon - side,
                 core.state + mcon + end, strap_y + mcon + side)
        return strap_y + mcon

    return inverter_output(core, 2, 1, reset)
