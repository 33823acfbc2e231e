# ----------------------------------------------------------------------------
# search.py  Greedy upper width and the width search
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import grid as g
from .model import CellModel, Limits

EXTRA_SITES = 4


class WidthError(Exception):
    pass


@dataclass
class Report:
    cell: str
    floor_sites: int
    upper_sites: int
    sites: int = 0
    below: str = ""                 # INFEASIBLE, UNKNOWN or FLOOR for the width one site down
    tried: list = field(default_factory=list)
    deterministic_time: float = 0.0
    access: dict = field(default_factory=dict)
    solved: tuple = ()              # the model and first solve at the kept width


def greedy_strips(devices):
    """Chain devices of one row into strips, growing either free end where a
    terminal net matches and the widths agree. Returns the strip count."""
    left = list(devices)
    strips = 0
    while left:
        strips += 1
        first = left.pop(0)
        ends = [first.source, first.drain]
        width = g.du(first.w)
        grown = True
        while grown:
            grown = False
            for d in left:
                if g.du(d.w) != width:
                    continue
                for side in (0, 1):
                    if ends[side] in (d.source, d.drain):
                        ends[side] = d.drain if ends[side] == d.source else d.source
                        left.remove(d)
                        grown = True
                        break
                if grown:
                    break
    return strips


def least_strips(devices):
    return 1 if devices else 0


def width_sites(cell, strips_of):
    best = 0
    for kind in "np":
        row = [d for d in cell.devices if d.kind == kind]
        if row:
            best = max(best, g.sites_for(g.least_width_um(len(row), strips_of(row))))
    return best


def find_width(cell, limits=Limits(), log=print):
    """Solve at the greedy width, then one site down while solved; above it
    while not."""
    floor = width_sites(cell, least_strips)
    upper = width_sites(cell, greedy_strips)
    report = Report(cell.name, floor, upper)

    statuses = {}
    solved = {}

    def attempt(sites):
        model = CellModel(cell, sites * g.SITE)
        solver, status, spent = model.feasible(limits)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solved[sites] = (model, (solver, status, spent))
        report.deterministic_time += spent
        report.tried.append((sites, solver.StatusName(status), spent))
        log(f"{cell.name}: {sites} sites {solver.StatusName(status)}")
        statuses[sites] = status
        return status in (cp_model.OPTIMAL, cp_model.FEASIBLE)

    best = None
    sites = upper
    while best is None:
        if sites > upper + EXTRA_SITES:
            tried = ", ".join(f"{s} sites {status}" for s, status, _ in report.tried)
            raise WidthError(f"{cell.name}: no solution up to {upper + EXTRA_SITES} sites "
                             f"(tried {tried}; {limits.feasibility} deterministic seconds each)")
        if attempt(sites):
            best = sites
        sites += 1

    while best > floor and (best - 1 not in statuses) and attempt(best - 1):
        best -= 1
    if best == floor:
        report.below = "FLOOR"
    else:
        report.below = "INFEASIBLE" if statuses[best - 1] == cp_model.INFEASIBLE else "UNKNOWN"
    report.sites = best
    report.solved = solved[best]
    return report


def search(cell, limits=Limits(), log=print):
    """The least width, then the layout optimised there."""
    report = find_width(cell, limits, log)
    best = report.sites
    model, start = report.solved
    solution, status, spent = model.optimise(limits, start)
    report.deterministic_time += spent
    if solution is None:
        raise WidthError(f"{cell.name}: {best} sites solved once but not again ({status})")
    report.access = {pin: len(points) for pin, points in solution.access.items()}
    return solution, report
