# ----------------------------------------------------------------------------
# beside.py  A cell beside its kit counterpart from two characterisations
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import levels
from .liberty import LibertyWriteError, lef_width
from .liberty_reader import bilinear

SLEW = 0.1          # ns
LOAD = 0.0088       # pF
SITE = 0.46         # um

KINDS = ("cell_rise", "cell_fall", "rise_power", "fall_power", "rise_load_energy",
         "fall_load_energy")

SWING_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
OUTPUTS       = ("COUT", "SUM")
RAILS         = "0 / VDD"


class BesideError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_result(path) -> dict:
    """A characteriser's result.json, with every field that the table uses."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise BesideError(f"{path}: {error.strerror or error}") from error
    except json.JSONDecodeError as error:
        raise BesideError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(result, dict):
        raise BesideError(f"{path}: not a characterisation result")
    for key in ("cell", "corner", "index_1", "index_2", "leakage_nw", "capacitance_pf", "arcs"):
        if key not in result:
            raise BesideError(f"{path}: no {key}")
    rows, columns = len(result["index_1"]), len(result["index_2"])
    if not result["arcs"]:
        raise BesideError(f"{path}: no arcs")
    for arc in result["arcs"]:
        if not isinstance(arc.get("state"), dict) or "pin" not in arc or "output" not in arc:
            raise BesideError(f"{path}: an arc without its pin, output or state ({arc.get('pin')} "
                              f"to {arc.get('output')})")
        for kind in KINDS:
            table = arc.get(kind)
            if (not isinstance(table, list) or len(table) != rows
                    or any(not isinstance(row, list) or len(row) != columns for row in table)):
                raise BesideError(f"{path}: arc {arc.get('pin')} to {arc.get('output')} "
                                  f"has no {rows} x {columns} table {kind}")
    if not result["leakage_nw"] or not result["capacitance_pf"]:
        raise BesideError(f"{path}: no leakage or no pin capacitance")
    result["path"] = str(path)
    return result


def read_swing(path, bench, corners=SWING_CORNERS, outputs=OUTPUTS) -> dict:
    """(output, corner) -> (highest low, lowest high) in volts from signoff's
    values.csv, by the reader of the logic levels."""
    try:
        found = levels.measured(path, bench, outputs, corners)
    except levels.LevelsError as error:
        raise BesideError(str(error)) from None
    return {(output, corner): (found[output, "low", corner], found[output, "high", corner])
            for corner in corners for output in outputs}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def at(result, table, slew, load) -> float:
    index_1, index_2 = result["index_1"], result["index_2"]
    for value, index, name in ((slew, index_1, "slew"), (load, index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise BesideError(f"{result['path']}: {name} {value} lies outside the tables")
    return bilinear(index_1, index_2, table, slew, load)


def figures(result, width, slew=SLEW, load=LOAD) -> dict:
    """Width, worst delay with its arc, energy per output transition, the
    largest input capacitance and the mean leakage of one result.

    The energy of an output edge is the supply's, the load's charge included,
    so a rise costs its internal energy and C V^2 and a fall its internal
    energy alone; the figure is the mean over every arc and both edges.
    """
    worst = None
    energies = []
    for arc in result["arcs"]:
        for edge in ("rise", "fall"):
            delay = at(result, arc[f"cell_{edge}"], slew, load) * 1e3
            where = f"{arc['pin']} to {arc['output']} {edge} ({conditions(arc)})"
            if worst is None or delay > worst[0]:
                worst = (delay, where)
            energies.append((at(result, arc[f"{edge}_power"], slew, load)
                             + at(result, arc[f"{edge}_load_energy"], slew, load)) * 1e3)
    capacitance = max((c["rise"] + c["fall"]) / 2 for c in result["capacitance_pf"].values())
    leakage = result["leakage_nw"].values()
    return {
        "cell": result["cell"],
        "width_um": width,
        "sites": round(width / SITE),
        "worst_delay_ps": worst[0],
        "worst_arc": worst[1],
        "energy_fj": sum(energies) / len(energies),
        "input_capacitance_ff": capacitance * 1e3,
        "leakage_pw": sum(leakage) / len(leakage) * 1e3,
    }


def conditions(arc) -> str:
    return " ".join(f"{pin}={value}" for pin, value in sorted(arc["state"].items()))


def coverage(result, kit) -> str:
    """The arcs that the delay and energy are taken over: all of them when the
    cell times every arc of the kit cell, else each one by name."""
    def key(arc):
        return arc["pin"], arc["output"], conditions(arc)

    arcs = result["arcs"]
    if {key(arc) for arc in arcs} >= {key(arc) for arc in kit["arcs"]}:
        return f"all {len(arcs)} arc{'s' if len(arcs) != 1 else ''}"
    names = [f"{arc['pin']} to {arc['output']} ({conditions(arc)})" for arc in arcs]
    if len(names) == 1:
        return f"{names[0]} only"
    return f"{', '.join(names[:-1])} and {names[-1]} only"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

COLUMNS = (
    # heading                         key                     format
    ("cell",                          "cell",                 "{}"),
    ("width (um)",                    "width_um",             "{:.2f}"),
    ("sites",                         "sites",                "{}"),
    ("worst delay (ps)",              "worst_delay_ps",       "{:.1f}"),
    ("worst arc",                     "worst_arc",            "{}"),
    ("energy per transition (fJ)",    "energy_fj",            "{:.2f}"),
    ("input capacitance (fF)",        "input_capacitance_ff", "{:.3f}"),
    ("leakage (pW)",                  "leakage_pw",           "{:.2f}"),
)


def table(rows, command) -> str:
    lines = [f".. generated by {command}; do not edit", "", ".. list-table::",
             "   :header-rows: 1", ""]
    for index, (heading, _, _) in enumerate(COLUMNS):
        lines.append(f"   {'*' if index == 0 else ' '} - {heading}")
    for row in rows:
        for index, (_, key, form) in enumerate(COLUMNS):
            lines.append(f"   {'*' if index == 0 else ' '} - {form.format(row[key])}")
    return "\n".join(lines) + "\n"


# rows of the swing table
FIGURES = COLUMNS[1:6] + (("delay and energy over", "coverage", "{}"),) + COLUMNS[6:]


def swing_table(rows, swing, command) -> str:
    """One column per cell, the first cell's swing as read and the others at
    the rails."""
    lines = [f".. generated by {command}; do not edit", "", ".. list-table::",
             "   :header-rows: 1", "", "   * - parameter"]
    lines += [f"     - {row['cell']}" for row in rows]
    for heading, key, form in FIGURES:
        lines.append(f"   * - {heading}")
        lines += [f"     - {form.format(row[key])}" for row in rows]
    for corner in SWING_CORNERS:
        for output in OUTPUTS:
            low, high = swing[output, corner]
            lines.append(f"   * - {output} highest low / lowest high at {corner} (V)")
            lines.append(f"     - {low:.3f} / {high:.3f}")
            lines += [f"     - {RAILS}"] * (len(rows) - 1)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.beside")
    parser.add_argument("cell")
    parser.add_argument("kit")
    parser.add_argument("--result", required=True, help="the cell's result.json")
    parser.add_argument("--kit-result", required=True, help="the kit cell's result.json")
    parser.add_argument("--lef", required=True, help="the cell's LEF")
    parser.add_argument("--kit-lef", required=True, help="the kit's LEF")
    parser.add_argument("--peer", help="a third cell, placed after the kit's")
    parser.add_argument("--peer-result", help="the third cell's result.json")
    parser.add_argument("--peer-lef", help="the third cell's LEF")
    parser.add_argument("--swing", help="signoff's values.csv with the cell's swing rows")
    parser.add_argument("--bench", help="the swing bench whose _v rows are read (swing_axa3)")
    parser.add_argument("--out", help="RST table; standard output by default")
    args = parser.parse_args(argv)
    if args.peer and not (args.peer_result and args.peer_lef):
        parser.error("--peer needs --peer-result and --peer-lef")
    if bool(args.swing) != bool(args.bench):
        parser.error("--swing and --bench go together")

    cells = [args.cell, args.kit]
    paths = [args.result, args.kit_result]
    lefs = [args.lef, args.kit_lef]
    if args.peer:
        cells.append(args.peer)
        paths.append(args.peer_result)
        lefs.append(args.peer_lef)

    try:
        results = [read_result(path) for path in paths]
        for cell, result in zip(cells, results):
            if result["cell"] != cell:
                raise BesideError(f"{result['path']}: a result of {result['cell']}, not of {cell}")
        for path, result in zip(paths[1:], results[1:]):
            if result["corner"] != results[0]["corner"]:
                raise BesideError(f"{args.result} is at {results[0]['corner']} and "
                                  f"{path} at {result['corner']}")
        rows = [figures(result, lef_width(lef, cell))
                for cell, result, lef in zip(cells, results, lefs)]
        swing = read_swing(args.swing, args.bench) if args.swing else None
    except (BesideError, LibertyWriteError, OSError) as error:
        print(f"beside: {error}", file=sys.stderr)
        return 1

    command = (f"python -m hazel_ring.beside {' '.join(cells)} "
               f"at {SLEW} ns and {LOAD * 1e3} fF")
    if swing is None:
        text = table(rows, command)
    else:
        for row, result in zip(rows, results):
            row["coverage"] = coverage(result, results[1])
        text = swing_table(rows, swing, f"{command}, swing from {args.swing}")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
