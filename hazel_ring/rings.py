# ----------------------------------------------------------------------------
# rings.py  Ring oscillator frequency predicted from Liberty
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, liberty_reader, truth

CORNERS  = ("tt_025C_1v80", "ss_100C_1v60")
OURS     = "lib/hazel_ring__{corner}.lib"
KIT      = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
MEASURED = "build/signoff/cells/spec/values.csv"
TRUTH    = "cells/truth.toml"
ROUNDS   = 6                    # periods that the slews are carried round

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
FLIP = {"rise": "fall", "fall": "rise"}


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    cell: str
    pin: str
    output: str


@dataclass(frozen=True)
class Ring:
    name: str
    enable: Gate
    stage: tuple[Gate, ...]
    stages: int
    deck: str
    row: str
    tie: tuple[tuple[str, int], ...]    # the adder's other inputs

    def gates(self) -> list[Gate]:
        return [self.enable, *self.stage * self.stages]


# The enable gate is the kit's nand2_1 until ha_nand2_1 exists; the deck and
# this entry change together.
NAND = Gate("sky130_fd_sc_hd__nand2_1", "A", "Y")
INV  = Gate("ha_inv_1", "A", "Y")

RINGS = {
    "ema":   Ring("ema", NAND, (Gate("ha_fa_ema_1", "CIN", "COUT"), INV),
                  4, "benches/ring_ema.sp", "ring_ema_frequency", (("A", 1), ("B", 0))),
    "axa3":  Ring("axa3", NAND, (Gate("ha_fa_axa3_1", "A", "COUT"), INV),
                  4, "benches/ring_axa3.sp", "ring_axa3_frequency", (("B", 0), ("CIN", 1))),
    "axa3r": Ring("axa3r", NAND, (Gate("ha_fa_axa3r_1", "A", "COUT"), INV),
                  4, "benches/ring_axa3r.sp", "ring_axa3r_frequency", (("B", 0), ("CIN", 1))),
}


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def tie_sense(logic: truth.Logic, pin: str, output: str, tie) -> str:
    """The sense in which pin moves output with the other inputs tied.

    A tie under which both levels of pin give the same output does not
    sensitise the path and is refused.
    """
    if pin not in logic.inputs:
        raise RingError(f"{logic.name} has no input {pin}")
    if output not in logic.outputs:
        raise RingError(f"{logic.name} has no output {output}")
    tie = dict(tie)
    others = [name for name in logic.inputs if name != pin]
    if sorted(tie) != sorted(others) or set(tie.values()) - {0, 1}:
        raise RingError(f"{logic.name}: a tie of {pin} sets {', '.join(others)} to 0 or 1, "
                        f"not {tie}")

    low = logic.value(output, logic.vector(tie, pin, 0))
    high = logic.value(output, logic.vector(tie, pin, 1))
    text = ", ".join(f"{name} = {tie[name]}" for name in others)
    if low == high:
        raise RingError(f"{logic.name}: {pin} does not move {output} at {text}, "
                        f"where {output} stays {low}")
    return "positive_unate" if high > low else "negative_unate"


def ties(logic: truth.Logic, pin: str, output: str) -> list[tuple[dict, str]]:
    """Every tie of the other inputs that sensitises pin to output, and its sense."""
    return [(state, sense) for found, state, sense in logic.arcs(pin) if found == output]


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

def _numbers(group, text, what) -> list[float]:
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        found = [math.nan]
    if not all(map(math.isfinite, found)):
        raise RingError(f"{group.where()}: {group.kind}: bad number in {what} {text!r}")
    return found


def _units(library):
    time = library.attributes.get("time_unit")
    load = library.complex_attribute("capacitive_load_unit")
    if time != "1ns":
        raise RingError(f"{library.where()}: time_unit is {time}, 1ns is needed")
    if not load or len(load) != 2 or load[1].lower() != "pf" \
            or _numbers(library, load[0], "capacitive_load_unit") != [1]:
        raise RingError(f"{library.where()}: capacitive_load_unit is {load}, (1, pf) is needed")


@dataclass
class Table:
    slews: list[float]
    loads: list[float]
    values: list[list[float]]
    where: str

    def at(self, slew, load) -> tuple[float, bool]:
        """Bilinear value, and whether it lies past the grid.

        Outside the grid the end segments are carried on, as OpenSTA does.
        """
        value = liberty_reader.bilinear(self.slews, self.loads, self.values, slew, load)
        outside = not (self.slews[0] <= slew <= self.slews[-1]
                       and self.loads[0] <= load <= self.loads[-1])
        return value, outside


def table(library, group) -> Table:
    """An NLDM table indexed by input slew (ns) and output load (pF)."""
    template = library.named("lu_table_template", group.args[0]) if group.args else None
    if template is None:
        raise RingError(f"{group.where()}: {group.kind} has no template {group.args}")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if set(variables) != {SLEW, LOAD}:
        raise RingError(f"{group.where()}: {group.kind} is indexed by {variables}, "
                        f"not by {SLEW} and {LOAD}")

    indices = []
    for axis in ("index_1", "index_2"):
        found = group.complex_attribute(axis) or template.complex_attribute(axis)
        if not found or len(found) != 1:
            raise RingError(f"{group.where()}: {group.kind} has no {axis}")
        index = _numbers(group, found[0], axis)
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise RingError(f"{group.where()}: {group.kind}: {axis} must rise, "
                            f"with two points or more")
        indices.append(index)
    try:
        values = liberty_reader.table(group)
    except liberty_reader.LibertyError as error:
        raise RingError(str(error)) from error
    if (len(values), len(values[0])) != (len(indices[0]), len(indices[1])):
        raise RingError(f"{group.where()}: {group.kind}: values do not fit the index")

    if variables[0] == LOAD:
        indices.reverse()
        values = [list(column) for column in zip(*values)]
    return Table(indices[0], indices[1], values, group.where())


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass
class Arc:
    gate: Gate
    library: str
    inverting: bool
    capacitance: dict[str, float]
    delay: dict[str, Table]
    transition: dict[str, Table]


def _cell(libraries, name):
    for library in libraries:
        cell = library.named("cell", name)
        if cell is not None:
            return library, cell
    raise RingError(f"no cell {name} in {', '.join(library.path for library in libraries)}")


def arc(libraries, gate) -> Arc:
    library, cell = _cell(libraries, gate.cell)
    _units(library)
    pin, output = cell.named("pin", gate.pin), cell.named("pin", gate.output)
    if pin is None or pin.attributes.get("direction") != "input":
        raise RingError(f"{cell.where()}: {gate.cell} has no input pin {gate.pin}")
    if output is None or output.attributes.get("direction") != "output":
        raise RingError(f"{cell.where()}: {gate.cell} has no output pin {gate.output}")

    capacitance = {}
    for edge in ("rise", "fall"):
        text = pin.attributes.get(f"{edge}_capacitance", pin.attributes.get("capacitance"))
        if text is None:
            raise RingError(f"{pin.where()}: {gate.cell} pin {gate.pin} has no capacitance")
        capacitance[edge] = _numbers(pin, text, "capacitance")[0]

    found = [timing for timing in output.subgroups("timing")
             if timing.attributes.get("related_pin") == gate.pin
             and timing.attributes.get("timing_type", "combinational") == "combinational"]
    if len(found) != 1:
        raise RingError(f"{output.where()}: {gate.cell} has {len(found)} timing groups "
                        f"from {gate.pin} to {gate.output}, one is needed")
    timing = found[0]
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise RingError(f"{timing.where()}: {gate.cell} {gate.pin} to {gate.output} is "
                        f"{sense}; a ring needs a unate arc")

    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        groups = timing.subgroups(kind)
        if len(groups) != 1:
            raise RingError(f"{timing.where()}: {gate.cell} {gate.pin} to {gate.output} "
                            f"has {len(groups)} {kind} tables, one is needed")
        tables[kind] = table(library, groups[0])
    return Arc(gate, library.path, sense == "negative_unate", capacitance,
               {"rise": tables["cell_rise"], "fall": tables["cell_fall"]},
               {"rise": tables["rise_transition"], "fall": tables["fall_transition"]})


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

@dataclass
class Step:
    gate: Gate
    edge: str           # output edge
    slew: float         # input slew, ns
    load: float         # pF
    delay: float        # ns
    transition: float   # output slew, ns


@dataclass
class Prediction:
    period: float                       # ns
    previous: float                     # the round before, ns
    steps: list[Step]
    outside: list[str] = field(default_factory=list)

    @property
    def frequency_mhz(self) -> float:
        return 1e3 / self.period


def predict(gates, libraries, rounds=ROUNDS) -> Prediction:
    """Sum the NLDM delays of two laps, which carry each gate through both edges.

    Each gate drives the next gate's input pin, and takes as its input slew
    the previous gate's output transition. The slews are carried round the
    loop for a fixed number of periods, and the last period is returned.
    """
    if rounds < 2:
        raise RingError("the slews need two rounds or more")
    arcs = [arc(libraries, gate) for gate in gates]
    if sum(one.inverting for one in arcs) % 2 == 0:
        raise RingError(f"the ring of {', '.join(gate.cell for gate in gates)} "
                        f"inverts an even number of times, so it does not oscillate")

    edge, slew = "rise", arcs[0].delay["rise"].slews[0]
    periods, outside = [], set()
    for _ in range(rounds):
        steps = []
        for _ in range(2):
            for position, one in enumerate(arcs):
                out = FLIP[edge] if one.inverting else edge
                following = arcs[(position + 1) % len(arcs)]
                load = following.capacitance[out]
                delay, past = one.delay[out].at(slew, load)
                transition, past_too = one.transition[out].at(slew, load)
                if past or past_too:
                    outside.add(f"{one.gate.cell} {one.gate.pin} to {one.gate.output} {out} "
                                f"at {slew * 1e3:.1f} ps, {load * 1e3:.2f} fF")
                steps.append(Step(one.gate, out, slew, load, delay, transition))
                edge, slew = out, transition
        periods.append((sum(step.delay for step in steps), steps))
    return Prediction(periods[-1][0], periods[-2][0], periods[-1][1], sorted(outside))


# ----------------------------------------------------------------------------
# Measured frequency
# ----------------------------------------------------------------------------

def measured(path, row, corner) -> tuple[float, str]:
    """The frequency (MHz) and netlist kind that signoff wrote for a row at a corner."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
            raise RingError(f"{path}: not signoff's values.csv (columns {reader.fieldnames})")
        found = [line for line in reader if line["row"] == row and line["where"] == corner]
    if len(found) != 1:
        raise RingError(f"{path}: {len(found)} values of {row} at {corner}, one is needed")
    try:
        value = float(found[0]["value"])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise RingError(f"{path}: {row} at {corner} is {found[0]['value']!r}")
    return value, found[0]["netlist"]


def stages_in(deck, cell) -> int:
    text = Path(deck).read_text()
    return len(re.findall(rf"(?im)^x\S*\s.*\s{re.escape(cell)}\s*$", text))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.rings")
    parser.add_argument("rings", nargs="*", default=sorted(RINGS))
    parser.add_argument("--corner", action="append", help=f"default: {', '.join(CORNERS)}")
    parser.add_argument("--lib", default=OURS, help="the library's Liberty, with {corner}")
    parser.add_argument("--kit", default=KIT, help="the kit's Liberty, with {corner}")
    parser.add_argument("--measured", default=MEASURED, help="signoff's spec/values.csv")
    parser.add_argument("--truth", default=TRUTH, help="the truth tables that check each tie")
    parser.add_argument("--steps", action="store_true", help="print every arc of the period")
    args = parser.parse_args(argv)

    try:
        known = corners.corners()
        for name in args.rings:
            if name not in RINGS:
                raise RingError(f"no ring {name}; there are {', '.join(sorted(RINGS))}")
        for corner in args.corner or CORNERS:
            if corner not in known:
                raise RingError(f"no corner {corner} in {corners.LIMITS}")

        logics = truth.read(args.truth)
        print("ring, corner, predicted MHz, measured MHz, netlist, measured / predicted - 1")
        for name in args.rings:
            ring = RINGS[name]
            cell = ring.stage[0].cell
            if cell not in logics:
                raise RingError(f"{args.truth} has no truth table of {cell}")
            tie_sense(logics[cell], ring.stage[0].pin, ring.stage[0].output, ring.tie)
            if stages_in(ring.deck, cell) != ring.stages:
                raise RingError(f"{ring.deck} holds {stages_in(ring.deck, cell)} {cell}, "
                                f"this ring {ring.stages}")
            for corner in args.corner or CORNERS:
                paths = [os.path.expandvars(pattern.format(corner=corner))
                         for pattern in (args.lib, args.kit)]
                libraries = [liberty_reader.read(path) for path in paths]
                prediction = predict(ring.gates(), libraries)
                frequency, netlist = measured(args.measured, ring.row, corner)
                gap = frequency / prediction.frequency_mhz - 1
                print(f"{name}, {corner}, {prediction.frequency_mhz:.1f}, {frequency:.1f}, "
                      f"{netlist}, {gap * 100:+.1f}%")
                if args.steps:
                    for step in prediction.steps:
                        print(f"    {step.gate.cell} {step.gate.pin} to {step.gate.output} "
                              f"{step.edge}: {step.delay * 1e3:.1f} ps at "
                              f"{step.slew * 1e3:.1f} ps, {step.load * 1e3:.2f} fF")
                for text in prediction.outside:
                    print(f"    note: past the table's grid, extrapolated: {text}")
                change = prediction.period / prediction.previous - 1
                if abs(change) > 1e-3:
                    print(f"    note: the period still moved {change * 100:+.2f}% in its "
                          f"last round of {ROUNDS}")
    except (RingError, liberty_reader.LibertyError, corners.CornerError, truth.TruthError,
            OSError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
