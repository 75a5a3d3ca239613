# ----------------------------------------------------------------------------
# layout.py   mab_tap_1, well and substrate tap
# ----------------------------------------------------------------------------

from mabrik.layout import layers as L
from mabrik.layout.devices import frame, half, tap_diffusion, tap_height


def build(t):
    cell = frame(t, "mab_tap_1", 1, implants=False)
    rules = t.rules
    width, height = t.site.width, t.row.height
    x = t.track_x(0)
    r = half(rules.licon_size)
    li_end = rules.li1_licon_end
    li_rail = half(t.rails.li1_width)
    band = t.wells.implant_overhang
    enclosure = rules.implant_enclosure

    # The swapped implants stay a band clear of both edges, so every cell shows
    # nsdm along VGND and psdm along VPWR to its neighbours in the next row.
    ptap_bottom = band + enclosure
    ntap_bottom = height - band - enclosure - tap_height(t)
    _, ptap_top = tap_diffusion(t, cell, x, ptap_bottom)
    _, ntap_top = tap_diffusion(t, cell, x, ntap_bottom)
    middle_p, middle_n = half(ptap_bottom + ptap_top), half(ntap_bottom + ntap_top)
    cell.add(L.LI1, x - r, -li_rail, x + r, middle_p + r + li_end)
    cell.add(L.LI1, x - r, middle_n - r - li_end, x + r, height + li_rail)

    # implants
    boundary = t.wells.implant_boundary
    cell.add(L.NSDM, 0, -band, width, band)
    cell.add(L.PSDM, 0, band, width, ptap_top + enclosure)
    cell.add(L.NSDM, 0, ptap_top + enclosure, width, boundary)
    cell.add(L.PSDM, 0, boundary, width, ntap_bottom - enclosure)
    cell.add(L.NSDM, 0, ntap_bottom - enclosure, width, height - band)
    cell.add(L.PSDM, 0, height - band, width, height + band)
    return cell
