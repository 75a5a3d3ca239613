# ----------------------------------------------------------------------------
# layout.py   mab_c2_2, weak-feedback Muller C-element
# ----------------------------------------------------------------------------

from mabrik import layers as L
from mabrik.devices import (body_labels, contacted_pitch, first_contact_x, frame, gate_contact,
                            gate_pin, half, label_y, licon_column, npc_band, sized,
                            track_from)

NAME = "mab_c2_2"

# widths of the series devices of the input stacks in nm, and finger counts
# of the output inverter
SIZES = {"stack_nfet_width": 700, "stack_pfet_width": 1660,
         "output_nfet_fingers": 2, "output_pfet_fingers": 1}
SWEEP = [
    {"stack_nfet_width": 1005, "stack_pfet_width": 2000, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 1005, "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1750, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 700,  "stack_pfet_width": 1400, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 2},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1750, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 2, "output_pfet_fingers": 2},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1600, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 700,  "stack_pfet_width": 1660, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    n_fingers, p_fingers = size["output_nfet_fingers"], size["output_pfet_fingers"]
    if not 1 <= p_fingers <= n_fingers <= 2:
        raise ValueError(f"{NAME}: the output inverter takes one or two nfet fingers and "
                         f"no more pfet fingers than nfet fingers")
    rules, devices = t.rules, t.devices
    keeper = t.keepers.values[NAME]
    r = half(rules.licon_size)
    step = contacted_pitch(t)
    edge = r + rules.licon_diff_enclosure
    li_end = rules.li1_licon_end
    li_rail = half(t.rails.li1_width)
    gate = half(devices.length)
    pad_half = r + rules.licon_poly_enclosure
    height = t.row.height
    y_gate = t.gate_contact_y

    # ---- columns -----------------------------------------------------------

    # The B contact sits in a widened gap between the stack gates, because the
    # state-node strap beside B crosses the gate band.
    source_stack = first_contact_x(t)
    gate_a = source_stack + step
    pad_b = track_from(t, gate_a + gate + rules.poly_spacing + pad_half)
    state = pad_b + 2 * r + rules.li1_spacing
    gate_b = state - step

    # Keeper poly keeps poly-to-diff spacing from the full-height state column.
    keeper_left = state + edge + rules.poly_diff_spacing
    keeper_right = keeper_left + keeper["nfet_length"]
    if keeper["pfet_length"] != keeper["nfet_length"]:
        raise ValueError(f"{NAME}: keeper nfet and pfet must share one gate length")

    # The output gate contact lies in the band beside the keeper poly, a strap
    # spacing away from the output column.
    pad_n = keeper_right + rules.poly_spacing + pad_half
    output = track_from(t, max(pad_n + 2 * r + rules.li1_spacing,
                               keeper_right + rules.licon_gate_spacing + r + 2 * step))
    gate_n = output - step
    source_output = gate_n - step

    # A second finger mirrors the first about the output column.
    gate_far = output + step
    source_far = output + 2 * step
    n_outer = source_far if n_fingers == 2 else output
    p_outer = source_far if p_fingers == 2 else output

    right = n_outer + edge + devices.diff_margin
    sites = -(-right // t.site.width)
    cell = frame(t, NAME, sites)
    body_labels(t, cell)

    # ---- diffusion ---------------------------------------------------------

    n_bottom, n_top = devices.diff_bottom, t.ndiff_top
    p_bottom, p_top = t.pdiff_bottom, devices.diff_top
    stack_n_top = n_bottom + size["stack_nfet_width"]
    stack_top = p_bottom + size["stack_pfet_width"]
    if stack_n_top > n_top or stack_top > p_top:
        raise ValueError(f"{NAME}: the input stacks are wider than the template's diffusion")
    keeper_n_top = n_bottom + keeper["nfet_width"]
    keeper_p_top = p_bottom + keeper["pfet_width"]

    cell.add(L.DIFF, source_stack - edge, n_bottom, state + edge, stack_n_top)
    cell.add(L.DIFF, source_stack - edge, p_bottom, state + edge, stack_top)
    cell.add(L.DIFF, state + edge, n_bottom, source_output - edge, keeper_n_top)
    cell.add(L.DIFF, state + edge, p_bottom, source_output - edge, keeper_p_top)
    cell.add(L.DIFF, source_output - edge, n_bottom, n_outer + edge, n_top)
    cell.add(L.DIFF, source_output - edge, p_bottom, p_outer + edge, p_top)

    # ---- gates -------------------------------------------------------------

    cap = rules.poly_endcap
    for x in (gate_a, gate_b):
        cell.add(L.POLY, x - gate, n_bottom - cap, x + gate, stack_top + cap)
    cell.add(L.POLY, gate_n - gate, n_bottom - cap, gate_n + gate, p_top + cap)

    pad = gate_contact(t, cell, source_stack, y_gate)
    cell.add(L.POLY, pad[0], pad[1], gate_a + gate, pad[3])
    pad = gate_contact(t, cell, pad_b, y_gate)
    cell.add(L.POLY, pad[0], pad[1], gate_b + gate, pad[3])
    pad = gate_contact(t, cell, pad_n, y_gate)
    strap_end = gate_n
    if n_fingers == 2:
        # an nfet-only finger ends in the band, on the strap from its gate contact
        far_top = p_top + cap if p_fingers == 2 else pad[3]
        cell.add(L.POLY, gate_far - gate, n_bottom - cap, gate_far + gate, far_top)
        strap_end = gate_far
    cell.add(L.POLY, pad[0], pad[1], strap_end + gate, pad[3])
    npc_band(t, cell)

    # Keeper gate contact below the band, over the short keeper nfet, because
    # a poly contact may not sit under psdm (licon.9).
    y_keeper = keeper_n_top + rules.poly_licon_diff_spacing + r
    y_keeper += -y_keeper % t.grid.manufacturing
    keeper_x = half(keeper_left + keeper_right)
    pad = gate_contact(t, cell, keeper_x, y_keeper)
    cell.add(L.POLY, keeper_left, n_bottom - cap, keeper_right,
             max(keeper_p_top + cap, pad[3]))
    band = r + rules.npc_enclosure
    cell.add(L.NPC, keeper_x - band, y_keeper, keeper_x + band, y_gate)

    # ---- input pins --------------------------------------------------------

    stop = rules.li1_spacing + li_end
    a_bottom, a_top = gate_pin(t, cell, "A", t.track_x(0), source_stack)

    # B runs over the uncontacted stack node, so it reaches several tracks
    b_bottom = t.track_y(t.rails.free_tracks[0]) - r
    b_top = t.track_y(10) + r
    cell.add(L.LI1, pad_b - r, b_bottom, pad_b + r, b_top)
    cell.add(L.LI1_PIN, pad_b - r, b_bottom, pad_b + r, b_top)
    cell.label("B", L.LI1_LABEL, pad_b, label_y(t, b_bottom, b_top))

    # ---- supplies ----------------------------------------------------------

    n_first = n_bottom + rules.licon_diff_end
    p_last = p_top - rules.licon_diff_end
    _, high = licon_column(t, cell, source_stack, n_first,
                           min(a_bottom - stop, stack_n_top - rules.licon_diff_end))
    cell.add(L.LI1, source_stack - r, -li_rail, source_stack + r, high + li_end)
    low, _ = licon_column(t, cell, source_stack, a_top + stop,
                          stack_top - rules.licon_diff_end)
    cell.add(L.LI1, source_stack - r, low - li_end, source_stack + r, height + li_rail)

    # the output gate pad gets its li.5 end enclosure across the band
    band_bottom = y_gate - r - li_end
    band_top = y_gate + r + li_end
    _, high = licon_column(t, cell, source_output, n_first, band_bottom - stop)
    cell.add(L.LI1, source_output - r, -li_rail, source_output + r, high + li_end)
    low, _ = licon_column(t, cell, source_output,
                          max(p_bottom + rules.licon_diff_end, band_top + stop), p_last)
    cell.add(L.LI1, source_output - r, low - li_end, source_output + r, height + li_rail)

    # the far sources of a second finger
    if n_fingers == 2:
        _, high = licon_column(t, cell, source_far, n_first, n_top - rules.licon_diff_end)
        cell.add(L.LI1, source_far - r, -li_rail, source_far + r, high + li_end)
    if p_fingers == 2:
        low, _ = licon_column(t, cell, source_far, p_bottom + rules.licon_diff_end, p_last)
        cell.add(L.LI1, source_far - r, low - li_end, source_far + r, height + li_rail)

    # ---- state node --------------------------------------------------------

    clear = li_rail + rules.li1_spacing + li_end
    low, _ = licon_column(t, cell, state, max(n_first, clear),
                          stack_n_top - rules.licon_diff_end)
    _, high = licon_column(t, cell, state, p_bottom + rules.licon_diff_end,
                           stack_top - rules.licon_diff_end)
    cell.add(L.LI1, state - r, low - li_end, state + r, high + li_end)
    cell.add(L.LI1, state - r, y_gate - r, pad_n + r, y_gate + r)
    cell.add(L.LI1, pad_n - r, band_bottom, pad_n + r, band_top)

    # ---- output and keeper feedback ----------------------------------------

    low, _ = licon_column(t, cell, output, max(n_first, clear), n_top - rules.licon_diff_end)
    _, high = licon_column(t, cell, output, p_bottom + rules.licon_diff_end,
                           min(p_last, height - clear))
    cell.add(L.LI1, output - r, low - li_end, output + r, high + li_end)
    cell.add(L.LI1_PIN, output - r, low - li_end, output + r, high + li_end)
    cell.label("Q", L.LI1_LABEL, output, label_y(t, low, high))

    # Q reaches the keeper gate over met1, because the band is taken by the
    # state node on its way to the output gate.
    cell.add(L.LI1, keeper_x - r - li_end, y_keeper - r, keeper_x + r + li_end, y_keeper + r)
    mcon = half(rules.mcon_size)
    for x in (keeper_x, output):
        cell.add(L.MCON, x - mcon, y_keeper - mcon, x + mcon, y_keeper + mcon)
    side, end = rules.met1_mcon_enclosure, rules.met1_mcon_end
    cell.add(L.MET1, keeper_x - mcon - end, y_keeper - mcon - side,
             output + mcon + end, y_keeper + mcon + side)
    return cell

