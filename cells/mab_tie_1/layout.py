# ----------------------------------------------------------------------------
# layout.py   mab_tie_1, cross-coupled tie-high and tie-low
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import (body_labels, contacted_pitch, fingers, first_contact_x, frame,
                            gate_contact, gate_pin, half, label_y, licon_column, npc_band,
                            sites_for, track_span)


def build(t):
    cell = frame(t, "mab_tie_1", sites_for(t, 2))
    body_labels(t, cell)
    rules = t.rules
    r = half(rules.licon_size)
    li_end = rules.li1_licon_end
    li_rail = half(t.rails.li1_width)
    height = t.row.height
    width = t.devices.min_width

    # The two gates take different nets, so the pfet sits one finger to the
    # right of the nfet and each gate gets its own contact in the gate band.
    n_bottom, n_top = t.devices.diff_bottom, t.devices.diff_bottom + width
    p_bottom, p_top = t.pdiff_bottom, t.pdiff_bottom + width
    (n_source, n_drain), (n_gate,) = fingers(t, cell, 1, n_bottom, n_top)
    (p_drain, p_source), (p_gate,) = fingers(t, cell, 1, p_bottom, p_top,
                                             first_contact_x(t) + 2 * contacted_pitch(t))

    # gates
    gate = half(t.devices.length)
    y_gate = t.gate_contact_y
    pad = gate_contact(t, cell, n_source, y_gate)
    cell.add(L.POLY, n_gate - gate, n_bottom - rules.poly_endcap, n_gate + gate, pad[3])
    cell.add(L.POLY, pad[0], pad[1], n_gate + gate, pad[3])
    pad = gate_contact(t, cell, p_source, y_gate)
    cell.add(L.POLY, p_gate - gate, pad[1], p_gate + gate, p_top + rules.poly_endcap)
    cell.add(L.POLY, p_gate - gate, pad[1], pad[2], pad[3])
    npc_band(t, cell)

    # sources to the rails
    _, high = licon_column(t, cell, n_source, n_bottom + rules.licon_diff_end,
                           n_top - rules.licon_diff_end)
    cell.add(L.LI1, n_source - r, -li_rail, n_source + r, high + li_end)
    low, _ = licon_column(t, cell, p_source, p_bottom + rules.licon_diff_end,
                          p_top - rules.licon_diff_end)
    cell.add(L.LI1, p_source - r, low - li_end, p_source + r, height + li_rail)

    # LO: nfet drain up into the gate band, then across to the pfet gate
    clear = li_rail + rules.li1_spacing + li_end
    low, _ = licon_column(t, cell, n_drain, max(n_bottom + rules.licon_diff_end, clear),
                          n_top - rules.licon_diff_end)
    lo_bottom, lo_top = low - li_end, y_gate + r
    cell.add(L.LI1, n_drain - r, lo_bottom, n_drain + r, lo_top)
    cell.add(L.LI1_PIN, n_drain - r, lo_bottom, n_drain + r, lo_top)
    cell.label("LO", L.LI1_LABEL, n_drain, label_y(t, lo_bottom, lo_top))
    cell.add(L.LI1, n_drain - r, y_gate - r, p_source + r + li_end, y_gate + r)

    # HI: pin over the nfet gate contact on track 0, joined to the pfet drain
    low, high = licon_column(t, cell, p_drain, p_bottom + rules.licon_diff_end,
                             p_top - rules.licon_diff_end)
    cell.add(L.LI1, p_drain - r, low - li_end, p_drain + r, high + li_end)
    track = t.track_x(0)
    gate_pin(t, cell, "HI", track, n_source, top=high)
    hi_left, _ = track_span(t, track, n_source)
    cell.add(L.LI1, hi_left, low, p_drain + r, high)
    return cell
