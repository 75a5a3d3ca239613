# ----------------------------------------------------------------------------
# devices.py   template frame, finger stacks, contacts and taps
# ----------------------------------------------------------------------------

from __future__ import annotations

from mabrik.layout import layers as L
from mabrik.layout.geometry import Cell
from mabrik.base.template import Template


def half(value: int) -> int:
    if value % 2:
        raise ValueError(f"{value} nm has no half on the nanometre grid")
    return value // 2


# ---- frame: boundary, rails, wells, implants ------------------------------

def frame(t: Template, name: str, sites: int, *, implants: bool = True,
          lvtn: bool = True) -> Cell:
    width = sites * t.site.width
    height = t.row.height
    cell = Cell(name, boundary=(0, 0, width, height))
    cell.add(L.STDCELL, 0, 0, width, height)
    cell.add(L.BOUNDARY, 0, 0, width, height)

    # rails
    rail = half(t.rails.width)
    li_rail = half(t.rails.li1_width)
    mcon = half(t.rules.mcon_size)
    for y, net in ((0, "VGND"), (height, "VPWR")):
        cell.add(L.MET1, 0, y - rail, width, y + rail)
        cell.add(L.LI1, 0, y - li_rail, width, y + li_rail)
        for j in range(sites):
            x = t.track_x(j)
            cell.add(L.MCON, x - mcon, y - mcon, x + mcon, y + mcon)
        cell.add(L.MET1_PIN, 0, y - rail, width, y + rail)
        cell.label(net, L.MET1_LABEL, t.track_x(0), y)

    # nwell, implants, threshold
    overhang = t.wells.nwell_overhang
    cell.add(L.NWELL, -overhang, t.wells.nwell_bottom, width + overhang, height + overhang)
    if implants:
        band = t.wells.implant_overhang
        cell.add(L.NSDM, 0, -band, width, t.wells.implant_boundary)
        cell.add(L.PSDM, 0, t.wells.implant_boundary, width, height + band)
    if lvtn:
        cell.add(L.LVTN, 0, 0, width, t.wells.lvtn_top)
    return cell


def body_labels(t: Template, cell: Cell) -> None:
    """Labels the well (VPB) and the substrate (VNB) of a cell with no taps."""
    x = t.track_x(0)
    mcon = half(t.rules.mcon_size)
    cell.add(L.NWELL_PIN, x - mcon, t.row.height - mcon, x + mcon, t.row.height + mcon)
    cell.label("VPB", L.NWELL_LABEL, x, t.row.height)
    cell.add(L.PWELL_PIN, x - mcon, -mcon, x + mcon, mcon)
    cell.label("VNB", L.PWELL_LABEL, x, 0)


# ---- contacts --------------------------------------------------------------

def licon_column(t: Template, cell: Cell, x: int, bottom: int, top: int) -> tuple[int, int]:
    """Stacks licons at minimum pitch, centred in [bottom, top]; returns their extent."""
    size, space = t.rules.licon_size, t.rules.licon_spacing
    count = (top - bottom + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a licon between {bottom} and {top} at x={x}")
    span = count * size + (count - 1) * space
    start = bottom + (top - bottom - span) // 2
    start -= start % t.grid.manufacturing
    r = half(size)
    for i in range(count):
        y = start + i * (size + space)
        cell.add(L.LICON, x - r, y, x + r, y + size)
    return start, start + span


def gate_contact(t: Template, cell: Cell, x: int, y: int) -> tuple[int, int, int, int]:
    """Poly pad, licon and npc for a gate contact centred at (x, y); returns the pad."""
    r = half(t.rules.licon_size)
    cell.add(L.LICON, x - r, y - r, x + r, y + r)
    side = r + t.rules.licon_poly_enclosure
    end = r + t.rules.licon_poly_end
    pad = (x - side, y - end, x + side, y + end)
    cell.add(L.POLY, *pad)
    npc = r + t.rules.npc_enclosure
    cell.add(L.NPC, x - npc, y - npc, x + npc, y + npc)
    return pad


# ---- sizes -----------------------------------------------------------------

def sized(defaults: dict, overrides: dict) -> dict:
    """A cell's chosen sizes with some replaced; a key it does not have is an error."""
    unknown = sorted(set(overrides) - set(defaults))
    if unknown:
        raise ValueError(f"no size {', '.join(unknown)}; the cell has {', '.join(defaults)}")
    return {**defaults, **overrides}


def nfet_rows(t: Template, width: int) -> tuple[int, int]:
    """ndiff of a given width, trimmed on the rail side so the gate band stays put."""
    top = t.ndiff_top
    return top - trimmed(t, width, top - t.devices.diff_bottom, "nfet"), top


def pfet_rows(t: Template, width: int) -> tuple[int, int]:
    """pdiff of a given width, trimmed on the rail side so the gate band stays put."""
    bottom = t.pdiff_bottom
    return bottom, bottom + trimmed(t, width, t.devices.diff_top - bottom, "pfet")


def trimmed(t: Template, width: int, full: int, kind: str) -> int:
    if not isinstance(width, int) or width % t.grid.manufacturing:
        raise ValueError(f"{kind} width {width!r} nm is off the manufacturing grid")
    if not t.devices.min_width <= width <= full:
        raise ValueError(f"{kind} width {width} nm lies outside {t.devices.min_width} "
                         f"to {full} nm")
    return width


# ---- finger stacks ---------------------------------------------------------

def contacted_pitch(t: Template) -> int:
    """Centre of a diffusion contact to the centre of the next gate."""
    r = t.rules
    return half(r.licon_size) + r.licon_gate_spacing + half(t.devices.length)


def first_contact_x(t: Template) -> int:
    return t.devices.diff_margin + t.rules.licon_diff_enclosure + half(t.rules.licon_size)


def fingers(t: Template, cell: Cell, fingers: int, bottom: int, top: int,
            x0: int | None = None) -> tuple[list[int], list[int]]:
    """Diffusion for a row of contacted fingers; returns contact and gate x centres."""
    step = contacted_pitch(t)
    x0 = first_contact_x(t) if x0 is None else x0
    contacts = [x0 + 2 * step * i for i in range(fingers + 1)]
    gates = [x0 + step * (2 * i + 1) for i in range(fingers)]
    edge = half(t.rules.licon_size) + t.rules.licon_diff_enclosure
    cell.add(L.DIFF, contacts[0] - edge, bottom, contacts[-1] + edge, top)
    return contacts, gates


def sites_for(t: Template, fingers: int) -> int:
    step = contacted_pitch(t)
    width = 2 * first_contact_x(t) + 2 * step * fingers
    return -(-width // t.site.width)


# ---- taps ------------------------------------------------------------------

def tap_height(t: Template) -> int:
    """Tap one licon wide: licon.7 end enclosure, grown to the tap area rule."""
    size = t.rules.licon_size
    height = max(2 * t.rules.tap_licon_enclosure + size, -(-t.rules.tap_min_area // size))
    step = 2 * t.grid.manufacturing  # keeps the centred licon on the grid
    return -(-height // step) * step


def tap_diffusion(t: Template, cell: Cell, x: int, bottom: int) -> tuple[int, int]:
    """A tap with one centred licon; returns its y extent."""
    r = half(t.rules.licon_size)
    top = bottom + tap_height(t)
    middle = half(bottom + top)
    cell.add(L.TAP, x - r, bottom, x + r, top)
    cell.add(L.LICON, x - r, middle - r, x + r, middle + r)
    return bottom, top


# ---- gate contact band -----------------------------------------------------

def npc_band(t: Template, cell: Cell) -> None:
    """npc runs the full width at the gate band, so neighbours' bands merge."""
    y = t.gate_contact_y
    r = half(t.rules.licon_size) + t.rules.npc_enclosure
    left, _, right, _ = cell.boundary
    cell.add(L.NPC, left, y - r, right, y + r)


def pin_span(t: Template, y: int, low: int, high: int) -> tuple[int, int]:
    """li1 extent that holds [low, high] and vias on the free tracks nearest y."""
    r = half(t.rules.mcon_size)
    for track in sorted(t.free_track_ys, key=lambda track: abs(track - y)):
        if len(held_tracks(t, low, high)) >= t.pins.min_crossings:
            break
        low, high = min(low, track - r), max(high, track + r)
    return low, high


def held_tracks(t: Template, bottom: int, top: int) -> list[int]:
    """Free tracks inside [bottom, top] with room for a via."""
    r = half(t.rules.mcon_size)
    return [y for y in t.free_track_ys if bottom <= y - r and y + r <= top]


# ---- pins on tracks --------------------------------------------------------

def track_span(t: Template, track: int, x: int) -> tuple[int, int]:
    """li1 extent centred on a vertical track that covers a licon centred at x."""
    reach = max(half(t.rules.li1_width), abs(x - track) + half(t.rules.licon_size))
    return track - reach, track + reach


def label_y(t: Template, bottom: int, top: int) -> int:
    """The middle free track inside [bottom, top] that leaves room for a via."""
    inside = held_tracks(t, bottom, top)
    if not inside:
        raise ValueError(f"no free track with room for a via between {bottom} and {top}")
    return inside[len(inside) // 2]


def gate_pin(t: Template, cell: Cell, name: str, track: int, x: int,
             top: int | None = None) -> tuple[int, int]:
    """li1 pin centred on a track over a gate contact at x in the band; returns its y extent."""
    r = half(t.rules.licon_size)
    y = t.gate_contact_y
    end = t.rules.li1_licon_end
    left, right = track_span(t, track, x)
    high = y + r + end if top is None else max(top, y + r + end)
    bottom, top = pin_span(t, y, y - r - end, high)
    cell.add(L.LI1, left, bottom, right, top)
    cell.add(L.LI1_PIN, left, bottom, right, top)
    cell.label(name, L.LI1_LABEL, track, label_y(t, bottom, top))
    return bottom, top


# ---- tracks ----------------------------------------------------------------

def track_from(t: Template, x: int) -> int:
    """First vertical track at or right of x."""
    offset, pitch = t.grid.vertical_track_offset, t.grid.vertical_track_pitch
    return t.track_x(max(0, -(-(x - offset) // pitch)))
