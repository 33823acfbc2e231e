# ----------------------------------------------------------------------------
# deck.py  Multi-copy ngspice deck of one cell at one corner
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass

from .measure import Registry

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

T0          = 0.1      # ns, first edge
HOLD_NS     = 2.0      # ns, least hold after an edge
HOLD_NS_PF  = 60.0     # ns per pF of load, added to the hold
SETTLE      = 0.02     # share of VDD an output may lie off its rail before the next edge
RAMP        = 0.6      # share of the swing between the 20% and 80% points
STEP        = 0.01     # ns, print step of the transients
STEPS_MIN   = 50       # the longest step is this share of a transient
PROBE_INDEX = 3        # slew and load index of the capacitance run (0.12 ns, 9.5 fF on the kit grid)


# Gear integration with tight truncation and charge tolerances: the 20% to
# 80% slew of a 10 ps edge into 1 fF moves by 8% between ngspice's defaults
# and these, and by under 1% when they are tightened further. KLU halves the
# time of a deck of many copies.
OPTIONS = "klu method=gear reltol=1e-3 trtol=0.2 chgtol=1e-16"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Copy:
    index: int
    pin: str
    state: tuple[tuple[str, int], ...]     # side inputs and their levels
    load: int                              # position in the load index
    outputs: tuple[tuple[str, str], ...]   # (output, sense) that the pin moves here

    @property
    def name(self):
        return f"x{self.index}"


@dataclass(frozen=True)
class Window:
    slew: float        # ns, 20% to 80%
    ramp: float        # ns, 0% to 100%
    rise: float        # ns, start of the rising input edge
    fall: float        # ns, start of the falling input edge
    end: float         # ns


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt_ports(path, cell: str) -> tuple[str, ...]:
    text = open(path, encoding="utf-8").read()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise DeckError(f"{path}: no .subckt {cell}")
    return tuple(found.group(1).split())


def copies(logic, loads) -> list[Copy]:
    """One copy per input pin, side state and load; a pin with no arc gets one copy."""
    result = []
    for pin in logic.inputs:
        states: dict[tuple, list] = {}
        for output, state, sense in logic.arcs(pin):
            states.setdefault(tuple(sorted(state.items())), []).append((output, sense))
        if not states:
            others = tuple((name, 0) for name in logic.inputs if name != pin)
            result.append(Copy(len(result), pin, others, PROBE_INDEX, ()))
            continue
        for state, outputs in states.items():
            for load in range(len(loads)):
                result.append(Copy(len(result), pin, state, load, tuple(outputs)))
    return result


def output_edge(edge: str, sense: str) -> str:
    """The output's edge when the input makes edge."""
    if sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def window(slew: float, cmax: float) -> Window:
    ramp = slew / RAMP
    hold = ramp + HOLD_NS + HOLD_NS_PF * cmax
    rise = T0
    fall = rise + hold
    return Window(slew, ramp, rise, fall, fall + hold)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass
class Deck:
    text: str
    registry: Registry
    copies: list[Copy]
    windows: list[Window]
    measures: dict                       # (kind, ...) -> measurement name


def build(logic, netlist, models, corner, slews, loads) -> Deck:
    ports = subckt_ports(netlist, logic.name)
    expected = set(logic.inputs) | set(logic.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        raise DeckError(f"{netlist}: ports {' '.join(ports)} do not match the cell's "
                        f"pins {' '.join(sorted(expected))}")

    vdd = corner["vdd"]
    registry = Registry(logic.name, corner["name"])
    plan = copies(logic, loads)
    windows = [window(slew, max(loads)) for slew in slews]
    measures: dict = {}
    lines = [f"* characterisation of {logic.name} at {corner['name']}",
             f".lib \"{models}\" {corner['process']}",
             f".include \"{netlist}\"",
             f".temp {corner['temp']}",
             f".param vdd={vdd} ramp={windows[0].ramp}n tfall={windows[0].fall}n",
             "vhi hi 0 {vdd}"]

    for pin in logic.inputs:
        lines.append(f"vin_{pin} in_{pin} 0 pwl(0 0 {T0}n 0 {{{T0}n+ramp}} {{vdd}} "
                     f"{{tfall}} {{vdd}} {{tfall+ramp}} 0)")

    for copy in plan:
        levels = dict(copy.state)
        nets = {"VGND": "0", "VNB": "0", "VPB": f"s{copy.index}", "VPWR": f"s{copy.index}"}
        nets[copy.pin] = f"in_{copy.pin}"
        for name, level in levels.items():
            nets[name] = "hi" if level else "0"
        for output in logic.outputs:
            nets[output] = f"o{copy.index}_{output}"
        lines.append(f"vs{copy.index} s{copy.index} 0 {{vdd}}")
        lines.append(f"{copy.name} {' '.join(nets[p] for p in ports)} {logic.name}")
        for output in logic.outputs:
            lines.append(f"vl{copy.index}_{output} o{copy.index}_{output} "
                         f"l{copy.index}_{output} 0")
            lines.append(f"cl{copy.index}_{output} l{copy.index}_{output} 0 "
                         f"{loads[copy.load]}p")

    # Leakage copies, one per input vector
    for number, vector in enumerate(logic.vectors()):
        nets = {"VGND": "0", "VNB": "0", "VPB": f"k{number}", "VPWR": f"k{number}"}
        for name, level in zip(logic.inputs, vector):
            nets[name] = "hi" if level else "0"
        for output in logic.outputs:
            nets[output] = f"q{number}_{output}"
        lines.append(f"vk{number} k{number} 0 {{vdd}}")
        lines.append(f"xk{number} {' '.join(nets[p] for p in ports)} {logic.name}")

    lines.append(f".option {OPTIONS}")
    saved = [f"v(in_{pin})" for pin in logic.inputs]
    saved += [f"i(vin_{pin})" for pin in logic.inputs]
    saved += [f"i(vk{number})" for number in range(len(logic.vectors()))]
    for copy in plan:
        saved.append(f"i(vs{copy.index})")
        for output, _ in copy.outputs:
            saved += [f"v(o{copy.index}_{output})", f"i(vl{copy.index}_{output})"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saved), "op"]
    for number, vector in enumerate(logic.vectors()):
        name = registry.name(f"leakage at {''.join(map(str, vector))}")
        measures[("leakage", vector)] = name
        lines.append(f"let {name} = vk{number}#branch")
        lines.append(f"print {name}")

    for position, span in enumerate(windows):
        if position:
            lines.append(f"alterparam ramp={span.ramp}n")
            lines.append(f"alterparam tfall={span.fall}n")
            lines.append("reset")
        lines.append(f"tran {STEP}n {span.end:.6g}n 0 {span.end / STEPS_MIN:.6g}n")
        lines += _measures(logic, plan, loads, span, position, vdd, registry, measures)

    lines += ["quit", ".endc", ".end", ""]
    return Deck("\n".join(lines), registry, plan, windows, measures)


def _measures(logic, plan, loads, span, position, vdd, registry, measures):
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    edges = (("rise", span.rise, span.fall), ("fall", span.fall, span.end))
    lead = min(0.01, span.ramp / 4)
    lines = []

    def meas(key, label, text):
        name = registry.name(f"{label}, slew {span.slew} ns")
        measures[key + (position,)] = name
        lines.append(f"meas tran {name} {text}")

    for pin in logic.inputs:
        for edge, start, stop in edges:
            meas(("charge", pin, edge), f"{pin} {edge} input charge",
                 f"integ i(vin_{pin}) from={start}n to={stop}n")

    for copy in plan:
        where = f"{copy.pin} of copy {copy.index}"
        meas(("current", copy.index, "start"), f"{where} supply current before the edges",
             f"find i(vs{copy.index}) at={span.rise - lead}n")
        for edge, start, stop in edges:
            meas(("supply", copy.index, edge), f"{where} {edge} supply charge",
                 f"integ i(vs{copy.index}) from={start}n to={stop}n")
            meas(("current", copy.index, edge), f"{where} supply current after the {edge}",
                 f"find i(vs{copy.index}) at={stop - lead}n")

        for output, sense in copy.outputs:
            node = f"v(o{copy.index}_{output})"
            for edge, start, stop in edges:
                out = output_edge(edge, sense)
                label = (f"{copy.pin} {edge} to {output} {out}, load {loads[copy.load]} pF, "
                         f"copy {copy.index}")
                meas(("delay", copy.index, output, out), f"delay {label}",
                     f"trig v(in_{copy.pin}) val={half} {edge}=1 td={start}n "
                     f"targ {node} val={half} {out}=1 td={start}n")
                first, second = (low, high) if out == "rise" else (high, low)
                meas(("slew", copy.index, output, out), f"slew {label}",
                     f"trig {node} val={first} {out}=1 td={start}n "
                     f"targ {node} val={second} {out}=1 td={start}n")
                meas(("settled", copy.index, output, out), f"settled level {label}",
                     f"find {node} at={stop - lead}n")
                meas(("load", copy.index, output, out), f"load charge {label}",
                     f"integ i(vl{copy.index}_{output}) from={start}n to={stop}n")
    return lines
