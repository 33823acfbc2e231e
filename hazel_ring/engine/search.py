# ----------------------------------------------------------------------------
# search.py  Greedy placement, bounds and the width search
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import grid as g
from . import rules
from .model import CellModel, Limits

EXTRA_SITES = 4
ESCALATIONS = 4                 # doublings of a width's limit while it stays unknown
GREEDY_STEPS = 20000            # search nodes of the greedy ordering

# Engine budgets of the plan, wall seconds on one thread, by device count
BUDGETS = ((12, 30.0), (28, 180.0), (10**6, 360.0))

# One deterministic second of CP-SAT took about 5 wall seconds on one thread
# for ha_fa_bxfa_1 on the 8-core machine, with other solves beside it.
WALL_PER_DETERMINISTIC = 5.0


class WidthError(Exception):
    pass


@dataclass
class Attempt:
    sites: int
    status: str                     # OPTIMAL, FEASIBLE, INFEASIBLE or UNKNOWN
    spent: float                    # deterministic seconds
    by: str                         # "bound" (placement and cut) or "model"
    factor: int = 1                 # the limit as a multiple of the budget's


@dataclass
class Report:
    cell: str
    floor_sites: int
    upper_sites: int
    budget: float = 0.0             # deterministic seconds for the whole cell
    factor: int = 1                 # the limits used, as a multiple of those from the budget
    sites: int = 0
    below: str = ""                 # INFEASIBLE, UNKNOWN or FLOOR for the width one site down
    tried: list = field(default_factory=list)
    deterministic_time: float = 0.0
    access: dict = field(default_factory=dict)
    stages: list = field(default_factory=list)  # status of each objective stage
    solved: tuple = ()              # the model and first solve at the kept width


# ----------------------------------------------------------------------------
# Limits from the budget
# ----------------------------------------------------------------------------

def budget_seconds(cell):
    for devices, seconds in BUDGETS:
        if len(cell.devices) <= devices:
            return seconds
    raise AssertionError("unreachable")


def limits_for(cell):
    """Work limits of one cell: a third of the budget for the three objective
    stages, a fifth of it for any one width solve, and a fiftieth for each
    placement bound. Only the width solves are raised where a width stays
    unknown; the objective stages start from a complete layout."""
    total = budget_seconds(cell) / WALL_PER_DETERMINISTIC
    return Limits(feasibility=total / 5, objective=total / 9, bound=total / 50), total


# ----------------------------------------------------------------------------
# Least width and greedy placement
# ----------------------------------------------------------------------------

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


def _units(cell):
    """Columns to fill: an n and a p device on one gate net where the net
    drives as many of each, else a device alone."""
    units = []
    for net in sorted({d.gate for d in cell.devices}):
        n = [d for d in cell.devices if d.kind == "n" and d.gate == net]
        p = [d for d in cell.devices if d.kind == "p" and d.gate == net]
        if len(n) == len(p):
            units += list(zip(n, p))
        else:
            units += [(d, None) for d in n] + [(None, d) for d in p]
    return units


def _order(cell):
    """An order and orientation of the units that shares as many contacts as
    the step count allows: depth first, sharing moves tried first."""
    units = _units(cell)
    best = {"breaks": None, "sequence": None}
    steps = [0]

    def walk(sequence, used, ends, breaks):
        steps[0] += 1
        if best["breaks"] is not None and breaks >= best["breaks"]:
            return
        if len(used) == len(units):
            best["breaks"], best["sequence"] = breaks, list(sequence)
            return
        if steps[0] > GREEDY_STEPS:
            return
        moves = []
        for i, (n, p) in enumerate(units):
            if i in used:
                continue
            for fn in ((0, 1) if n else (0,)):
                for fp in ((0, 1) if p else (0,)):
                    shared = 0
                    new_ends = dict(ends)
                    for kind, device, flip in (("n", n, fn), ("p", p, fp)):
                        if device is None:
                            new_ends[kind] = None
                            continue
                        end = ends.get(kind)
                        left_net, right_net = CellModel.sides(device, flip)
                        if end is not None and left_net == end[0] and g.du(device.w) == end[1]:
                            shared += 1
                        new_ends[kind] = (right_net, g.du(device.w))
                    present = (n is not None) + (p is not None)
                    cost = 0 if shared == present and sequence else (1 if sequence else 0)
                    moves.append((cost, -shared, i, fn, fp, new_ends))
        moves.sort(key=lambda m: (m[0], m[1], m[2], m[3], m[4]))
        for cost, _, i, fn, fp, new_ends in moves:
            sequence.append((i, fn, fp, cost))
            used.add(i)
            walk(sequence, used, new_ends, breaks + cost)
            used.discard(i)
            sequence.pop()
            if steps[0] > GREEDY_STEPS and best["sequence"] is not None:
                return

    walk([], set(), {}, 0)
    return units, best["sequence"]


def greedy_placement(cell):
    """Columns, flips and gate contacts from the greedy order, with a break
    wherever a row cannot share or the contacts of neighbouring gates cannot
    keep poly.2. Returns (sites, placement, pads)."""
    units, sequence = _order(cell)
    heights = rules.pad_heights(cell)
    first_gate = g.EDGE_CONTACT // g.COLUMN
    placement = {}
    pads = {}
    last = {"n": None, "p": None}
    ends = {"n": None, "p": None}
    last_gate = None
    starts = set()
    for i, fn, fp, _ in sequence:
        n, p = units[i]
        members = [(kind, device, flip) for kind, device, flip in (("n", n, fn), ("p", p, fp))
                   if device is not None]
        k = first_gate if last_gate is None else last_gate + 2
        moved = True
        while moved:
            moved = False
            for kind, device, flip in members:
                if last[kind] is None:
                    continue
                gap = k - 1 - last[kind]
                shares = ends[kind] == (CellModel.sides(device, flip)[0], g.du(device.w))
                if (gap == 0 and shares) or gap >= g.BREAK:
                    continue
                k = last[kind] + g.BREAK + 1
                moved = True

        # a contact that cannot alternate with the gate before: jog that one
        # off its strip's start, else break both rows
        y = _pad_for(n, p, heights, pads.get(k - 2))
        if y is None and k - 2 in starts and pads[k - 2][0] == k - 2:
            pads[k - 2] = (k - 3, pads[k - 2][1])
            y = _pad_for(n, p, heights, None)
        if y is None:
            k += g.BREAK
            y = _pad_for(n, p, heights, None)
        if last_gate is None or k != last_gate + 2:
            starts.add(k)

        for kind, device, flip in members:
            placement[device.name] = (k, flip, k - 1, k + 1)
            last[kind] = k + 1
            ends[kind] = (CellModel.sides(device, flip)[1], g.du(device.w))
        for kind in "np":
            if kind not in [m[0] for m in members]:
                ends[kind] = None
        pads[k] = (k, y)
        last_gate = k
    right = max(c for c in last.values() if c is not None)
    width_um = ((right + 1) * g.COLUMN + g.EDGE_CONTACT) * 0.005
    return g.sites_for(width_um), placement, pads


def _pad_for(n, p, heights, previous):
    """A contact height legal for both devices and 0.48 um or more from the
    previous gate's contact."""
    for y in heights:
        ok = True
        for device in (n, p):
            if device is None:
                continue
            w = g.du(device.w)
            if not rules.pad_contact_legal(device.kind, w, 0, y,
                                           rules.diffusion(device.kind, w, -g.COLUMN, g.COLUMN)):
                ok = False
        if ok and previous is not None and not rules.neighbour_pads_legal(abs(y - previous[1])):
            ok = False
        if ok:
            return y
    return None


# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

def find_width(cell, limits=None, log=print):
    """Solve at the greedy width, then one site down while solved; above it
    while not. Each width is first put to the placement bound with the cut
    bound, which alone may prove it infeasible. A width the joint model leaves
    unknown is tried again at twice the limit, up to ESCALATIONS times, so that
    a cell over its budget is measured instead of failing; a fixed limit
    (limits given) is never raised."""
    if limits is None:
        limits, total = limits_for(cell)
        factors = [2 ** i for i in range(ESCALATIONS + 1)]
    else:
        total = 3 * limits.feasibility + 3 * limits.objective
        factors = [1]
    floor = width_sites(cell, least_strips)
    greedy_sites, placement, pads = greedy_placement(cell)
    upper = max(floor, greedy_sites)
    report = Report(cell.name, floor, upper, budget=total)

    statuses = {}
    solved = {}

    def attempt(sites):
        width = sites * g.SITE
        bound = CellModel(cell, width, routing=False, exclude_mirror=True, cut_bound=True)
        solver, status, spent = bound.feasible(limits.bound)
        report.deterministic_time += spent
        if status == cp_model.INFEASIBLE:
            report.tried.append(Attempt(sites, "INFEASIBLE", spent, "bound"))
            log(f"{cell.name}: {sites} sites INFEASIBLE by the placement and cut bounds")
            statuses[sites] = status
            return False
        model = CellModel(cell, width)
        fits = max(k for k, *_ in placement.values()) + 1 < model.count
        for factor in factors:
            if fits:
                model.hint_placement(placement, pads)
            solver, status, spent = model.feasible(limits.feasibility * factor)
            report.deterministic_time += spent
            name = solver.StatusName(status)
            report.tried.append(Attempt(sites, name, spent, "model", factor))
            log(f"{cell.name}: {sites} sites {name} at {factor} x the limit")
            statuses[sites] = status
            if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                solved[sites] = (model, (solver, status, spent))
                report.factor = max(report.factor, factor)
                return True
            if status == cp_model.INFEASIBLE:
                return False
        return False

    best = None
    sites = upper
    while best is None:
        if sites > upper + EXTRA_SITES:
            tried = ", ".join(f"{a.sites} sites {a.status}" for a in report.tried)
            raise WidthError(f"{cell.name}: no solution up to {upper + EXTRA_SITES} sites "
                             f"(tried {tried}; {limits.feasibility * factors[-1]:.1f} "
                             f"deterministic seconds at most for a width)")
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


def search(cell, limits=None, log=print):
    """The least width, then the layout optimised there."""
    report = find_width(cell, limits, log)
    if limits is None:
        limits = limits_for(cell)[0]
    best = report.sites
    model, start = report.solved
    solution, status, spent = model.optimise(limits, start)
    report.deterministic_time += spent
    if solution is None:
        raise WidthError(f"{cell.name}: {best} sites solved once but not again ({status})")
    report.access = {pin: len(points) for pin, points in solution.access.items()}
    report.stages = list(model.stages)
    return solution, report
