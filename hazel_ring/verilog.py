# ----------------------------------------------------------------------------
# verilog.py  Verilog models of the cells from their truth tables
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import sys

from . import liberty_reader, truth

POINT    = 3                                    # fourth transition and load of the kit grid
SUPPLIES = (("VGND", 0), ("VNB", 0), ("VPB", 1), ("VPWR", 1))
SIGNS    = {"positive_unate": "+", "negative_unate": "-"}
WHEN     = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|([!&|*+()]))")
COMMAND  = "python -m hazel_ring.verilog"


class VerilogError(Exception):
    pass


# ----------------------------------------------------------------------------
# Timing paths
# ----------------------------------------------------------------------------

def paths(logic: truth.Logic, cell: liberty_reader.Group, point) -> list[str]:
    """One specify path per timing group of the cell, with its delays at point."""
    lines = []
    for output in logic.outputs:
        pin = cell.named("pin", output)
        if pin is None:
            raise VerilogError(f"{cell.where()}: cell {logic.name}: no pin {output}")
        timings = pin.subgroups("timing")
        for group in timings:
            where = f"{group.where()}: cell {logic.name}: pin {output}"
            related = group.attributes.get("related_pin")
            kind = group.attributes.get("timing_type", "combinational")
            if related not in logic.inputs:
                raise VerilogError(f"{where}: related_pin {related} is not an input")
            if kind != "combinational":
                raise VerilogError(f"{where}: timing_type {kind} is not combinational")
        for name in logic.inputs:
            groups = [group for group in timings if group.attributes["related_pin"] == name]
            lines += _input_paths(logic, pin, name, groups, point)
    return lines


def _input_paths(logic, pin, name, groups, point):
    output = pin.args[0]
    arc = f"cell {logic.name}: pin {output}: arc {name} -> {output}"
    others = [other for other in logic.inputs if other != name]
    expected = {}
    for moved, state, sense in logic.timed_arcs(name):
        if moved == output:
            expected.setdefault(sense, set()).add(tuple(state[other] for other in others))

    lines, covered = [], {sense: set() for sense in expected}
    for group in groups:
        sense = group.attributes.get("timing_sense")
        if sense not in expected:
            raise VerilogError(f"{group.where()}: {arc}: timing_sense {sense} "
                               f"is not in the truth table")
        text = group.attributes.get("when")
        if text is not None:
            condition, states = _when(text, group, arc, others)
            if not states <= expected[sense]:
                raise VerilogError(f"{group.where()}: {arc}: when {text!r} allows "
                                   f"states that are not {sense}")
        else:
            states = expected[sense]
            condition = _cover(states, others) if len(expected) > 1 else None
        if states & covered[sense]:
            raise VerilogError(f"{group.where()}: {arc}: second {sense} timing group "
                               f"for the same states")
        covered[sense] |= states

        rise = _delay(group, "cell_rise", arc, point)
        fall = _delay(group, "cell_fall", arc, point)
        path = f"({name} {SIGNS[sense]}=> {output}) = ({rise!r}, {fall!r});"
        lines.append(path if condition is None else f"if ({condition}) {path}")

    for sense, states in expected.items():
        missing = sorted(states - covered[sense])
        if not covered[sense]:
            raise VerilogError(f"{pin.where()}: {arc}: no {sense} timing group")
        if missing:
            shown = ", ".join(" ".join(f"{other}={level}" for other, level in zip(others, state))
                              for state in missing)
            raise VerilogError(f"{pin.where()}: {arc}: no {sense} timing group "
                               f"for side states {shown}")
    return lines


def _cover(states, others):
    minterms = [int("".join(map(str, state)), 2) for state in states]
    return truth.render(truth.minimal_cover(minterms, len(others)), others, "verilog")


def _when(text, group, arc, others):
    """The Verilog condition of a `when` and the side states in which it holds.

    Exclusive or is refused because Liberty binds it tighter than AND and Verilog
    does not.
    """
    position, verilog, python = 0, [], []
    while position < len(text.rstrip()):
        match = WHEN.match(text, position)
        if not match or (match.group(1) and match.group(1) not in others):
            raise VerilogError(f"{group.where()}: {arc}: when {text!r} is not a "
                               f"condition on {' '.join(others)}")
        pin, mark = match.groups()
        verilog.append(pin or {"*": "&", "+": "|"}.get(mark, mark))
        python.append(f"level[{others.index(pin)}]" if pin else
                      {"!": "~", "*": "&", "+": "|"}.get(mark, mark))
        position = match.end()

    # Python's ~ & | bind in Verilog's order, and bit 0 carries the logic value.
    states = set()
    for index in range(2 ** len(others)):
        state = tuple(index >> shift & 1 for shift in reversed(range(len(others))))
        try:
            value = eval(" ".join(python), {"__builtins__": {}}, {"level": state})
        except SyntaxError:
            raise VerilogError(f"{group.where()}: {arc}: when {text!r} is garbled") from None
        if value & 1:
            states.add(state)
    return "".join(verilog), states


def _delay(group, kind, arc, point):
    tables = group.subgroups(kind)
    if len(tables) != 1:
        raise VerilogError(f"{group.where()}: {arc}: "
                           f"{'no' if not tables else 'more than one'} {kind}")
    rows = liberty_reader.table(tables[0])
    found = []
    for axis, value in zip(("index_1", "index_2"), point):
        numbers = liberty_reader.axis(tables[0], axis)
        found += [k for k, number in enumerate(numbers) if abs(number - value) <= 1e-5 * value]
    if len(found) != 2:
        raise VerilogError(f"{tables[0].where()}: {arc}: {kind} has no entry at "
                           f"{point[0]:g} ns and {point[1]:g} pF")
    return rows[found[0]][found[1]]


def kit_point(library, logic) -> tuple[float, float]:
    """The fourth slew and load of the kit counterpart's grid."""
    slews, loads = liberty_reader.grid(library, logic.kit)
    if len(slews) <= POINT or len(loads) <= POINT:
        raise VerilogError(f"{library.where()}: {logic.kit} has a grid of {len(slews)}x"
                           f"{len(loads)}, 4x4 at least is needed")
    return slews[POINT], loads[POINT]


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------

def model(logic: truth.Logic, cell: liberty_reader.Group, truth_path, lib_path, point) -> str:
    ports = logic.inputs + logic.outputs
    supplies = [name for name, _ in SUPPLIES]
    lines = [
        "// " + "-" * 76,
        f"// {logic.name}.v  Behavioural model of {logic.name}",
        "// " + "-" * 76,
        f"// Generated by `{COMMAND}` from {truth_path} and {lib_path}; do not edit.",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {logic.name} (",
        *[f"    {port}," for port in ports[:-1]],
        f"    {ports[-1]}",
        "`ifdef USE_POWER_PINS",
        "    ,",
        *[f"    {name}," for name in supplies[:-1]],
        f"    {supplies[-1]}",
        "`endif",
        ");",
        "",
        "    // Ports",
        *[f"    input  wire {name};" for name in logic.inputs],
        *[f"    output wire {name};" for name in logic.outputs],
        "`ifdef USE_POWER_PINS",
        *[f"    input  wire {name};" for name in supplies],
        "`else",
        *[f"    supply{level} {name};" for name, level in SUPPLIES],
        "`endif",
        "",
        "    // Logic",
        *[f"    assign {name} = {logic.function(name, 'verilog')};" for name in logic.outputs],
        "",
        "    // Delays (rise, fall) in ns",
        "    specify",
        *[f"        {path}" for path in paths(logic, cell, point)],
        "    endspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def models(truth_path, lib_path, names, points) -> dict[str, str]:
    """The model of each cell, its delays at that cell's (slew, load) in points."""
    logics = truth.read(truth_path)
    library = liberty_reader.read(lib_path)
    unit = library.attributes.get("time_unit")
    if unit != "1ns":
        raise VerilogError(f"{library.where()}: time_unit is {unit}, 1ns is needed")

    texts = {}
    for name in names:
        if name not in logics:
            raise VerilogError(f"{truth_path}: no cell {name}")
        cell = library.named("cell", name)
        if cell is None:
            raise VerilogError(f"{lib_path}: no cell group for {name}")
        texts[name] = model(logics[name], cell, truth_path, lib_path, points[name])
    return texts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--truth", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit-lib", required=True,
                        help="the kit's Liberty at the typical corner, for the delay point")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        logics = truth.read(args.truth)
        kit = liberty_reader.read(args.kit_lib)
        points = {name: kit_point(kit, logics[name]) for name in args.cells if name in logics}
        texts = models(args.truth, args.lib, args.cells, points)
    except (VerilogError, liberty_reader.LibertyError, truth.TruthError, OSError) as error:
        sys.exit(f"verilog: {error}")

    os.makedirs(args.out, exist_ok=True)
    for name, text in texts.items():
        with open(os.path.join(args.out, f"{name}.v"), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
