# ----------------------------------------------------------------------------
# drive.py  One Liberty arc against an inverter-driven testbench
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners, liberty_reader, rings
from .charz import deck as decks
from .charz import models as trimmed
from .charz.measure import MeasureError, Registry, parse
from .charz.run import CharzError, ngspice

CELL     = "ha_fa_axa3_1"
PIN      = "A"
OUTPUT   = "COUT"
TIE      = {"B": 0, "CIN": 1}
OPEN     = ("SUM",)                 # outputs left unloaded
DRIVER   = rings.INV                # drives PIN and loads OUTPUT
CORNER   = "tt_025C_1v80"
LOAD_PF  = 0.0088                   # fixed capacitor on OUTPUT, beside the inverter
RAMP_NS  = 0.1                      # 0% to 100%, at the driving inverter's input
T0       = 0.1                      # ns, first edge
HOLD_NS  = 3.0                      # ns, each input level
STEP_NS  = 0.001                    # ns, longest transient step


class DriveError(Exception):
    pass


@dataclass
class Arc:
    sense: str
    delay: dict[str, rings.Table]       # by output edge
    load_pin: dict[str, float]          # pF, the inverter's input, by edge


@dataclass
class Bench:
    text: str
    registry: Registry
    measures: dict                      # (kind, pin edge) -> measurement name
    edges: dict[str, str]               # pin edge -> output edge


@dataclass
class Row:
    edge: str           # pin edge
    out: str            # output edge
    table: str
    slew: float         # ns, pin 20% to 80% in the testbench
    load: float         # pF, capacitor and inverter pin
    bench: float        # ns
    liberty: float      # ns

    @property
    def difference(self) -> float:
        return self.liberty - self.bench

    @property
    def percent(self) -> float:
        return self.difference / self.bench * 100


def tie_text(tie) -> str:
    return "&".join(name if level else f"!{name}" for name, level in tie.items())


def when_state(text: str) -> dict[str, int]:
    state = {}
    for term in text.replace(" ", "").split("&"):
        state[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return state


# ----------------------------------------------------------------------------
# Liberty arc
# ----------------------------------------------------------------------------

def liberty_arc(path, corner_name) -> Arc:
    library = liberty_reader.read(path)
    found = library.attributes.get("default_operating_conditions")
    if found != corner_name:
        raise DriveError(f"{library.where()}: a library of {found}, not of {corner_name}")

    # rings.arc checks the units and gives the pin capacitance of the load
    inverter = rings.arc([library], DRIVER)

    cell = library.named("cell", CELL)
    if cell is None:
        raise DriveError(f"{path}: no cell {CELL}")
    output = cell.named("pin", OUTPUT)
    if output is None or output.attributes.get("direction") != "output":
        raise DriveError(f"{cell.where()}: {CELL} has no output pin {OUTPUT}")

    arc = f"{CELL} {PIN} to {OUTPUT} when {tie_text(TIE)}"
    timings = [timing for timing in output.subgroups("timing")
               if timing.attributes.get("related_pin") == PIN
               and when_state(timing.attributes.get("when", "")) == TIE]
    if len(timings) != 1:
        raise DriveError(f"{output.where()}: {len(timings)} timing groups of {arc}, "
                         f"one is needed")
    timing = timings[0]
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise DriveError(f"{timing.where()}: {arc} is {sense}")

    delay = {}
    for out in ("rise", "fall"):
        tables = timing.subgroups(f"cell_{out}")
        if len(tables) != 1:
            raise DriveError(f"{timing.where()}: {arc} has {len(tables)} cell_{out} "
                             f"tables, one is needed")
        delay[out] = rings.table(library, tables[0])
    return Arc(sense, delay, inverter.capacitance)


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def _instance(name, netlist, cell, nets):
    """One instance line; the subcircuit must have exactly the ports of nets."""
    ports = decks.subckt_ports(netlist, cell)
    if set(ports) != set(nets):
        raise DriveError(f"{netlist}: {cell} has ports {' '.join(ports)}, this testbench "
                         f"connects {' '.join(sorted(nets))}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def bench(arc, netlist, models, corner, load=LOAD_PF, options=decks.OPTIONS) -> Bench:
    """The inverter drives the pin; the output carries an inverter and a capacitor."""
    vdd = corner["vdd"]
    supplies = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    adder, inverter = netlist.format(cell=CELL), netlist.format(cell=DRIVER.cell)

    nets = dict(supplies, **{name: "hi" if level else "0" for name, level in TIE.items()})
    nets.update({PIN: "pin", OUTPUT: "out"}, **{name: name.lower() for name in OPEN})

    rise, fall = T0, T0 + HOLD_NS
    end = fall + HOLD_NS
    ramp = [(0.0, 0.0), (rise, 0.0), (rise + RAMP_NS, vdd), (fall, vdd), (fall + RAMP_NS, 0.0)]
    lines = [f"* drive of {CELL} {PIN} by {DRIVER.cell} at {corner['name']}",
             f".lib \"{models}\" {corner['process']}"]
    lines += [f".include \"{path}\"" for path in dict.fromkeys((adder, inverter))]
    lines += [f".temp {corner['temp']}",
              f"vs vdd 0 {vdd}",
              f"vhi hi 0 {vdd}",
              "vin in 0 pwl(" + " ".join(f"{time * 1e-9:.9g} {level:.9g}"
                                         for time, level in ramp) + ")",
              _instance("xdrive", inverter, DRIVER.cell,
                        dict(supplies, **{DRIVER.pin: "in", DRIVER.output: "pin"})),
              _instance("xcell", adder, CELL, nets),
              _instance("xload", inverter, DRIVER.cell,
                        dict(supplies, **{DRIVER.pin: "out", DRIVER.output: "load_y"})),
              f"cload out 0 {load * 1e-12:.9g}",
              f".option {options}",
              ".control",
              "set num_threads=1",
              "save v(in) v(pin) v(out)",
              f"tran {STEP_NS}n {end:.6g}n 0 {STEP_NS}n"]

    # the input ramp rises first, so the pin falls first
    registry = Registry(CELL, corner["name"])
    measures, edges = {}, {}
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for edge, start in (("fall", rise), ("rise", fall)):
        out = decks.output_edge(edge, arc.sense)
        edges[edge] = out
        first, second = (low, high) if edge == "rise" else (high, low)
        for kind, label, text in (
                ("delay", f"delay {PIN} {edge} to {OUTPUT} {out}",
                 f"trig v(pin) val={half:.6g} {edge}=1 td={start:.6g}n "
                 f"targ v(out) val={half:.6g} {out}=1 td={start:.6g}n"),
                ("slew", f"slew of {PIN} {edge}",
                 f"trig v(pin) val={first:.6g} {edge}=1 td={start:.6g}n "
                 f"targ v(pin) val={second:.6g} {edge}=1 td={start:.6g}n")):
            name = registry.name(label)
            measures[(kind, edge)] = name
            lines.append(f"meas tran {name} {text}")

    lines += ["quit", ".endc", ".end", ""]
    return Bench("\n".join(lines), registry, measures, edges)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def rows(arc, built, log, load=LOAD_PF) -> list[Row]:
    """Testbench delay beside the table at the testbench's slew and load, per edge."""
    values = parse(log, built.registry)
    found = []
    for edge in ("rise", "fall"):
        out = built.edges[edge]
        slew = values[built.measures[("slew", edge)]] * 1e9
        delay = values[built.measures[("delay", edge)]] * 1e9
        total = load + arc.load_pin[out]
        table = arc.delay[out]
        value, outside = table.at(slew, total)
        if outside:
            raise DriveError(f"{table.where}: cell_{out} at slew {slew * 1e3:.1f} ps, "
                             f"load {total * 1e3:.2f} fF lies past the table's grid")
        found.append(Row(edge, out, f"cell_{out}", slew, total, delay, value))
    return found


def compare(lib, netlist, models, out, corner_name=CORNER, load=LOAD_PF) -> list[Row]:
    known = corners.corners()
    if corner_name not in known:
        raise DriveError(f"no corner {corner_name} in {corners.LIMITS}")
    corner = known[corner_name]
    arc = liberty_arc(lib, corner_name)

    model_file = Path(models) / f"{corner_name}.spice"
    for cell in (CELL, DRIVER.cell):
        path = Path(netlist.format(cell=cell))
        if not path.is_file():
            raise DriveError(f"no netlist {path}")
        trimmed.check(model_file, path)

    built = bench(arc, str(Path(netlist).absolute()), model_file.absolute(), corner, load)
    log, _ = ngspice(built.text, out)
    return rows(arc, built, log, load)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.drive")
    parser.add_argument("--lib", required=True, help="the library's Liberty at --corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--models", default="build/models",
                        help="folder of the trimmed model files")
    parser.add_argument("--out", default="build/drive")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--load", type=float, default=LOAD_PF,
                        help="pF, the fixed capacitor beside the inverter")
    args = parser.parse_args(argv)

    try:
        found = compare(args.lib, args.netlist, args.models, args.out, args.corner, args.load)
    except (DriveError, rings.RingError, liberty_reader.LibertyError, MeasureError,
            CharzError, trimmed.ModelError, decks.DeckError, corners.CornerError,
            OSError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1

    ties = ", ".join(f"{name} = {level}" for name, level in TIE.items())
    print(f"drive: {CELL} {PIN} to {OUTPUT} at {ties}, {args.corner}, "
          f"{PIN} driven by {DRIVER.cell}")
    print(f"{PIN} edge, {OUTPUT} edge, {PIN} slew ps, load fF, testbench ps, "
          f"Liberty ps, Liberty - testbench ps, %")
    for row in found:
        print(f"{row.edge}, {row.out}, {row.slew * 1e3:.1f}, {row.load * 1e3:.2f}, "
              f"{row.bench * 1e3:.1f}, {row.liberty * 1e3:.1f}, "
              f"{row.difference * 1e3:+.1f}, {row.percent:+.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
