# ----------------------------------------------------------------------------
# deck.py  ngspice decks of one cell copy per unit
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass

from .measure import Registry

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

T0          = 0.1      # ns, first edge
HOLD_NS     = 2.0      # ns, least hold after an edge
HOLD_NS_PF  = 150.0    # ns per pF of the largest load, added to the hold
SETTLE      = 0.02     # share of VDD an output may lie off its rail before the next edge
RAMP        = 0.6      # share of the swing between the 20% and 80% points
STEP        = 0.01     # ns, print step of the transients
STEPS_MIN   = 50       # the longest step is this share of a transient
PROBE_INDEX = 3        # slew and load index of the capacitance point (0.12 ns, 9.5 fF on the kit grid)

# A deck of one copy takes coarser steps than a deck of many, so trtol and
# reltol are tightened until every delay and slew lies within 1% of a deck at a
# 1 ps step limit. doc/cells.rst, section 5.1, gives the measured trade-off.
OPTIONS = "klu method=gear reltol=2e-4 trtol=0.1 chgtol=1e-16"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    slew: float        # ns, 20% to 80%
    ramp: float        # ns, 0% to 100%
    rise: float        # ns, start of the rising input edge
    fall: float        # ns, start of the falling input edge
    end: float         # ns


@dataclass
class Deck:
    text: str
    registry: Registry
    measures: dict                       # (kind, ..., point) -> measurement name


# ----------------------------------------------------------------------------
# Netlist and timing
# ----------------------------------------------------------------------------

def subckt_ports(path, cell: str) -> tuple[str, ...]:
    text = open(path, encoding="utf-8").read()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise DeckError(f"{path}: no .subckt {cell}")
    return tuple(found.group(1).split())


def checked_ports(logic, netlist) -> tuple[str, ...]:
    ports = subckt_ports(netlist, logic.name)
    expected = set(logic.inputs) | set(logic.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        raise DeckError(f"{netlist}: ports {' '.join(ports)} do not match the cell's "
                        f"pins {' '.join(sorted(expected))}")
    return ports


def output_edge(edge: str, sense: str) -> str:
    """The output's edge when the input makes edge."""
    if sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def window(slew: float, cmax: float) -> Window:
    """Edge times for one slew, held long enough for the largest load."""
    ramp = slew / RAMP
    hold = ramp + HOLD_NS + HOLD_NS_PF * cmax
    rise = T0
    fall = rise + hold
    return Window(slew, ramp, rise, fall, fall + hold)


def pwl(span: Window, vdd: float) -> list[float]:
    """Rising then falling straight ramp, as times in s and levels in V."""
    return [0.0, 0.0, span.rise * 1e-9, 0.0, (span.rise + span.ramp) * 1e-9, vdd,
            span.fall * 1e-9, vdd, (span.fall + span.ramp) * 1e-9, 0.0]


def _numbers(values) -> str:
    return " ".join(f"{value:.9g}" for value in values)


def _header(title, models, process, netlist, temp):
    return [f"* {title}",
            f".lib \"{models}\" {process}",
            f".include \"{netlist}\"",
            f".temp {temp}"]


# ----------------------------------------------------------------------------
# Transient deck of one unit
# ----------------------------------------------------------------------------

def build(unit, options=OPTIONS, step_limit=None) -> Deck:
    """One copy of the cell with its pin driven and the side inputs tied.

    Every point is its own transient in one parse: the input source and the
    load capacitors are altered between them.
    """
    logic, corner = unit.logic, unit.corner
    ports = checked_ports(logic, unit.netlist)
    if not unit.points:
        raise DeckError(f"{unit.name}: no point to simulate")

    vdd = corner["vdd"]
    registry = Registry(logic.name, corner["name"])
    measures: dict = {}
    nets = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", unit.pin: "in"}
    for name, level in unit.state:
        nets[name] = "hi" if level else "0"
    for output in logic.outputs:
        nets[output] = f"o_{output}"

    first = window(unit.points[0][0], unit.cmax)
    lines = _header(f"characterisation of {logic.name} at {corner['name']}, {unit.name}",
                    unit.models, corner["process"], unit.netlist, corner["temp"])
    lines += [f"vs vdd 0 {vdd}",
              f"vhi hi 0 {vdd}",
              f"vin in 0 pwl({_numbers(pwl(first, vdd))})",
              f"x1 {' '.join(nets[port] for port in ports)} {logic.name}"]
    for output in logic.outputs:
        lines.append(f"vl_{output} o_{output} l_{output} 0")
        lines.append(f"cl_{output} l_{output} 0 {unit.points[0][1]}p")
    lines.append(f".option {options}")

    saved = ["v(in)", "i(vin)", "i(vs)"]
    for output, _ in unit.outputs:
        saved += [f"v(o_{output})", f"i(vl_{output})"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saved)]

    for position, (slew, load) in enumerate(unit.points):
        span = window(slew, unit.cmax)
        lines.append(f"alter @vin[pwl] = [ {_numbers(pwl(span, vdd))} ]")
        for output in logic.outputs:
            lines.append(f"alter cl_{output} = {load * 1e-12:.9g}")
        most = step_limit if step_limit is not None else span.end / STEPS_MIN
        lines.append(f"tran {STEP}n {span.end:.6g}n 0 {most:.6g}n")
        lines += _measures(unit, position, span, load, vdd, registry, measures)
        lines.append("destroy all")

    lines += ["quit", ".endc", ".end", ""]
    return Deck("\n".join(lines), registry, measures)


def _measures(unit, position, span, load, vdd, registry, measures):
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    edges = (("rise", span.rise, span.fall), ("fall", span.fall, span.end))
    lead = min(0.01, span.ramp / 4)
    lines = []

    def meas(key, label, text):
        name = registry.name(f"{unit.name}, {label}, slew {span.slew} ns, load {load} pF")
        measures[key + (position,)] = name
        lines.append(f"meas tran {name} {text}")

    if position == unit.probe:
        for edge, start, stop in edges:
            meas(("charge", edge), f"{unit.pin} {edge} input charge",
                 f"integ i(vin) from={start}n to={stop}n")
    if not unit.outputs:
        return lines

    meas(("current", "start"), "supply current before the edges",
         f"find i(vs) at={span.rise - lead}n")
    for edge, start, stop in edges:
        meas(("supply", edge), f"{edge} supply charge",
             f"integ i(vs) from={start}n to={stop}n")
        meas(("current", edge), f"supply current after the {edge}",
             f"find i(vs) at={stop - lead}n")

    for output, sense in unit.outputs:
        node = f"v(o_{output})"
        for edge, start, stop in edges:
            out = output_edge(edge, sense)
            label = f"{unit.pin} {edge} to {output} {out}"
            meas(("delay", output, out), f"delay {label}",
                 f"trig v(in) val={half} {edge}=1 td={start}n "
                 f"targ {node} val={half} {out}=1 td={start}n")
            first, second = (low, high) if out == "rise" else (high, low)
            meas(("slew", output, out), f"slew {label}",
                 f"trig {node} val={first} {out}=1 td={start}n "
                 f"targ {node} val={second} {out}=1 td={start}n")
            meas(("settled", output, out), f"settled level {label}",
                 f"find {node} at={stop - lead}n")
            meas(("load", output, out), f"load charge {label}",
                 f"integ i(vl_{output}) from={start}n to={stop}n")
    return lines


# ----------------------------------------------------------------------------
# Leakage deck
# ----------------------------------------------------------------------------

def leakage(logic, netlist, models, corner, options=OPTIONS) -> Deck:
    """Operating points only, one copy per input vector."""
    ports = checked_ports(logic, netlist)
    vdd = corner["vdd"]
    registry = Registry(logic.name, corner["name"])
    measures: dict = {}
    lines = _header(f"leakage of {logic.name} at {corner['name']}", models,
                    corner["process"], netlist, corner["temp"])
    lines.append(f"vhi hi 0 {vdd}")
    for number, vector in enumerate(logic.vectors()):
        nets = {"VGND": "0", "VNB": "0", "VPB": f"k{number}", "VPWR": f"k{number}"}
        for name, level in zip(logic.inputs, vector):
            nets[name] = "hi" if level else "0"
        for output in logic.outputs:
            nets[output] = f"q{number}_{output}"
        lines.append(f"vk{number} k{number} 0 {vdd}")
        lines.append(f"xk{number} {' '.join(nets[port] for port in ports)} {logic.name}")
    lines.append(f".option {options}")

    lines += [".control", "set num_threads=1", "op"]
    for number, vector in enumerate(logic.vectors()):
        name = registry.name(f"leakage at {''.join(map(str, vector))}")
        measures[("leakage", tuple(vector))] = name
        lines.append(f"let {name} = vk{number}#branch")
        lines.append(f"print {name}")
    lines += ["quit", ".endc", ".end", ""]
    return Deck("\n".join(lines), registry, measures)
