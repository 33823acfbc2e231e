# ----------------------------------------------------------------------------
# liberty.py  Liberty library of the characterised cells
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

from . import truth
from .corners import CornerError, corners
from .charz.tables import TableError, mean, slowest

COMMAND = "python -m hazel_ring.liberty"
HEIGHT  = 2.72            # um, row height
MAX_TRANSITION = 1.5      # ns, the kit's default


class LibertyWriteError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def lef_width(path, cell) -> float:
    text = Path(path).read_text(encoding="utf-8")
    found = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not found:
        raise LibertyWriteError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.MULTILINE)
    if not size:
        raise LibertyWriteError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if abs(height - HEIGHT) > 1e-6:
        raise LibertyWriteError(f"{path}: {cell} is {height} um tall, not {HEIGHT}")
    return width


def load_result(path, cell, corner):
    try:
        result = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyWriteError(f"{cell} at {corner}: no characterisation ({error})") from None
    if result.get("cell") != cell or result.get("corner") != corner:
        raise LibertyWriteError(f"{path}: holds {result.get('cell')} at {result.get('corner')}")
    return result


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def numbers(values) -> str:
    return ", ".join(f"{value:.7g}" for value in values)


def table(kind, template, index_1, index_2, rows, indent):
    pad = " " * indent
    body = [f'{pad}{kind} ("{template}") {{',
            f'{pad}    index_1("{numbers(index_1)}");',
            f'{pad}    index_2("{numbers(index_2)}");']
    lines = [f'"{numbers(row)}"' for row in rows]
    body.append(f"{pad}    values(" + (", \\\n" + pad + "           ").join(lines) + ");")
    body.append(f"{pad}}}")
    return body


def cell_group(logic, result, area):
    slews, loads = result["index_1"], result["index_2"]
    template = f"del_1_{len(slews)}_{len(loads)}"
    power = f"power_{len(slews)}_{len(loads)}"
    vectors = logic.vectors()
    leakage = result["leakage_nw"]
    lines = [f'    cell ("{logic.name}") {{',
             f"        area : {area:.4f};"]

    for vector in vectors:
        key = "".join(map(str, vector))
        when = "&".join(("" if bit else "!") + pin for bit, pin in zip(vector, logic.inputs))
        lines += ["        leakage_power () {",
                  f'            when : "{when}";',
                  f"            value : {leakage[key]:.7g};",
                  "        }"]
    lines.append(f"        cell_leakage_power : "
                 f"{sum(leakage[''.join(map(str, v))] for v in vectors) / len(vectors):.7g};")

    for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"),
                       ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";',
                  "        }"]

    for pin in logic.inputs:
        capacitance = result["capacitance_pf"][pin]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  f"            capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.7g};",
                  f"            rise_capacitance : {capacitance['rise']:.7g};",
                  f"            fall_capacitance : {capacitance['fall']:.7g};",
                  f"            max_transition : {MAX_TRANSITION};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";',
                  "        }"]

    for output in logic.outputs:
        lines += [f'        pin ("{output}") {{',
                  '            direction : "output";',
                  f'            function : "{logic.function(output)}";',
                  f"            max_capacitance : {max(loads):.7g};",
                  f"            max_transition : {MAX_TRANSITION};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";']
        for pin in logic.inputs:
            arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
            if not arcs:
                continue
            lines += ["            internal_power () {",
                      f'                related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", power, slews, loads,
                               mean(arcs, f"{edge}_power"), 16)
            lines.append("            }")
            for sense in ("positive_unate", "negative_unate"):
                states = [arc for arc in arcs if arc["sense"] == sense]
                if not states:
                    continue
                lines += ["            timing () {",
                          f'                related_pin : "{pin}";',
                          f'                timing_sense : "{sense}";',
                          '                timing_type : "combinational";']
                when = timed_states(logic, pin, output, sense, states)
                if when is not None:
                    lines += [f'                when : "{when}";',
                              f'                sdf_cond : "{when}";']
                for edge in ("rise", "fall"):
                    delay, slew = slowest(states, edge)
                    lines += table(f"cell_{edge}", template, slews, loads, delay, 16)
                    lines += table(f"{edge}_transition", template, slews, loads, slew, 16)
                lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def timed_states(logic, pin, output, sense, arcs):
    """The `when` of a timing group whose arcs leave out side states of
    reduced swing, or None where they hold every state of the sense."""
    others = [name for name in logic.inputs if name != pin]
    every = [state for moved, state, found in logic.arcs(pin) if moved == output and found == sense]
    kept = [arc["state"] for arc in arcs]
    if len(kept) == len(every):
        return None
    minterms = [int("".join(str(state[name]) for name in others), 2) for state in kept]
    terms = truth.minimal_cover(minterms, len(others))
    products = ["&".join(("!" if bit == "0" else "") + name
                         for bit, name in zip(term, others) if bit != "-") for term in terms]
    return products[0] if len(products) == 1 else " | ".join(f"({p})" for p in products)


def library(name, corner, cells, templates):
    lines = [
        f"/* Generated by `{COMMAND}` from the characteriser's results; do not edit. */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
        "    nom_process : 1;",
        f"    nom_voltage : {corner['vdd']};",
        f"    nom_temperature : {corner['temp']};",
        f'    default_operating_conditions : "{corner["name"]}";',
        f'    operating_conditions ("{corner["name"]}") {{',
        "        process : 1;",
        f"        voltage : {corner['vdd']};",
        f"        temperature : {corner['temp']};",
        "    }",
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        f'    voltage_map ("VPB", {corner["vdd"]});',
        f'    voltage_map ("VPWR", {corner["vdd"]});',
        "    default_max_transition : 1.5;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_inout_pin_cap : 0;",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
    ]
    for rows, columns in sorted(templates):
        lines += [f'    lu_table_template ("del_1_{rows}_{columns}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ("{", ".join(str(i + 1) for i in range(rows))}");',
                  f'        index_2 ("{", ".join(str(i + 1) for i in range(columns))}");',
                  "    }",
                  f'    power_lut_template ("power_{rows}_{columns}") {{',
                  '        variable_1 : "input_transition_time";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ("{", ".join(str(i + 1) for i in range(rows))}");',
                  f'        index_2 ("{", ".join(str(i + 1) for i in range(columns))}");',
                  "    }"]
    for cell in cells:
        lines += cell
    lines += ["}", ""]
    return "\n".join(lines)


def write(name, corner, names, logic, results_dir, widths, out):
    cells, templates = [], set()
    for cell in names:
        if cell not in logic:
            raise LibertyWriteError(f"no truth-table entry for {cell}")
        result = load_result(Path(results_dir) / cell / corner["name"] / "result.json",
                             cell, corner["name"])
        if abs(result["vdd"] - corner["vdd"]) > 1e-9 or result["temp"] != corner["temp"]:
            raise LibertyWriteError(f"{cell} at {corner['name']}: characterised at "
                                    f"{result['vdd']} V and {result['temp']} C")
        templates.add((len(result["index_1"]), len(result["index_2"])))
        try:
            cells.append(cell_group(logic[cell], result, widths[cell] * HEIGHT))
        except TableError as error:
            raise LibertyWriteError(f"{cell} at {corner['name']}: {error}") from None
    text = library(name, corner, cells, templates)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text, encoding="utf-8")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--name", default="hazel_ring")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--results", default="build/charz")
    parser.add_argument("--lef", default="build/lef/{cell}.lef",
                        help="LEF of each cell, for its area")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    try:
        logic = truth.read(args.truth)
        known = corners()
        widths = {cell: lef_width(os.path.expandvars(args.lef.format(cell=cell)), cell)
                  for cell in args.cells}
        for corner in args.corner or list(known):
            if corner not in known:
                raise LibertyWriteError(f"unknown corner {corner}")
            name = f"{args.name}__{corner}"
            write(name, known[corner], args.cells, logic, args.results, widths,
                  Path(args.out) / f"{name}.lib")
    except (LibertyWriteError, CornerError, truth.TruthError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
