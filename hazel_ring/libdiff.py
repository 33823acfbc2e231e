# ----------------------------------------------------------------------------
# libdiff.py  Largest delay and slew change between two libraries
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

from . import liberty_reader

TABLES = {
    "cell_rise":       "delay",
    "cell_fall":       "delay",
    "rise_transition": "slew",
    "fall_transition": "slew",
}
TIME_UNITS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}     # ps per unit
SHARED     = 1e-9                                                          # relative


class LibdiffError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str | None
    when: str | None

    def __str__(self):
        text = f"{self.cell} pin {self.pin} related {self.related_pin}"
        if self.timing_sense:
            text += f" {self.timing_sense}"
        if self.when:
            text += f' when "{self.when}"'
        return text


@dataclass
class Point:
    arc: Arc
    table: str
    index_1: float
    index_2: float
    old_ps: float
    new_ps: float

    @property
    def ps(self) -> float:
        return abs(self.new_ps - self.old_ps)

    @property
    def percent(self) -> float:
        # A zero entry in the old table gives an infinite percentage if the new
        # entry differs, so the change is reported rather than hidden.
        if self.old_ps == 0:
            return 0.0 if self.new_ps == 0 else math.inf
        return self.ps / abs(self.old_ps) * 100


@dataclass
class Compared:
    arc: Arc
    table: str
    points: list[Point]


# ----------------------------------------------------------------------------
# Groups of each library
# ----------------------------------------------------------------------------

def load(path) -> liberty_reader.Group:
    try:
        return liberty_reader.read(path)
    except UnicodeDecodeError:
        raise LibdiffError(f"{path}: not UTF-8 text") from None


def time_scale(library) -> float:
    unit = library.attributes.get("time_unit")
    if unit not in TIME_UNITS:
        raise LibdiffError(f"{library.where()}: time_unit {unit!r} is not one of "
                           f"{', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def cells_of(library, chosen=None) -> dict[str, liberty_reader.Group]:
    found = {}
    for cell in library.subgroups("cell"):
        if len(cell.args) != 1:
            raise LibdiffError(f"{cell.where()}: cell needs exactly one name")
        name = cell.args[0]
        if name in found:
            raise LibdiffError(f"{cell.where()}: second cell {name}")
        found[name] = cell
    for name in chosen or ():
        if name not in found:
            raise LibdiffError(f"{library.path}: no cell {name}")
    if chosen is None:
        return found
    return {name: cell for name, cell in found.items() if name in chosen}


def arcs_of(cells) -> dict[Arc, liberty_reader.Group]:
    found = {}
    for name, cell in cells.items():
        for pin in cell.subgroups("pin"):
            for timing in pin.subgroups("timing"):
                related = timing.attributes.get("related_pin")
                if related is None:
                    raise LibdiffError(f"{timing.where()}: timing group has no related_pin")
                arc = Arc(name, ", ".join(pin.args), related,
                          timing.attributes.get("timing_sense"), timing.attributes.get("when"))
                if arc in found:
                    raise LibdiffError(f"{timing.where()}: second timing group for {arc}")
                found[arc] = timing
    return found


def tables_of(timing) -> dict[str, liberty_reader.Group]:
    found = {}
    for group in timing.groups:
        if group.kind not in TABLES:
            continue
        if group.kind in found:
            raise LibdiffError(f"{group.where()}: second {group.kind} in the timing group")
        found[group.kind] = group
    return found


def match(old, new, old_path, new_path, describe):
    for ours, theirs, other in ((old, new, new_path), (new, old, old_path)):
        for key, group in ours.items():
            if key not in theirs:
                raise LibdiffError(f"{group.where()}: {describe(key)} is missing from {other}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def index(group, axis) -> list[float]:
    text = group.complex_attribute(axis)
    if text is None:
        raise LibdiffError(f"{group.where()}: {group.kind} has no {axis}")
    values = [float(word) for word in text[0].split(",")]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibdiffError(f"{group.where()}: {group.kind}: {axis} does not increase")
    return values


def shared(old, new) -> list[tuple[int, int]]:
    """Positions in each index of the values that both indices hold."""
    return [(i, j) for i, a in enumerate(old) for j, b in enumerate(new)
            if math.isclose(a, b, rel_tol=SHARED, abs_tol=0.0)]


def compare_table(arc, kind, old, new, old_scale, new_scale) -> Compared:
    old_rows, new_rows = liberty_reader.table(old), liberty_reader.table(new)
    old_1, old_2 = index(old, "index_1"), index(old, "index_2")
    rows = shared(old_1, index(new, "index_1"))
    columns = shared(old_2, index(new, "index_2"))

    points = [Point(arc, kind, old_1[i], old_2[k],
                    old_rows[i][k] * old_scale, new_rows[j][l] * new_scale)
              for i, j in rows for k, l in columns]
    if not points:
        raise LibdiffError(f"{old.where()}: {kind} of {arc} shares no index point "
                           f"with {new.where()}")
    return Compared(arc, kind, points)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def differences(old, new, cells=None) -> list[Compared]:
    """Every delay and slew table of the old library against its match in the
    new one, in the old library's file order."""
    old_scale, new_scale = time_scale(old), time_scale(new)

    old_cells, new_cells = cells_of(old, cells), cells_of(new, cells)
    match(old_cells, new_cells, old.path, new.path, lambda name: f"cell {name}")
    old_arcs, new_arcs = arcs_of(old_cells), arcs_of(new_cells)
    match(old_arcs, new_arcs, old.path, new.path, lambda arc: f"timing group {arc}")

    compared = []
    for arc, timing in old_arcs.items():
        old_tables, new_tables = tables_of(timing), tables_of(new_arcs[arc])
        match(old_tables, new_tables, old.path, new.path, lambda kind: f"{kind} of {arc}")
        for kind, group in old_tables.items():
            compared.append(compare_table(arc, kind, group, new_tables[kind],
                                          old_scale, new_scale))
    return compared


def largest(compared) -> dict[str, Point]:
    """Point of the largest difference for each figure (delay_ps, delay_percent,
    slew_ps, slew_percent), the first in file order on a tie."""
    found = {}
    for table in compared:
        quantity = TABLES[table.table]
        for point in table.points:
            for measure in ("ps", "percent"):
                figure = f"{quantity}_{measure}"
                if figure not in found or getattr(point, measure) > getattr(found[figure], measure):
                    found[figure] = point
    for quantity in ("delay", "slew"):
        if f"{quantity}_ps" not in found:
            raise LibdiffError(f"no {quantity} table to compare")
    return found


def report(compared, found) -> list[str]:
    lines = []
    for quantity in ("delay", "slew"):
        for measure, unit in (("ps", "ps"), ("percent", "%")):
            point = found[f"{quantity}_{measure}"]
            lines.append(f"{quantity:5} {unit:2} {getattr(point, measure):10.3f}  "
                         f"{point.arc} {point.table} at ({point.index_1}, {point.index_2}), "
                         f"{point.old_ps:.3f} ps to {point.new_ps:.3f} ps")
    cells = {table.arc.cell for table in compared}
    arcs = {table.arc for table in compared}
    points = sum(len(table.points) for table in compared)
    lines.append(f"compared {points} points in {len(compared)} tables of {len(arcs)} "
                 f"timing groups in {len(cells)} cells")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.libdiff")
    parser.add_argument("old", help="Liberty of the reference library")
    parser.add_argument("new", help="Liberty of the rebuilt library")
    parser.add_argument("--cells", nargs="+", help="compare only these cells")
    args = parser.parse_args(argv)

    try:
        compared = differences(load(args.old), load(args.new), args.cells)
        lines = report(compared, largest(compared))
    except (LibdiffError, liberty_reader.LibertyError, OSError) as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
