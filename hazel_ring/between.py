# ----------------------------------------------------------------------------
# between.py  Liberty tables against ngspice between their load points
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import os
import sys
from pathlib import Path

from . import liberty_reader, truth
from .charz import deck as decks
from .charz import models as trimmed
from .charz import units as plans
from .charz.measure import MeasureError
from .charz.run import CharzError, run_unit
from .corners import CornerError, corners

SLOWEST     = 3             # slews of the table, from the slowest
PLACES      = (1 / 3, 1 / 2)   # points in each load segment, as a share of it
ALLOW_SHARE = 0.05          # the specification's 5% of ngspice
ALLOW_PS    = 2.0           # or 2 ps, where that is more
GRID_SHARE  = 0.005         # the deck against the table at a grid point
GRID_PS     = 0.5
KINDS       = {"delay": "cell_{edge}", "slew": "{edge}_transition"}
FET_MODELS  = "models_fet.spice"


class BetweenError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points and limits
# ----------------------------------------------------------------------------

def points(index_1, index_2) -> list[tuple[float, float]]:
    """Loads inside every segment at the slowest slews of the table."""
    if len(index_1) < SLOWEST or len(index_2) < 2:
        raise BetweenError(f"an index of {len(index_1)} by {len(index_2)} is too small")
    loads = [round(low + share * (high - low), 9)
             for low, high in zip(index_2, index_2[1:]) for share in PLACES]
    return [(slew, load) for slew in sorted(index_1)[-SLOWEST:] for load in loads]


def allowance(ngspice_ps: float) -> float:
    return max(ALLOW_SHARE * abs(ngspice_ps), ALLOW_PS)


# ----------------------------------------------------------------------------
# Liberty timing groups
# ----------------------------------------------------------------------------

def timing_groups(library, logic) -> dict[tuple, dict]:
    """Every timing group of the cell by (pin, output, sense), with its tables."""
    cell = library.named("cell", logic.name)
    if cell is None:
        raise BetweenError(f"{library.where()}: no cell {logic.name}")
    found = {}
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            key = (timing.attributes.get("related_pin"), pin.args[0],
                   timing.attributes.get("timing_sense"))
            if key in found:
                raise BetweenError(f"{timing.where()}: two timing groups of {key}")
            tables = {}
            for kind in KINDS.values():
                for edge in ("rise", "fall"):
                    name = kind.format(edge=edge)
                    groups = timing.subgroups(name)
                    if len(groups) != 1:
                        raise BetweenError(f"{timing.where()}: {key[0]} to {key[1]} has "
                                           f"{len(groups)} {name} tables")
                    tables[name] = (liberty_reader.axis(groups[0], "index_1"),
                                    liberty_reader.axis(groups[0], "index_2"),
                                    liberty_reader.table(groups[0]))
            found[key] = tables
    return found


def states_of(logic) -> dict[tuple, list[dict]]:
    """The side states of each timed arc, by (pin, output, sense)."""
    found: dict[tuple, list] = {}
    for pin in logic.inputs:
        for output, state, sense in logic.timed_arcs(pin):
            found.setdefault((pin, output, sense), []).append(state)
    return found


def matched(library, logic) -> tuple[dict, dict]:
    groups, states = timing_groups(library, logic), states_of(logic)
    if set(groups) != set(states):
        extra = sorted(map(str, set(groups) - set(states)))
        lacking = sorted(map(str, set(states) - set(groups)))
        raise BetweenError(f"{logic.name}: timing groups do not match the truth table "
                           f"(not in it: {extra or 'none'}; not in Liberty: {lacking or 'none'})")
    indexes = {(tuple(index_1), tuple(index_2))
               for tables in groups.values() for index_1, index_2, _ in tables.values()}
    if len(indexes) != 1:
        raise BetweenError(f"{logic.name}: its tables have {len(indexes)} different indexes")
    return groups, states


# ----------------------------------------------------------------------------
# Models from the sign-off header
# ----------------------------------------------------------------------------

def header_models(header, process, devices, out) -> Path:
    """The header as a .lib section, with only the fet models that are used.

    Loading the kit's whole fet file takes longer than most units run, so its
    include is replaced by the subcircuits of the netlist's devices.
    """
    try:
        lines = Path(header).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise BetweenError(f"sign-off header: {error}") from None
    kept, fets = [], None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and \
                words[1].strip("\"'").endswith("/" + FET_MODELS):
            fets = Path(words[1].strip("\"'"))
        elif words and words[0].lower() == ".temp":
            continue
        else:
            kept.append(line)
    if fets is None:
        raise BetweenError(f"{header}: no include of {FET_MODELS}")
    try:
        blocks = trimmed.subcircuits(fets.read_text(encoding="utf-8"))
    except OSError as error:
        raise BetweenError(f"{header}: {error}") from None
    wanted = trimmed.chosen(blocks, devices, fets)
    text = [f"* Generated by hazel_ring.between from {header}; do not edit.",
            f"{trimmed.HEADER} {' '.join(wanted)}",
            f".lib {process}", *kept, *(blocks[name].rstrip("\n") for name in wanted),
            f".endl {process}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text), encoding="utf-8")
    return out


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def slowest(results: list[dict], output: str, edge: str, point) -> dict:
    """The figures of the side state with the largest delay; ties go to the first."""
    if not results:
        raise BetweenError("no side state to choose from")
    return max((result[point][(output, edge)] for result in results),
               key=lambda figures: figures["delay"])


def compare(logic, groups, states, results, chosen) -> list[dict]:
    """One row per table and point: ngspice, Liberty and the gap, in ps.

    results maps (pin, side state) to the points of that unit.
    """
    rows = []
    for (pin, output, sense), tables in sorted(groups.items()):
        found = [results[(pin, tuple(sorted(state.items())))] for state in states[(pin, output, sense)]]
        for point in chosen:
            for edge in ("rise", "fall"):
                figures = slowest(found, output, edge, point)
                for kind, pattern in KINDS.items():
                    index_1, index_2, table = tables[pattern.format(edge=edge)]
                    ngspice = figures[kind] * 1e3
                    liberty = liberty_reader.bilinear(index_1, index_2, table, *point) * 1e3
                    gap = liberty - ngspice
                    rows.append({"cell": logic.name, "pin": pin, "output": output,
                                 "sense": sense, "edge": edge, "kind": kind,
                                 "slew_ns": point[0], "load_pf": point[1],
                                 "ngspice_ps": ngspice, "liberty_ps": liberty, "gap_ps": gap,
                                 "share": abs(gap) / allowance(ngspice)})
    return rows


def worst(rows) -> dict:
    if not rows:
        raise BetweenError("no point compared")
    return max(rows, key=lambda row: row["share"])


def grid_check(rows) -> None:
    """Refuse a deck that does not give the table's own value at a grid point."""
    for row in rows:
        bound = max(GRID_SHARE * abs(row["ngspice_ps"]), GRID_PS)
        if abs(row["gap_ps"]) > bound:
            raise BetweenError(
                f"{row['cell']} {row['pin']} to {row['output']} {row['edge']} {row['kind']} at "
                f"the grid point {row['slew_ns']} ns, {row['load_pf']} pF: ngspice "
                f"{row['ngspice_ps']:.2f} ps against the table's {row['liberty_ps']:.2f} ps, "
                "so this deck is not the characteriser's")


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

def run(logic, corner, library, netlist, header, folder) -> tuple[list[dict], float]:
    """The rows between load points, checked at one grid point; processor seconds."""
    groups, states = matched(library, logic)
    tables = next(iter(groups.values()))
    index_1, index_2, _ = tables["cell_rise"]
    chosen = points(index_1, index_2)
    grid = (max(index_1), index_2[len(index_2) // 2])

    used = trimmed.devices(netlist)
    models = header_models(header, corner["process"], used, Path(folder) / "models.spice")
    count = sum(used.values())
    results, seconds = {}, 0.0
    for pin in logic.inputs:
        for state, outputs in plans.side_states(logic, pin).items():
            unit = plans.Unit(logic, corner, pin, state, tuple(outputs), [grid, *chosen], None,
                              max(index_2), str(Path(netlist).resolve()), str(models.resolve()),
                              count, plans._folder(Path(folder) / "units", "between", pin, state),
                              wave="between")
            result = run_unit(unit)
            results[(pin, state)] = result["points"]
            seconds += result["processor_s"]
    grid_check(compare(logic, groups, states, results, [grid]))
    return compare(logic, groups, states, results, chosen), seconds


def write_rows(rows, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def environment(corner_names) -> dict:
    """The sign-off run's corner, netlist, header and folder; each must be there."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BetweenError(f"not run by signoff: {', '.join(missing)} not set")
    found = {name: os.environ[name] for name in names}
    corner = corner_names.get(found["SIGNOFF_CORNER"])
    if corner is None:
        raise BetweenError(f"unknown corner {found['SIGNOFF_CORNER']}")
    try:
        agree = (corner["process"] == found["SIGNOFF_PROCESS"]
                 and abs(float(found["SIGNOFF_VDD"]) - corner["vdd"]) < 1e-9
                 and abs(float(found["SIGNOFF_TEMP"]) - corner["temp"]) < 1e-9)
    except ValueError:
        agree = False
    if not agree:
        raise BetweenError(f"the run's process, supply or temperature is not that of "
                           f"{corner['name']}")
    return {"corner": corner, **found}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.between")
    parser.add_argument("cell")
    parser.add_argument("--lib", default="build/lib/hazel_ring__{corner}.lib")
    parser.add_argument("--truth", default="cells/truth.toml")
    args = parser.parse_args(argv)

    try:
        found = environment(corners())
        corner = found["corner"]
        logic = truth.read(args.truth).get(args.cell)
        if logic is None:
            raise BetweenError(f"{args.truth}: no entry for {args.cell}")
        library = liberty_reader.read(args.lib.format(corner=corner["name"]))
        netlist = Path(found["SIGNOFF_NETLIST"])
        decks.subckt_ports(netlist, args.cell)
        rows, seconds = run(logic, corner, library, netlist, found["SIGNOFF_HEADER"],
                            found["SIGNOFF_DIR"])
        top = worst(rows)
    except (BetweenError, CharzError, CornerError, MeasureError, decks.DeckError,
            plans.UnitError, trimmed.ModelError, truth.TruthError,
            liberty_reader.LibertyError, OSError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 1

    write_rows(rows, Path(found["SIGNOFF_DIR"]) / "between.csv")
    misses = [row for row in rows if row["share"] > 1]
    print(f"# {len(rows)} points, {len(misses)} outside 5% or 2 ps, "
          f"{seconds:.1f} s of ngspice processor time")
    print(f"# worst: {top['pin']} to {top['output']} {top['edge']} {top['kind']} at "
          f"{top['slew_ns']} ns, {top['load_pf'] * 1e3:.3f} fF: ngspice {top['ngspice_ps']:.2f} ps, "
          f"Liberty {top['liberty_ps']:.2f} ps, gap {top['gap_ps']:+.2f} ps")
    print(f"gap_share = {top['share']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
