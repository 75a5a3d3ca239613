# ----------------------------------------------------------------------------
# layout.py   mab_buf_8, two-stage buffer
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import (body_labels, contacted_pitch, fingers, first_contact_x, frame,
                            gate_contact, gate_pin, half, label_y, licon_column, nfet_rows,
                            npc_band, pfet_rows, sized)

# finger counts of the two stages, first-stage widths in nm
SIZES = {"first_fingers": 2, "second_fingers": 4, "first_nfet_width": 755,
         "first_pfet_width": 2525}

# Every point states all four sizes, so that it stays the same point when the
# chosen sizes move.
SWEEP = [
    {"first_fingers": 1, "second_fingers": 4, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 1, "second_fingers": 3, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 1, "second_fingers": 5, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 1, "second_fingers": 6, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 2, "second_fingers": 4, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 2, "second_fingers": 5, "first_nfet_width": 1005, "first_pfet_width": 3365},
    {"first_fingers": 1, "second_fingers": 4, "first_nfet_width": 705, "first_pfet_width": 2360},
    {"first_fingers": 2, "second_fingers": 4, "first_nfet_width": 705, "first_pfet_width": 2360},
    {"first_fingers": 2, "second_fingers": 5, "first_nfet_width": 755, "first_pfet_width": 2525},
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    first_count, second_count = size["first_fingers"], size["second_fingers"]
    rules = t.rules
    r = half(rules.licon_size)
    li_end = rules.li1_licon_end
    li_rail = half(t.rails.li1_width)
    height = t.row.height
    step = contacted_pitch(t)
    edge = r + rules.licon_diff_enclosure

    # Each stage has its own diffusion, because a shared source would leave the
    # single input finger no end column for its gate contact. The second stage
    # moves right until its last drain lies on a vertical track, for the X pin.
    first = first_contact_x(t)
    second = first + 2 * step * first_count + 2 * edge + rules.diff_spacing
    last_drain = second + 2 * step * (second_count - 1 + second_count % 2)
    second += -(last_drain - t.grid.vertical_track_offset) % t.grid.vertical_track_pitch
    right = second + 2 * step * second_count + first
    sites = -(-right // t.site.width)
    cell = frame(t, "mab_buf_8", sites)
    body_labels(t, cell)

    # diffusion
    full = (t.devices.diff_bottom, t.ndiff_top), (t.pdiff_bottom, t.devices.diff_top)
    trimmed = nfet_rows(t, size["first_nfet_width"]), pfet_rows(t, size["first_pfet_width"])
    stages = []
    for count, x0, (n_rows, p_rows) in ((first_count, first, trimmed),
                                        (second_count, second, full)):
        contacts, gates = fingers(t, cell, count, *n_rows, x0)
        fingers(t, cell, count, *p_rows, x0)
        stages.append((contacts, gates, n_rows, p_rows))
    inputs, outputs = stages[0][0], stages[1][0]

    # gates, each stage strapped from a contact on its first column
    gate = half(t.devices.length)
    y_gate = t.gate_contact_y
    for contacts, gates, (n_bottom, _), (_, p_top) in stages:
        for x in gates:
            cell.add(L.POLY, x - gate, n_bottom - rules.poly_endcap,
                     x + gate, p_top + rules.poly_endcap)
        pad = gate_contact(t, cell, contacts[0], y_gate)
        cell.add(L.POLY, pad[0], pad[1], gates[-1] + gate, pad[3])
    npc_band(t, cell)

    # input pin over the first gate contact, on track 0
    pin_bottom, pin_top = gate_pin(t, cell, "A", t.track_x(0), inputs[0])

    # sources to the rails; the column under the input pin stops short of it
    stop = rules.li1_spacing + li_end
    for contacts, _, (n_bottom, n_top), (p_bottom, p_top) in stages:
        for x in contacts[::2]:
            pinned = x == inputs[0]
            n_limit = pin_bottom - stop if pinned else n_top - rules.licon_diff_end
            p_limit = pin_top + stop if pinned else p_bottom + rules.licon_diff_end
            _, high = licon_column(t, cell, x, n_bottom + rules.licon_diff_end, n_limit)
            cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)
            low, _ = licon_column(t, cell, x, p_limit, p_top - rules.licon_diff_end)
            cell.add(L.LI1, x - r, low - li_end, x + r, height + li_rail)

    # drains, each column joining its nfet and pfet through the gate band
    clear = li_rail + rules.li1_spacing + li_end
    columns = {}
    for contacts, _, (n_bottom, n_top), (p_bottom, p_top) in stages:
        for x in contacts[1::2]:
            low, _ = licon_column(t, cell, x, max(n_bottom + rules.licon_diff_end, clear),
                                  n_top - rules.licon_diff_end)
            _, high = licon_column(t, cell, x, p_bottom + rules.licon_diff_end,
                                   min(p_top - rules.licon_diff_end, height - clear))
            columns[x] = (low - li_end, high + li_end)
            cell.add(L.LI1, x - r, low - li_end, x + r, high + li_end)

    # The bars lie in the gate band between the split source columns, exactly
    # one licon tall, so those columns keep their full set of contacts.
    bar_bottom, bar_top = y_gate - r, y_gate + r
    x = outputs[1::2][-1]
    cell.add(L.LI1, inputs[1] - r, bar_bottom, outputs[0] + r + li_end, bar_top)
    cell.add(L.LI1, outputs[1] - r, bar_bottom, x + r, bar_top)

    # output pin on the last drain
    low, high = columns[x]
    cell.add(L.LI1_PIN, x - r, low, x + r, high)
    cell.label("X", L.LI1_LABEL, x, label_y(t, low, high))
    return cell
