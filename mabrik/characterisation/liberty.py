# ----------------------------------------------------------------------------
# liberty.py   Liberty writer of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from mabrik.base import template
from mabrik.characterisation import method
from mabrik.characterisation.function import Function
from mabrik.characterisation.method import CharacterizeError, Corner, Figures
from mabrik.layout import cells

MAX_TRANSITION_NS = 1.5
POWER_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
              ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


def number(value: float) -> str:
    return f"{value:.7g}"


def area(cell: str, rules: template.Template | None = None) -> float:
    """Area in um2 inside the boundary that the cell's layout source draws."""
    try:
        boundary = cells.build(cell, rules or template.load()).boundary
    except (FileNotFoundError, ValueError, template.TemplateError) as error:
        raise CharacterizeError(f"no layout of {cell}: {error}") from None
    if boundary is None:
        raise CharacterizeError(f"the layout of {cell} draws no boundary")
    left, bottom, right, top = boundary
    return (right - left) * (top - bottom) / 1e6


def name(corner: Corner) -> str:
    return Path(corner.lib).stem


# ---- groups ----------------------------------------------------------------

def table(kind: str, values: list[list[float]], slews: list[float], loads: list[float],
          indent: str) -> list[str]:
    template = "power_7x7" if kind.endswith("power") else "delay_7x7"
    rows = ", \\\n".join(f'{indent}        "{", ".join(number(v) for v in row)}"' for row in values)
    return [f'{indent}{kind} ("{template}") {{',
            f'{indent}    index_1 ("{", ".join(number(s) for s in slews)}");',
            f'{indent}    index_2 ("{", ".join(number(c) for c in loads)}");',
            f'{indent}    values ( \\', f"{rows});", f"{indent}}}"]


def power_pins() -> list[str]:
    lines = []
    for pin, kind, bias in POWER_PINS:
        lines.append(f'        pg_pin ("{pin}") {{')
        lines.append(f'            pg_type : "{kind}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append(f'            voltage_name : "{pin}";')
        lines.append("        }")
    return lines


def arc_when(fn: Function, pin: str, output: str, sense: str, edge: str | None = None) -> str | None:
    for arc in fn.arcs():
        if (arc.pin, arc.output, arc.sense, arc.edge) == (pin, output, sense, edge):
            return arc.when
    raise CharacterizeError(f"{fn.cell}: no {sense} arc from {pin} to {output} "
                            f"{edge or ''} in its function")


def arc_order(key: tuple) -> tuple:
    pin, output, sense, edge = key
    return (pin, output, sense, {None: 0, "rise": 1, "fall": 2}[edge])


def cell(fn: Function, figures: Figures, rules: template.Template | None = None) -> list[str]:
    if figures.cell != fn.cell:
        raise CharacterizeError(f"figures of {figures.cell} given for {fn.cell}")
    leakage = [power for _, power in figures.leakage]
    if not leakage:
        raise CharacterizeError(f"{fn.cell} has no leakage figures")
    lines = [f'    cell ("{fn.cell}") {{', f"        area : {number(area(fn.cell, rules))};",
             f"        cell_leakage_power : {number(sum(leakage) / len(leakage))};"]
    if fn.inputs or fn.sequential:
        for when, power in figures.leakage:
            lines += ["        leakage_power () {", f"            value : {number(power)};",
                      f'            when : "{when}";', "        }"]
    lines += power_pins()
    if fn.statetable is not None:
        table_rows = fn.statetable.liberty().replace("\n", "\n" + " " * 20)
        lines += [f'        statetable ("{" ".join(fn.statetable.inputs)}", '
                  f'"{fn.statetable.internal}") {{',
                  f'            table : "{table_rows}";', "        }"]
    for pin in fn.inputs:
        rise, fall = figures.capacitance[pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  f"            capacitance : {number((rise + fall) / 2)};",
                  f"            rise_capacitance : {number(rise)};",
                  f"            fall_capacitance : {number(fall)};",
                  f"            max_transition : {number(MAX_TRANSITION_NS)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";', "        }"]
    for output in fn.outputs:
        text = fn.functions[output]
        lines += [f'        pin ("{output}") {{', '            direction : "output";']
        # ABC takes a plain function naming an internal node for an unknown
        # variable, so a statetable output gives state_function instead.
        if fn.statetable is not None:
            lines += [f'            state_function : "{text}";',
                      f'            internal_node : "{fn.statetable.internal}";']
        else:
            lines.append(f'            function : "{text}";')
        if output in fn.max_capacitance:
            lines += [f"            max_capacitance : {number(fn.max_capacitance[output])};",
                      f"            max_transition : {number(MAX_TRANSITION_NS)};"]
        lines += ['            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
        for key in sorted(figures.arcs, key=arc_order):
            pin, to, sense, edge = key
            if to != output:
                continue
            arcs = figures.arcs[key]
            when = arc_when(fn, pin, output, sense, edge)
            condition = [f'                when : "{when}";', f'                sdf_cond : "{when}";'] \
                if when else []
            lines += ["            internal_power () {", f'                related_pin : "{pin}";',
                      *condition]
            for kind in ("rise_power", "fall_power"):
                if kind in arcs.power:
                    lines += table(kind, arcs.power[kind], arcs.slews, arcs.loads, " " * 16)
            lines.append("            }")
            lines += ["            timing () {", f'                related_pin : "{pin}";',
                      f'                timing_sense : "{sense}";',
                      '                timing_type : "combinational";', *condition]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if kind in arcs.delay:
                    lines += table(kind, arcs.delay[kind], arcs.slews, arcs.loads, " " * 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def reset_note(fn: Function, pin: str) -> list[str]:
    """Why the constraints of a reset pin are not given, sentence by sentence."""
    release = [a for a in fn.arcs() if a.pin == pin and a.start == fn.resets()[pin]]
    others = " or ".join(n for n in fn.inputs if n != pin)
    because = "".join(f", because a release when {a.when} {'raises' if a.edge == 'rise' else 'lowers'} "
                      f"{a.output} itself" for a in release)
    return [f"The recovery and removal of {pin} on {fn.cell} are not simulated.",
            f"An edge of {others} that switches the output after the release leaves the same "
            f"state whether it comes before or after the release{because}.",
            f"The least pulse width of {pin} is not simulated either, because it depends on the "
            f"load of the output, which drives the keeper, and a pulse-width constraint has no "
            f"load index."]


def header(title: str, fns: dict[str, Function]) -> list[str]:
    words = (f"{title}.lib, generated by the characteriser of mabrik (make views) from ngspice "
             f"runs on the netlists of signoff extract; do not edit.").split()
    for fn in fns.values():
        for pin in fn.resets():
            words += " ".join(reset_note(fn, pin)).split()
    lines, line = [], "/*"
    for word in words:
        if len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = "  "
        line += " " + word
    return lines + [line + " */"]


# ---- library ---------------------------------------------------------------

def library(corner: Corner, figures: list[Figures], fns: dict[str, Function]) -> str:
    title = name(corner)
    lines = header(title, fns) + [
        f'library ("{title}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "    nom_process : 1;",
        f"    nom_voltage : {number(corner.vdd)};",
        f"    nom_temperature : {number(corner.temp)};",
        f"    default_max_transition : {number(MAX_TRANSITION_NS)};",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
    ]
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : {method.DELAY_PCT};",
                  f"    output_threshold_pct_{edge} : {method.DELAY_PCT};",
                  f"    slew_lower_threshold_pct_{edge} : {method.SLEW_LOW_PCT};",
                  f"    slew_upper_threshold_pct_{edge} : {method.SLEW_HIGH_PCT};"]
    lines += [
        f"    slew_derate_from_library : {number(method.SLEW_DERATE)};",
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        "        process : 1;",
        f"        voltage : {number(corner.vdd)};",
        f"        temperature : {number(corner.temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        '    voltage_map ("VPWR", ' + number(corner.vdd) + ");",
        '    voltage_map ("VPB", ' + number(corner.vdd) + ");",
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        '    lu_table_template ("delay_7x7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    power_lut_template ("power_7x7") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]
    by_cell = {f.cell: f for f in figures}
    rules = template.load()
    for cell_name, fn in fns.items():
        if cell_name not in by_cell:
            raise CharacterizeError(f"no figures of {cell_name} at {corner.name}")
        lines += cell(fn, by_cell[cell_name], rules)
    lines += ["}", ""]
    return "\n".join(lines)
