# ----------------------------------------------------------------------------
# layout.py   mab_xor2_2, NAND2 and OAI21 into an output inverter
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import (body_labels, contacted_pitch, first_contact_x, frame, gate_contact,
                            half, held_tracks, label_y, licon_column, npc_band, pin_span, sized,
                            track_span)

NAME = "mab_xor2_2"

# X = !Y, with Y = !((A + B) nd) and nd = !(A B) the XNOR of A and B.
# Widths are in nm. The output fingers fill both rows.
SIZES = {
    "nand_wn":     1005,   # NAND2 series nfets
    "nand_wp":     1500,   # NAND2 parallel pfets
    "oai_wn":      1005,   # OAI21 nfets
    "oai_wp":      3365,   # OAI21 pfets
    "out_fingers": 2,      # output inverter
}

# variants tried for SIZES, as overrides
SWEEP = [
    {"out_fingers": 3},
    {"nand_wp": 1000},
    {"nand_wp": 2000},
    {"oai_wp": 2500},
    {"nand_wn": 750, "oai_wn": 750},
    {"nand_wp": 1000, "oai_wp": 2500},
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    rules, devices = t.rules, t.devices
    r = half(rules.licon_size)
    m = half(rules.mcon_size)
    step = contacted_pitch(t)
    edge = r + rules.licon_diff_enclosure
    li_end, li_space = rules.li1_licon_end, rules.li1_spacing
    li_rail = half(t.rails.li1_width)
    gate = half(devices.length)
    pad_side = r + rules.licon_poly_enclosure
    cap = rules.poly_endcap
    height = t.row.height
    y_gate = t.gate_contact_y
    diff_end = rules.licon_diff_end
    met_side, met_end = rules.met1_mcon_enclosure, rules.met1_mcon_end

    n_bottom, n_full = devices.diff_bottom, t.ndiff_top
    p_bottom, p_full = t.pdiff_bottom, devices.diff_top
    for key, full in (("nand_wn", n_full - n_bottom), ("oai_wn", n_full - n_bottom),
                      ("nand_wp", p_full - p_bottom), ("oai_wp", p_full - p_bottom)):
        if not devices.min_width <= size[key] <= full:
            raise ValueError(f"{NAME}: {key} {size[key]} nm lies outside "
                             f"{devices.min_width} to {full} nm")
    if size["out_fingers"] < 2:
        raise ValueError(f"{NAME}: the output inverter needs at least two fingers")

    # ---- lanes -------------------------------------------------------------

    # A runs in a li1 lane a spacing above the gate band (lane p) and Y in one
    # below it (lane n). Gate contacts between the lanes take their li1 end
    # enclosure at the sides or away from the lane. The B pin reaches the
    # free track in the band, which sets the lower edge of lane p.
    band_bottom, band_top = y_gate - r, y_gate + r
    pad_bottom = band_bottom - li_end            # gate contact li1 with its end below
    track_band = min(t.free_track_ys, key=lambda y: abs(y - y_gate))
    pin_top = max(band_top, track_band + m)
    lane_p = (pin_top + li_space, pin_top + li_space + rules.li1_width)
    lane_n = (band_bottom - li_space - rules.li1_width, band_bottom - li_space)
    p_short = lane_p[1] + li_space               # li1 bottom of pfet columns under lane p
    n_short = lane_n[0] - li_space               # li1 top of nfet columns under lane n
    n_clear = li_rail + li_space + li_end        # drains clear of the VGND rail's li1
    p_clear = height - n_clear

    # pfets under lane p keep one licon above it
    least_p = p_short + li_end + 2 * r + diff_end - p_bottom
    for key in ("nand_wp", "oai_wp"):
        if size[key] < least_p:
            raise ValueError(f"{NAME}: {key} {size[key]} nm leaves no licon above lane p; "
                             f"the least is {least_p} nm")

    # ---- columns -----------------------------------------------------------

    # NAND2: VGND A k B nd below, VPWR A nd B VPWR above
    nand_left = first_contact_x(t)
    nand_gate_a, nand_middle, nand_gate_b, nand_right = (nand_left + step * k
                                                          for k in (1, 2, 3, 4))

    # The B gates are strapped in poly, with the contact and pin on the first
    # track clear of the NAND2's nfet drain column. The pin reaches down from
    # the band over as many free tracks as a pin needs.
    track_offset, pitch = t.grid.vertical_track_offset, t.grid.vertical_track_pitch
    pad_b = on_track(nand_right + r + li_space + r + li_end, track_offset, pitch)
    b_bottom, _ = pin_span(t, y_gate, band_bottom, pin_top)
    b_lowest = min(held_tracks(t, b_bottom, pin_top))

    # OAI21: m B VGND A m nd Y below, VPWR B j A Y nd VPWR above
    oai_left = max(nand_right + 2 * edge + rules.diff_spacing, pad_b - step)
    oai_gate_b, oai_ground, oai_gate_a = (oai_left + step * k for k in (1, 2, 3))
    # Y leaves its pfet column down to lane n, a li1 spacing from the A stub,
    # so this drain is wider than the others.
    oai_middle = max(oai_gate_a + step, oai_gate_a + r + li_space + r)
    oai_gate_nd = oai_middle + step
    oai_right = oai_gate_nd + step
    # nd contact right of its gate, clear of the Y column
    pad_nd = oai_middle + r + li_space + r + li_end

    # output inverter, its gate contact in the gap and its last drain on a track
    pad_y = pad_nd + 2 * pad_side + rules.poly_spacing
    out_left = max(pad_y + r + li_space + r, oai_right + 2 * edge + rules.diff_spacing)
    fingers = size["out_fingers"]
    last = fingers if fingers % 2 else fingers - 1     # index of the last drain contact
    out_left = on_track(out_left + 2 * step * last, track_offset, pitch) - 2 * step * last
    out_contacts = [out_left + 2 * step * k for k in range(fingers + 1)]
    out_gates = [out_left + step * (2 * k + 1) for k in range(fingers)]

    right = out_contacts[-1] + edge + devices.diff_margin
    sites = -(-right // t.site.width)
    cell = frame(t, NAME, sites)
    body_labels(t, cell)

    # ---- diffusion ---------------------------------------------------------

    # one island for each stage
    nand_n, nand_p = n_bottom + size["nand_wn"], p_bottom + size["nand_wp"]
    oai_n, oai_p = n_bottom + size["oai_wn"], p_bottom + size["oai_wp"]
    islands = ((nand_left, nand_right, nand_n, nand_p),
               (oai_left, oai_right, oai_n, oai_p),
               (out_contacts[0], out_contacts[-1], n_full, p_full))
    for left, island_right, n_top, p_top in islands:
        cell.add(L.DIFF, left - edge, n_bottom, island_right + edge, n_top)
        cell.add(L.DIFF, left - edge, p_bottom, island_right + edge, p_top)

    # ---- gates -------------------------------------------------------------

    lines = [(nand_gate_a, nand_p), (nand_gate_b, nand_p), (oai_gate_b, oai_p),
             (oai_gate_a, oai_p), (oai_gate_nd, oai_p)] + [(x, p_full) for x in out_gates]
    for x, top in lines:
        cell.add(L.POLY, x - gate, n_bottom - cap, x + gate, top + cap)

    pad = gate_contact(t, cell, nand_left, y_gate)           # A of the NAND2
    cell.add(L.POLY, pad[0], pad[1], nand_gate_a + gate, pad[3])
    pad = gate_contact(t, cell, pad_b, y_gate)               # B strap
    cell.add(L.POLY, nand_gate_b - gate, pad[1], max(oai_gate_b + gate, pad[2]), pad[3])
    gate_contact(t, cell, oai_gate_a, y_gate)                # A of the OAI21
    pad = gate_contact(t, cell, pad_nd, y_gate)              # nd
    cell.add(L.POLY, oai_gate_nd - gate, pad[1], pad[2], pad[3])
    pad = gate_contact(t, cell, pad_y, y_gate)               # Y strap
    cell.add(L.POLY, pad[0], pad[1], out_gates[-1] + gate, pad[3])
    npc_band(t, cell)

    # ---- supply columns ----------------------------------------------------

    def to_vgnd(x, top_diff, short=False):
        top = top_diff - diff_end
        if short:
            top = min(top, pad_bottom - li_space - li_end)
        _, high = licon_column(t, cell, x, n_bottom + diff_end, top)
        cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)

    def to_vpwr(x, top_diff, short=False):
        low = p_short + li_end if short else p_bottom + diff_end
        low, _ = licon_column(t, cell, x, low, top_diff - diff_end)
        bottom = p_short if short else low - li_end
        cell.add(L.LI1, x - r, bottom, x + r, height + li_rail)

    to_vgnd(nand_left, nand_n, short=True)
    to_vpwr(nand_left, nand_p, short=True)
    to_vpwr(nand_right, nand_p, short=True)
    to_vpwr(oai_left, oai_p, short=True)
    to_vgnd(oai_ground, oai_n, short=True)
    to_vpwr(oai_right, oai_p)
    for x in out_contacts[::2]:
        to_vgnd(x, n_full)
        to_vpwr(x, p_full)

    # ---- A -----------------------------------------------------------------

    track = t.track_x(0)
    pin_left, pin_right = track_span(t, track, nand_left)
    cell.add(L.LI1, pin_left, pad_bottom, pin_right, lane_p[1])
    cell.add(L.LI1_PIN, pin_left, pad_bottom, pin_right, lane_p[1])
    cell.label("A", L.LI1_LABEL, track, label_y(t, pad_bottom, lane_p[1]))
    cell.add(L.LI1, pin_right, lane_p[0], oai_gate_a + r, lane_p[1])

    # The stub to the OAI21 contact is part of the A pin in the LEF, and the
    # contact lies between vertical tracks, so the stub widens left over the
    # track below it to give a router an on-grid via.
    stub_track = track_offset + (oai_gate_a - track_offset) // pitch * pitch
    stub_left = min(oai_gate_a - r, stub_track - m)
    if stub_left - (pad_b + r + li_end) < li_space:
        raise ValueError(f"{NAME}: the A stub comes too close to the B pin")
    cell.add(L.LI1, stub_left, pad_bottom, oai_gate_a + r, lane_p[1])

    # ---- B -----------------------------------------------------------------

    pin_left, pin_right = pad_b - r - li_end, pad_b + r + li_end
    for box in ((pin_left, band_bottom, pin_right, pin_top),
                (pad_b - r, b_bottom, pad_b + r, pin_top)):
        cell.add(L.LI1, *box)
        cell.add(L.LI1_PIN, *box)
    cell.label("B", L.LI1_LABEL, pad_b, label_y(t, b_bottom, pin_top))

    # ---- nd ----------------------------------------------------------------

    # nd joins both NAND2 drains and its OAI21 gate in met1, because lane p
    # separates the drains in li1.
    y_nd_p = min(y for y in t.free_track_ys if y - m >= p_short)
    low, high = licon_column(t, cell, nand_middle, p_short + li_end, nand_p - diff_end)
    cell.add(L.LI1, nand_middle - r, p_short, nand_middle + r, high + li_end)
    low, high = licon_column(t, cell, nand_right, max(n_bottom + diff_end, n_clear),
                             nand_n - diff_end)
    y_nd_n = min(y for y in t.free_track_ys if y - m >= low - li_end)
    cell.add(L.LI1, nand_right - r, low - li_end, nand_right + r,
             max(high + li_end, y_nd_n + m))
    cell.add(L.LI1, pad_nd - r - li_end, band_bottom, pad_nd + r + li_end, band_top)
    for x, y in ((nand_middle, y_nd_p), (nand_right, y_nd_n), (pad_nd, y_gate)):
        cell.add(L.MCON, x - m, y - m, x + m, y + m)
    cell.add(L.MET1, nand_middle - m - met_end, y_nd_p - m - met_side, pad_nd + m + met_side,
             y_nd_p + m + met_side)
    cell.add(L.MET1, nand_right - m - met_side, y_nd_n - m - met_end, nand_right + m + met_side,
             y_nd_p + m + met_side)
    cell.add(L.MET1, pad_nd - m - met_side, y_gate - m - met_end, pad_nd + m + met_side,
             y_nd_p + m + met_side)

    # ---- m -----------------------------------------------------------------

    # m strap in met1 under lane n. It passes under the B pin, so it keeps a
    # met1 spacing from a via on the pin's lowest track.
    y_m = min(n_short - m, b_lowest - 2 * (m + met_side) - rules.met1_spacing)
    if y_m - m - met_side < t.rails.width // 2 + rules.met1_spacing:
        raise ValueError(f"{NAME}: no room for the m strap above the VGND rail")
    if n_short > b_bottom - li_space:
        raise ValueError(f"{NAME}: the m column comes too close to the B pin")
    low, high = licon_column(t, cell, oai_left, max(n_bottom + diff_end, n_clear),
                             min(oai_n - diff_end, b_bottom - li_space - li_end))
    cell.add(L.LI1, oai_left - r, low - li_end, oai_left + r, max(high + li_end, n_short))
    # The second m column takes its li1 end enclosure at the sides, so that
    # two licons fit between the VGND rail's li1 and lane n.
    low, high = licon_column(t, cell, oai_middle, n_bottom + diff_end,
                             min(oai_n - diff_end, n_short - li_end))
    if low < li_rail + li_space:
        raise ValueError(f"{NAME}: the m column comes too close to the VGND rail")
    cell.add(L.LI1, oai_middle - r - li_end, low, oai_middle + r + li_end, n_short)
    for x in (oai_left, oai_middle):
        cell.add(L.MCON, x - m, y_m - m, x + m, y_m + m)
    cell.add(L.MET1, oai_left - m - met_end, y_m - m - met_side, oai_middle + m + met_end,
             y_m + m + met_side)

    # ---- Y -----------------------------------------------------------------

    low, high = licon_column(t, cell, oai_middle, p_bottom + diff_end,
                             min(oai_p - diff_end, p_clear))
    cell.add(L.LI1, oai_middle - r, lane_n[0], oai_middle + r, high + li_end)
    low, high = licon_column(t, cell, oai_right, max(n_bottom + diff_end, n_clear),
                             oai_n - diff_end)
    cell.add(L.LI1, oai_right - r, low - li_end, oai_right + r, max(high + li_end, lane_n[1]))
    cell.add(L.LI1, oai_middle - r, lane_n[0], pad_y + r, lane_n[1])
    cell.add(L.LI1, pad_y - r, lane_n[0], pad_y + r, band_top + li_end)

    # ---- X -----------------------------------------------------------------

    drains = out_contacts[1::2]
    columns = {}
    for x in drains:
        low, _ = licon_column(t, cell, x, max(n_bottom + diff_end, n_clear),
                              n_full - diff_end)
        _, high = licon_column(t, cell, x, p_bottom + diff_end, min(p_full - diff_end, p_clear))
        columns[x] = (low - li_end, high + li_end)
        cell.add(L.LI1, x - r, low - li_end, x + r, high + li_end)
    if len(drains) > 1:
        cell.add(L.LI1, drains[0] - r, band_bottom, drains[-1] + r, band_top)
    x = drains[-1]
    low, high = columns[x]
    cell.add(L.LI1_PIN, x - r, low, x + r, high)
    cell.label("X", L.LI1_LABEL, x, label_y(t, low, high))
    return cell


def on_track(x, offset, pitch):
    """First vertical track at or right of x."""
    return offset + max(0, -(-(x - offset) // pitch)) * pitch
