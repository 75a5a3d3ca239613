# ----------------------------------------------------------------------------
# muller.py   stacks and keeper of the C-elements
# ----------------------------------------------------------------------------

from __future__ import annotations

from typing import Callable

from mabrik.layout import layers as L
from mabrik.layout.devices import (body_labels, contacted_pitch, first_contact_x, frame, gate_contact,
                            gate_pin, half, label_y, licon_column, npc_band, track_from,
                            trimmed)
from mabrik.layout.geometry import Cell
from mabrik.base.template import Template


class Core:
    """Input stacks into qn, the keeper and the qn gate contact of a C-element.

    The drawing comes in steps that the cell calls in turn, with its own output
    stage drawn in between, because the GDS keeps shapes in the order they are
    drawn.
    """

    def __init__(self, t: Template, name: str, stack_nfet_width: int, stack_pfet_width: int,
                 left: int | None = None):
        rules, devices = t.rules, t.devices
        keeper = t.keepers.values[name]
        if keeper["pfet_length"] != keeper["nfet_length"]:
            raise ValueError(f"{name}: keeper nfet and pfet must share one gate length")
        self.t, self.name = t, name

        # measures
        self.r = r = half(rules.licon_size)
        self.step = step = contacted_pitch(t)
        self.edge = edge = r + rules.licon_diff_enclosure
        self.gate = gate = half(devices.length)
        self.cap = rules.poly_endcap
        self.li_end = li_end = rules.li1_licon_end
        self.li_rail = li_rail = half(t.rails.li1_width)
        self.stop = rules.li1_spacing + li_end
        self.clear = li_rail + rules.li1_spacing + li_end
        self.height = t.row.height
        self.y_gate = y_gate = t.gate_contact_y
        pad_half = r + rules.licon_poly_enclosure

        # rows
        self.n_bottom, self.n_top = n_bottom, n_top = devices.diff_bottom, t.ndiff_top
        self.p_bottom, self.p_top = p_bottom, p_top = t.pdiff_bottom, devices.diff_top
        self.n_first = n_bottom + rules.licon_diff_end
        self.n_last = n_top - rules.licon_diff_end
        self.p_first = p_bottom + rules.licon_diff_end
        self.p_last = p_top - rules.licon_diff_end

        # the qn gate pad gets its li.5 end enclosure across the band
        self.band_bottom = y_gate - r - li_end
        self.band_top = y_gate + r + li_end

        # stack and keeper widths
        self.stack_n_top = n_bottom + stack_nfet_width
        self.stack_p_top = p_bottom + stack_pfet_width
        self.stack_n_last = self.stack_n_top - rules.licon_diff_end
        self.stack_p_last = self.stack_p_top - rules.licon_diff_end
        for kind, width, full in (("stack nfet", stack_nfet_width, n_top - n_bottom),
                                  ("stack pfet", stack_pfet_width, p_top - p_bottom)):
            try:
                trimmed(t, width, full, kind)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
        self.keeper_n_top = n_bottom + keeper["nfet_width"]
        self.keeper_p_top = p_bottom + keeper["pfet_width"]

        # The B contact sits in a widened gap between the stack gates, because the
        # state-node strap beside B crosses the gate band.
        self.source_stack = first_contact_x(t) if left is None else left
        self.gate_a = self.source_stack + step
        self.pad_b = track_from(t, self.gate_a + gate + rules.poly_spacing + pad_half)
        self.state = self.pad_b + 2 * r + rules.li1_spacing
        self.gate_b = self.state - step

        # Keeper poly keeps poly-to-diff spacing from the full-height state column.
        self.keeper_left = self.state + edge + rules.poly_diff_spacing
        self.keeper_right = self.keeper_left + keeper["nfet_length"]
        self.keeper_x = half(self.keeper_left + self.keeper_right)

        # The qn gate contact lies in the band beside the keeper poly, a strap
        # spacing away from the first drain column of the output stage.
        self.pad_n = self.keeper_right + rules.poly_spacing + pad_half
        self.drain = track_from(t, max(self.pad_n + 2 * r + rules.li1_spacing,
                                       self.keeper_right + rules.licon_gate_spacing + r
                                       + 2 * step))
        self.gate_n = self.drain - step
        self.source_output = self.gate_n - step

        # Keeper gate contact below the band, over the short keeper nfet, because
        # a poly contact may not sit under psdm (licon.9).
        y_keeper = self.keeper_n_top + rules.poly_licon_diff_spacing + r
        self.y_keeper = y_keeper + -y_keeper % t.grid.manufacturing

    # ---- frame, diffusion and gates ----------------------------------------

    def start(self, n_outer: int, p_outer: int,
              output_gates: list[int]) -> tuple[Cell, tuple[int, int, int, int]]:
        """The cell up to the qn gate contact; returns the cell and that contact's pad.

        The output stage diffusion runs from its source column to the outer
        contact columns given, and each of the output gates crosses both rows.
        """
        t, edge, gate, cap = self.t, self.edge, self.gate, self.cap
        n_bottom, n_top, p_bottom, p_top = self.n_bottom, self.n_top, self.p_bottom, self.p_top
        right = max(n_outer, p_outer) + edge + t.devices.diff_margin
        cell = frame(t, self.name, -(-right // t.site.width))
        body_labels(t, cell)

        # diffusion
        source_stack, state, source_output = self.source_stack, self.state, self.source_output
        cell.add(L.DIFF, source_stack - edge, n_bottom, state + edge, self.stack_n_top)
        cell.add(L.DIFF, source_stack - edge, p_bottom, state + edge, self.stack_p_top)
        cell.add(L.DIFF, state + edge, n_bottom, source_output - edge, self.keeper_n_top)
        cell.add(L.DIFF, state + edge, p_bottom, source_output - edge, self.keeper_p_top)
        cell.add(L.DIFF, source_output - edge, n_bottom, n_outer + edge, n_top)
        cell.add(L.DIFF, source_output - edge, p_bottom, p_outer + edge, p_top)

        # gates
        for x in (self.gate_a, self.gate_b):
            cell.add(L.POLY, x - gate, n_bottom - cap, x + gate, self.stack_p_top + cap)
        for x in output_gates:
            cell.add(L.POLY, x - gate, n_bottom - cap, x + gate, p_top + cap)

        # gate contacts in the band
        pad = gate_contact(t, cell, source_stack, self.y_gate)
        cell.add(L.POLY, pad[0], pad[1], self.gate_a + gate, pad[3])
        pad = gate_contact(t, cell, self.pad_b, self.y_gate)
        cell.add(L.POLY, pad[0], pad[1], self.gate_b + gate, pad[3])
        return cell, gate_contact(t, cell, self.pad_n, self.y_gate)

    # ---- keeper gate -------------------------------------------------------

    def keeper_gate(self, cell: Cell) -> None:
        t, x, y = self.t, self.keeper_x, self.y_keeper
        npc_band(t, cell)

        # the keeper npc reaches up into the band
        pad = gate_contact(t, cell, x, y)
        cell.add(L.POLY, self.keeper_left, self.n_bottom - self.cap, self.keeper_right,
                 max(self.keeper_p_top + self.cap, pad[3]))
        band = self.r + t.rules.npc_enclosure
        cell.add(L.NPC, x - band, y, x + band, self.y_gate)

    # ---- input pins and sources --------------------------------------------

    def inputs(self, cell: Cell, *gate_pins: tuple[str, int, int],
               grounded: bool = True) -> list[tuple[int, int]]:
        """Pins A and B and the source columns of the stacks and the output stage.

        Gate pins of the output stage, given as name, track and contact x, are
        drawn after A; returns their y extents. A stack that is not grounded
        continues left into a device that the cell draws itself.
        """
        t, r, li_end, li_rail, stop = self.t, self.r, self.li_end, self.li_rail, self.stop
        height = self.height
        pitch, offset = t.grid.vertical_track_pitch, t.grid.vertical_track_offset
        track = t.track_x(round((self.source_stack - offset) / pitch))
        a_bottom, a_top = gate_pin(t, cell, "A", track, self.source_stack)
        extents = [gate_pin(t, cell, *pin) for pin in gate_pins]

        # B runs over the uncontacted stack node, so it reaches several tracks
        pad_b = self.pad_b
        b_bottom = t.track_y(t.rails.free_tracks[0]) - r
        b_top = t.track_y(10) + r
        cell.add(L.LI1, pad_b - r, b_bottom, pad_b + r, b_top)
        cell.add(L.LI1_PIN, pad_b - r, b_bottom, pad_b + r, b_top)
        cell.label("B", L.LI1_LABEL, pad_b, label_y(t, b_bottom, b_top))

        # stack sources
        x = self.source_stack
        if grounded:
            _, high = licon_column(t, cell, x, self.n_first,
                                   min(a_bottom - stop, self.stack_n_last))
            cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)
        low, _ = licon_column(t, cell, x, a_top + stop, self.stack_p_last)
        cell.add(L.LI1, x - r, low - li_end, x + r, height + li_rail)

        # output sources
        x = self.source_output
        _, high = licon_column(t, cell, x, self.n_first, self.band_bottom - stop)
        cell.add(L.LI1, x - r, -li_rail, x + r, high + li_end)
        low, _ = licon_column(t, cell, x, max(self.p_first, self.band_top + stop), self.p_last)
        cell.add(L.LI1, x - r, low - li_end, x + r, height + li_rail)
        return extents

    # ---- state node --------------------------------------------------------

    def state_node(self, cell: Cell, reach: int | None = None) -> None:
        """The state column, strapped to the qn gate contact; reach extends it upwards."""
        t, r, li_end, x = self.t, self.r, self.li_end, self.state
        low, _ = licon_column(t, cell, x, max(self.n_first, self.clear), self.stack_n_last)
        _, high = licon_column(t, cell, x, self.p_first, self.stack_p_last)
        top = high + li_end if reach is None else max(high + li_end, reach)
        cell.add(L.LI1, x - r, low - li_end, x + r, top)
        cell.add(L.LI1, x - r, self.y_gate - r, self.pad_n + r, self.y_gate + r)
        cell.add(L.LI1, self.pad_n - r, self.band_bottom, self.pad_n + r, self.band_top)

    # ---- keeper feedback ---------------------------------------------------

    def feedback(self, cell: Cell, drain: int) -> None:
        """Ties the keeper gate to Q at a drain column of the output stage."""
        rules, r, li_end = self.t.rules, self.r, self.li_end
        x, y = self.keeper_x, self.y_keeper

        # Q reaches the keeper gate over met1, because the band is taken by the
        # state node on its way to the qn gate.
        cell.add(L.LI1, x - r - li_end, y - r, x + r + li_end, y + r)
        mcon = half(rules.mcon_size)
        for column in (x, drain):
            cell.add(L.MCON, column - mcon, y - mcon, column + mcon, y + mcon)
        side, end = rules.met1_mcon_enclosure, rules.met1_mcon_end
        cell.add(L.MET1, x - mcon - end, y - mcon - side, drain + mcon + end, y + mcon + side)


# ---- output inverter -------------------------------------------------------

def inverter_output(core: Core, n_fingers: int, p_fingers: int,
                    reset: Callable[[Cell], int] | None = None) -> Cell:
    """A C-element whose output inverter turns qn into Q.

    A second finger mirrors the first about the output column. A reset stage,
    where the cell has one, is drawn by the callback, whose stack then starts
    left of the source column of the input stacks. The callback returns the
    height that the state column must reach.
    """
    t, r, step, gate, li_end, li_rail = core.t, core.r, core.step, core.gate, core.li_end, core.li_rail
    if not 1 <= p_fingers <= n_fingers <= 2:
        raise ValueError(f"{core.name}: the output inverter takes one or two nfet fingers and "
                         f"no more pfet fingers than nfet fingers")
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
    reach = None if reset is None else reset(cell)
    core.inputs(cell, grounded=reset is None)

    # the far sources of a second finger
    if n_fingers == 2:
        _, high = licon_column(t, cell, source_far, core.n_first, core.n_last)
        cell.add(L.LI1, source_far - r, -li_rail, source_far + r, high + li_end)
    if p_fingers == 2:
        low, _ = licon_column(t, cell, source_far, core.p_first, core.p_last)
        cell.add(L.LI1, source_far - r, low - li_end, source_far + r, core.height + li_rail)

    core.state_node(cell, reach)

    # ---- output ------------------------------------------------------------

    low, _ = licon_column(t, cell, output, max(core.n_first, core.clear), core.n_last)
    _, high = licon_column(t, cell, output, core.p_first,
                           min(core.p_last, core.height - core.clear))
    cell.add(L.LI1, output - r, low - li_end, output + r, high + li_end)
    cell.add(L.LI1_PIN, output - r, low - li_end, output + r, high + li_end)
    cell.label("Q", L.LI1_LABEL, output, label_y(t, low, high))
    core.feedback(cell, output)
    return cell
