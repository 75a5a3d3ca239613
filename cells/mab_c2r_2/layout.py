# ----------------------------------------------------------------------------
# layout.py   mab_c2r_2, resettable weak-feedback Muller C-element
# ----------------------------------------------------------------------------

from mabrik import layers as L
from mabrik.muller import Core
from mabrik.devices import gate_contact, label_y, licon_column, sized, track_from, track_span

NAME = "mab_c2r_2"

# widths of the series devices of the input stacks in nm
SIZES = {"stack_nfet_width": 1005, "stack_pfet_width": 2000}


def build(t, **sizes):
    size = sized(SIZES, sizes)
    core = Core(t, NAME, size["stack_nfet_width"], size["stack_pfet_width"])
    rules = t.rules
    r, step, gate, li_end, li_rail = core.r, core.step, core.gate, core.li_end, core.li_rail

    # ---- output NOR --------------------------------------------------------

    # The NOR of qn and R: both nfets drain into the middle column, where the
    # series pfets meet over uncontacted diffusion, and the R pfet drains into
    # the last column, whose nfet side returns to VGND.
    middle = core.drain
    gate_r = middle + step
    output = gate_r + step
    output_track = track_from(t, output)
    cell, pad = core.start(output, output, [core.gate_n, gate_r])

    # qn and R straps
    cell.add(L.POLY, pad[0], pad[1], core.gate_n + gate, pad[3])
    pad = gate_contact(t, cell, output, core.y_gate)
    cell.add(L.POLY, gate_r - gate, pad[1], pad[2], pad[3])

    core.keeper_gate(cell)
    [(r_bottom, r_top)] = core.inputs(cell, ("R", output_track, output))

    # R nfet source
    _, high = licon_column(t, cell, output, core.n_first, r_bottom - core.stop)
    cell.add(L.LI1, output - r, -li_rail, output + r, high + li_end)

    core.state_node(cell)

    # ---- output ------------------------------------------------------------

    # Q leaves the nfet drains in the middle column, crosses the band and
    # turns over the R gate to the pfet drain, above the R pin.
    low, _ = licon_column(t, cell, middle, max(core.n_first, core.clear), core.n_last)
    turn_bottom = r_top + rules.li1_spacing
    turn_top = turn_bottom + rules.li1_width
    cell.add(L.LI1, middle - r, low - li_end, middle + r, turn_top)

    pin_left, pin_right = track_span(t, output_track, output)
    cell.add(L.LI1, middle - r, turn_bottom, pin_right, turn_top)
    _, high = licon_column(t, cell, output, max(core.p_first, turn_bottom + li_end),
                           min(core.p_last, core.height - core.clear))
    cell.add(L.LI1, pin_left, turn_bottom, pin_right, high + li_end)
    cell.add(L.LI1_PIN, pin_left, turn_bottom, pin_right, high + li_end)
    cell.label("Q", L.LI1_LABEL, output_track, label_y(t, turn_bottom, high + li_end))
    core.feedback(cell, middle)
    return cell
