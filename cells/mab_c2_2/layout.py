# ----------------------------------------------------------------------------
# layout.py   mab_c2_2, weak-feedback Muller C-element
# ----------------------------------------------------------------------------

from mabrik import layers as L
from mabrik.muller import Core
from mabrik.devices import label_y, licon_column, sized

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
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    n_fingers, p_fingers = size["output_nfet_fingers"], size["output_pfet_fingers"]
    if not 1 <= p_fingers <= n_fingers <= 2:
        raise ValueError(f"{NAME}: the output inverter takes one or two nfet fingers and "
                         f"no more pfet fingers than nfet fingers")
    core = Core(t, NAME, size["stack_nfet_width"], size["stack_pfet_width"])
    r, step, gate, li_end, li_rail = core.r, core.step, core.gate, core.li_end, core.li_rail

    # ---- output inverter ---------------------------------------------------

    # A second finger mirrors the first about the output column.
    output = core.drain
    gate_far = output + step
    source_far = output + 2 * step
    n_outer = source_far if n_fingers == 2 else output
    p_outer = source_far if p_fingers == 2 else output
    cell, pad = core.start(n_outer, p_outer, [core.gate_n])

    # qn strap
    strap_end = core.gate_n
    if n_fingers == 2:
        # an nfet-only finger ends in the band, on the strap from its gate contact
        far_top = core.p_top + core.cap if p_fingers == 2 else pad[3]
        cell.add(L.POLY, gate_far - gate, core.n_bottom - core.cap, gate_far + gate, far_top)
        strap_end = gate_far
    cell.add(L.POLY, pad[0], pad[1], strap_end + gate, pad[3])

    core.keeper_gate(cell)
    core.inputs(cell)

    # the far sources of a second finger
    if n_fingers == 2:
        _, high = licon_column(t, cell, source_far, core.n_first, core.n_last)
        cell.add(L.LI1, source_far - r, -li_rail, source_far + r, high + li_end)
    if p_fingers == 2:
        low, _ = licon_column(t, cell, source_far, core.p_first, core.p_last)
        cell.add(L.LI1, source_far - r, low - li_end, source_far + r, core.height + li_rail)

    core.state_node(cell)

    # ---- output ------------------------------------------------------------

    low, _ = licon_column(t, cell, output, max(core.n_first, core.clear), core.n_last)
    _, high = licon_column(t, cell, output, core.p_first,
                           min(core.p_last, core.height - core.clear))
    cell.add(L.LI1, output - r, low - li_end, output + r, high + li_end)
    cell.add(L.LI1_PIN, output - r, low - li_end, output + r, high + li_end)
    cell.label("Q", L.LI1_LABEL, output, label_y(t, low, high))
    core.feedback(cell, output)
    return cell
