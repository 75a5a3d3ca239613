# ----------------------------------------------------------------------------
# layout.py   mab_inv_4, two-finger inverter
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import (body_labels, fingers, frame, gate_contact, gate_pin, half, label_y,
                            licon_column, nfet_rows, npc_band, pfet_rows, sites_for, sized)

# widths in nm
SIZES = {"fingers": 2, "nfet_width": 1005, "pfet_width": 3365}

SWEEP = [
    {"fingers": 1},
    {"fingers": 3},
    {"fingers": 4},
    {"nfet_width": 905, "pfet_width": 3030},
    {"nfet_width": 805, "pfet_width": 2695},
    {"pfet_width": 2695},
    {"fingers": 3, "nfet_width": 805, "pfet_width": 2695},
    {"fingers": 3, "nfet_width": 670, "pfet_width": 2245},
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    count = size["fingers"]
    sites = sites_for(t, count)
    cell = frame(t, "mab_inv_4", sites)
    body_labels(t, cell)
    rules = t.rules
    r = half(rules.licon_size)
    li_end = rules.li1_licon_end
    li_rail = half(t.rails.li1_width)
    height = t.row.height

    # diffusion
    n_bottom, n_top = nfet_rows(t, size["nfet_width"])
    p_bottom, p_top = pfet_rows(t, size["pfet_width"])
    contacts, gates = fingers(t, cell, count, n_bottom, n_top)
    fingers(t, cell, count, p_bottom, p_top)

    # gates and the strap in the gate band
    gate = half(t.devices.length)
    for x in gates:
        cell.add(L.POLY, x - gate, n_bottom - rules.poly_endcap, x + gate, p_top + rules.poly_endcap)
    y_gate = t.gate_contact_y
    pad = gate_contact(t, cell, contacts[0], y_gate)
    cell.add(L.POLY, pad[0], pad[1], gates[-1] + gate, pad[3])
    npc_band(t, cell)

    # input pin over the gate contact, on track 0
    pin_bottom, pin_top = gate_pin(t, cell, "A", t.track_x(0), contacts[0])

    # sources to the rails; the first column stops short of the input pin
    stop = rules.li1_spacing + li_end
    for i, x in enumerate(contacts[::2]):
        n_limit = pin_bottom - stop if i == 0 else n_top - rules.licon_diff_end
        p_limit = pin_top + stop if i == 0 else p_bottom + rules.licon_diff_end
        low, high = licon_column(t, cell, x, n_bottom + rules.licon_diff_end, n_limit)
        cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)
        low, high = licon_column(t, cell, x, p_limit, p_top - rules.licon_diff_end)
        cell.add(L.LI1, x - r, low - li_end, x + r, height + li_rail)

    # drains joined through the gate band
    clear = li_rail + rules.li1_spacing + li_end
    for x in contacts[1::2]:
        low, _ = licon_column(t, cell, x, max(n_bottom + rules.licon_diff_end, clear),
                              n_top - rules.licon_diff_end)
        _, high = licon_column(t, cell, x, p_bottom + rules.licon_diff_end,
                               min(p_top - rules.licon_diff_end, height - clear))
        cell.add(L.LI1, x - r, low - li_end, x + r, high + li_end)
        cell.add(L.LI1_PIN, x - r, low - li_end, x + r, high + li_end)
        cell.label("Y", L.LI1_LABEL, x, label_y(t, low, high))
    return cell

