# ----------------------------------------------------------------------------
# units.py  Units of characterisation work and their order
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .deck import PROBE_INDEX


class UnitError(Exception):
    pass


@dataclass
class Unit:
    """One ngspice process: one copy of a cell, one input pin, one side state."""

    logic: object
    corner: dict
    pin: str
    state: tuple[tuple[str, int], ...]     # side inputs and their levels
    outputs: tuple[tuple[str, str], ...]   # (output, sense) that the pin moves
    points: list[tuple[float, float]]      # (slew ns, load pF) in simulation order
    probe: int | None                      # position of the capacitance point
    cmax: float                            # pF, the largest load of the cell's grid
    netlist: str
    models: str
    devices: int
    folder: Path
    wave: str = "grid"

    @property
    def key(self):
        return (self.logic.name, self.corner["name"])

    @property
    def name(self) -> str:
        levels = " ".join(f"{pin}={level}" for pin, level in self.state)
        return f"{self.wave} {self.pin}" + (f" with {levels}" if levels else "")

    @property
    def cost(self) -> int:
        return self.devices * len(self.points)


@dataclass
class LeakageUnit:
    """Operating points of every input vector, one copy each."""

    logic: object
    corner: dict
    netlist: str
    models: str
    devices: int
    folder: Path
    wave: str = "leakage"

    @property
    def key(self):
        return (self.logic.name, self.corner["name"])

    @property
    def name(self) -> str:
        return "leakage"

    @property
    def cost(self) -> int:
        return self.devices


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def side_states(logic, pin) -> dict[tuple, list]:
    """The outputs that pin moves in each side state."""
    states: dict[tuple, list] = {}
    for output, state, sense in logic.timed_arcs(pin):
        states.setdefault(tuple(sorted(state.items())), []).append((output, sense))
    return states


def grid(logic, corner, slews, loads, netlist, models, devices, folder) -> list[Unit]:
    """First-wave units of one cell at one corner; a pin with no arc gets a
    unit of its capacitance point alone."""
    if len(slews) <= PROBE_INDEX or len(loads) <= PROBE_INDEX:
        raise UnitError(f"{logic.name}: an index of {len(slews)} by {len(loads)} has no "
                        f"capacitance point at position {PROBE_INDEX}")
    probe = (slews[PROBE_INDEX], loads[PROBE_INDEX])
    points = [(slew, load) for slew in slews for load in loads]
    cmax = max(loads)
    result = []
    for pin in logic.inputs:
        states = side_states(logic, pin)
        if not states:
            others = tuple((name, 0) for name in logic.inputs if name != pin)
            result.append(Unit(logic, corner, pin, others, (), [probe], 0, cmax, netlist,
                               models, devices, _folder(folder, "grid", pin, others)))
            continue
        for state, outputs in states.items():
            result.append(Unit(logic, corner, pin, state, tuple(outputs), list(points),
                               points.index(probe), cmax, netlist, models, devices,
                               _folder(folder, "grid", pin, state)))
    return result


def bends(first: list[Unit], slews, loads) -> list[Unit]:
    """Second-wave units: every point of the joined index that the grid lacks."""
    result = []
    for unit in first:
        if not unit.outputs:
            continue
        done = set(unit.points)
        points = [(slew, load) for slew in slews for load in loads if (slew, load) not in done]
        if points:
            result.append(Unit(unit.logic, unit.corner, unit.pin, unit.state, unit.outputs,
                               points, None, unit.cmax, unit.netlist, unit.models,
                               unit.devices, _folder(unit.folder.parent, "bends", unit.pin,
                                                     unit.state), wave="bends"))
    return result


def _folder(base, wave, pin, state) -> Path:
    levels = "".join(f"_{name}{level}" for name, level in state)
    return Path(base) / f"{wave}_{pin}{levels}"


def order(units):
    """Longest first; equal costs by cell, corner and name, so the order is fixed."""
    return sorted(units, key=lambda unit: (-unit.cost, unit.key, unit.name))
