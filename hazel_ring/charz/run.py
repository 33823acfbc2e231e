# ----------------------------------------------------------------------------
# run.py  One cell at one corner through ngspice
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

from . import deck as decks
from .measure import MeasureError, parse
from .tables import added_points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power", "fall_power", "rise_load_energy", "fall_load_energy")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class CharzError(Exception):
    pass


def simulate(logic, netlist, models, corner, slews, loads, folder) -> dict:
    """Characterise on the kit grid, then once more on the points added at bends."""
    folder = Path(folder)
    first = run_deck(logic, netlist, models, corner, slews, loads, folder / "grid")
    new_slews, new_loads = added_points(first["arcs"], slews, loads)
    first["added"] = {"index_1": new_slews, "index_2": new_loads}
    if not new_slews and not new_loads:
        return first

    all_slews = sorted(set(slews) | set(new_slews))
    all_loads = sorted(set(loads) | set(new_loads))
    again = all_slews if new_loads else new_slews
    second = run_deck(logic, netlist, models, corner, again, all_loads, folder / "bends")
    return merge(first, second, all_slews, all_loads)


def merge(first, second, slews, loads) -> dict:
    """Tables on the joined index, each point from the later run where it has one."""
    later = {_key(arc): arc for arc in second["arcs"]}
    arcs = []
    for arc in first["arcs"]:
        if _key(arc) not in later:
            raise CharzError(f"{first['cell']} at {first['corner']}: the second run "
                             f"lacks the arc {_key(arc)}")
        joined = {name: arc[name] for name in ("pin", "output", "sense", "state")}
        for name in TABLES:
            joined[name] = [[_point(arc, later[_key(arc)], name, first, second, s, l)
                             for l in loads] for s in slews]
        arcs.append(joined)
    return dict(first, index_1=list(slews), index_2=list(loads), arcs=arcs)


def _key(arc):
    return (arc["pin"], arc["output"], arc["sense"], tuple(sorted(arc["state"].items())))


def _point(early, late, name, first, second, slew, load):
    for arc, result in ((late, second), (early, first)):
        if slew in result["index_1"] and load in result["index_2"]:
            return arc[name][result["index_1"].index(slew)][result["index_2"].index(load)]
    raise CharzError(f"{first['cell']} at {first['corner']}: no {name} at slew {slew} ns, "
                     f"load {load} pF")


def run_deck(logic, netlist, models, corner, slews, loads, folder) -> dict:
    """Write one deck into folder, run ngspice once and return the reduced figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = decks.build(logic, os.path.abspath(netlist), models, corner, slews, loads)
    (folder / "deck.sp").write_text(deck.text, encoding="utf-8")
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise CharzError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output, encoding="utf-8")
    if done.returncode != 0:
        raise CharzError(f"{logic.name} at {corner['name']}: ngspice exited with "
                         f"{done.returncode}; see {folder / 'ngspice.log'}")
    values = parse(output, deck.registry)
    return reduce(logic, deck, values, corner, slews, loads)


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def reduce(logic, deck, values, corner, slews, loads) -> dict:
    vdd = corner["vdd"]
    where = f"{logic.name} at {corner['name']}"

    def value(*key):
        return values[deck.measures[key]]

    leakage = {"".join(map(str, vector)): -vdd * value("leakage", tuple(vector)) * 1e9
               for vector in logic.vectors()}

    capacitance = {}
    for pin in logic.inputs:
        count = sum(1 for copy in deck.copies if copy.pin == pin)
        position = min(decks.PROBE_INDEX, len(slews) - 1)
        rise = -value("charge", pin, "rise", position)
        fall = value("charge", pin, "fall", position)
        for edge, charge in (("rise", rise), ("fall", fall)):
            if charge <= 0:
                raise CharzError(f"{where}: {pin} {edge} input charge {charge:.3g} C "
                                 "has the wrong sign")
        capacitance[pin] = {"rise": rise / vdd / count * 1e12,
                            "fall": fall / vdd / count * 1e12}

    arcs = {}
    for copy in deck.copies:
        for output, sense in copy.outputs:
            key = (copy.pin, output, sense, copy.state)
            arcs.setdefault(key, _empty(len(slews), len(loads)))

    for position, span in enumerate(deck.windows):
        for copy in deck.copies:
            if not copy.outputs:
                continue
            energy = _window_energy(copy, position, span, vdd, value)
            for output, sense in copy.outputs:
                table = arcs[(copy.pin, output, sense, copy.state)]
                for out in ("rise", "fall"):
                    rail = vdd if out == "rise" else 0.0
                    level = value("settled", copy.index, output, out, position)
                    if abs(level - rail) > decks.SETTLE * vdd:
                        raise CharzError(
                            f"{where}: {copy.pin} to {output} {out} at slew {span.slew} ns, "
                            f"load {loads[copy.load]} pF did not settle ({level:.3f} V)")
                    delay = value("delay", copy.index, output, out, position) * 1e9
                    slew = value("slew", copy.index, output, out, position) * 1e9
                    table[f"cell_{out}"][position][copy.load] = delay
                    table[f"{out}_transition"][position][copy.load] = slew
                    table[f"{out}_power"][position][copy.load] = energy[(output, out)]
                    table[f"{out}_load_energy"][position][copy.load] = \
                        energy[("load", output, out)]

    return {
        "cell": logic.name,
        "corner": corner["name"],
        "vdd": vdd,
        "temp": corner["temp"],
        "index_1": list(slews),
        "index_2": list(loads),
        "leakage_nw": leakage,
        "capacitance_pf": capacitance,
        "arcs": [{"pin": pin, "output": output, "sense": sense, "state": dict(state),
                  **tables} for (pin, output, sense, state), tables in sorted(arcs.items())],
    }


def _empty(rows, columns):
    return {name: [[None] * columns for _ in range(rows)] for name in TABLES}


def _window_energy(copy, position, span, vdd, value):
    """Internal energy per moved output in each input-edge window, in pJ.

    The supply's energy less leakage and less the charge that the supply puts
    on the load; where one edge moves several outputs, they share it equally.
    """
    result = {}
    before = value("current", copy.index, "start", position)
    for edge, start, stop in (("rise", span.rise, span.fall), ("fall", span.fall, span.end)):
        after = value("current", copy.index, edge, position)
        supply = -vdd * value("supply", copy.index, edge, position)
        leak = -vdd * (before + after) / 2 * (stop - start) * 1e-9
        charged = 0.0
        for output, sense in copy.outputs:
            out = decks.output_edge(edge, sense)
            load = vdd * value("load", copy.index, output, out, position)
            result[("load", output, out)] = load * 1e12 if out == "rise" else 0.0
            if out == "rise":
                charged += load
        share = (supply - leak - charged) / len(copy.outputs)
        for output, sense in copy.outputs:
            out = decks.output_edge(edge, sense)
            result[(output, out)] = share * 1e12
        before = after
    return result


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n", encoding="utf-8")
