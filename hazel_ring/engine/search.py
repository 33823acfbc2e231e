# ----------------------------------------------------------------------------
# search.py  Candidate search over widths, trials, cuts and the final solve
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import candidates as cand
from . import grid as g
from .model import CellModel, Limits
from .router import Router, hint_values

EXTRA_SITES = 4
MORE_BREAKS = 2                 # breaks past the least count that the search tries
MAZE_CAP = 200                  # candidates given to the maze router at one width
MAX_FACTOR = 8                  # the trial budget doubles up to this many times its share
ROUTED_KEEP = 3                 # routed candidates compared by access before the objective

# Engine budgets of the plan, wall seconds on one thread, by device count
BUDGETS = ((12, 30.0), (28, 180.0), (10**6, 360.0))

# One deterministic second of CP-SAT took about 3 wall seconds on one thread
# for the trials of ha_fa_ema_1, presolve of each copy included.
WALL_PER_DETERMINISTIC = 3.0


class WidthError(Exception):
    pass


@dataclass
class Trial:
    sites: int
    rank: int                       # place in the ranked list at its width
    status: str                     # OPTIMAL, FEASIBLE, INFEASIBLE or UNKNOWN
    spent: float                    # deterministic seconds
    maze: bool = False              # whether a maze route hinted it
    cut: int = 0                    # relative choices in the cut it added


@dataclass
class Width:
    sites: int
    breaks: tuple                   # break counts of the candidates
    factor: int = 1                 # the trial budget as a multiple of its share
    joint: str = ""                 # status of the joint solve where no candidate routed
    orders: int = 0                 # Euler orders found
    screened: int = 0
    refused: int = 0                # by the screen
    excluded: int = 0               # by an earlier cut
    tried: int = 0
    infeasible: int = 0
    unknown: int = 0
    routed: int = 0
    reasons: dict = field(default_factory=dict)

    def status(self):
        if self.routed:
            return "ROUTED"
        if self.unknown or self.screened - self.refused - self.excluded > self.tried:
            return "UNKNOWN"
        return "INFEASIBLE"


@dataclass
class Report:
    cell: str
    floor_sites: int
    budget: float = 0.0             # deterministic seconds for the whole cell
    sites: int = 0
    below: str = ""                 # INFEASIBLE, UNKNOWN or FLOOR for the width one site down
    widths: list = field(default_factory=list)
    trials: list = field(default_factory=list)
    cuts: int = 0
    deterministic_time: float = 0.0
    access: dict = field(default_factory=dict)
    stages: list = field(default_factory=list)  # status of each objective stage
    scores: list = field(default_factory=list)  # access score of each routed candidate


# ----------------------------------------------------------------------------
# Limits from the budget
# ----------------------------------------------------------------------------

def budget_seconds(cell):
    for devices, seconds in BUDGETS:
        if len(cell.devices) <= devices:
            return seconds
    raise AssertionError("unreachable")


def limits_for(cell):
    """Work limits of one cell from its budget: each trial a fiftieth of it,
    half of it for all trials, and a ninth for each of the three objective
    stages."""
    total = budget_seconds(cell) / WALL_PER_DETERMINISTIC
    return Limits(feasibility=total / 2, objective=total / 9, trial=total / 50), total


def floor_sites(cell):
    """The least-width formula with the least break count of the rows."""
    return g.sites_for(width_um(cell, cand.least_breaks(cell)))


def width_um(cell, breaks):
    devices = max(sum(1 for d in cell.devices if d.kind == kind) for kind in "np")
    return g.least_width_um(devices, breaks + 1)


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

def fixed_literals(model, candidate):
    """(literal, value) of every placement, pad and bar variable that the
    candidate decides."""
    out = []
    for (name, k, flip, left, right), var in model.place.items():
        out.append((var, candidate.placement.get(name) == (k, flip, left, right)))
    pads = cand.pad_keys(candidate)
    for key, var in model.pad.items():
        out.append((var, key in pads))
    for (k, j, y), var in model.bar.items():
        out.append((var, candidate.bars.get(k) == (j, y)))
    return out


def fixed_copy(model, literals):
    """A copy of the joint model with each (literal, value) fixed through its
    variable's domain."""
    copy = model.m.Clone()
    proto = copy.Proto()
    for var, value in literals:
        domain = proto.variables[var.Index()].domain
        domain.clear()
        domain.extend([int(value), int(value)])
    return copy


def fits(model, candidate):
    return (all(key in model.place for key in
                ((name,) + where for name, where in candidate.placement.items()))
            and all(key in model.pad for key in cand.pad_keys(candidate))
            and all((k, j, y) in model.bar for k, (j, y) in candidate.bars.items()))


def trial(model, candidate, limit, routes=None):
    """The joint model with the candidate's placement fixed through the
    variables' domains, no objective and one worker. A maze route of the
    candidate, where one was found, hints the routing variables."""
    copy = fixed_copy(model, fixed_literals(model, candidate))
    proto = copy.Proto()
    if routes is not None:
        values = hint_values(model, routes)
        proto.solution_hint.vars.extend(list(values))
        proto.solution_hint.values.extend(list(values.values()))
    solver = CellModel.solver(limit)
    status = solver.Solve(copy)
    values = list(solver.ResponseProto().solution) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else None
    candidate.model = copy if values is not None else None
    return solver.StatusName(status), solver.deterministic_time, values


def fixed_part(model, candidate, names):
    """(literal, value) of the placement of the named devices and of the gate
    contacts of their columns; everything else is left free."""
    columns = {candidate.placement[name][0] for name in names}
    out = []
    for (name, k, flip, left, right), var in model.place.items():
        if name in names:
            out.append((var, candidate.placement[name] == (k, flip, left, right)))
    pads = cand.pad_keys(candidate)
    for key, var in model.pad.items():
        if key[0] in columns:
            out.append((var, key in pads))
    for (k, j, y), var in model.bar.items():
        if k in columns:
            out.append((var, candidate.bars.get(k) == (j, y)))
    return out


def core(model, cell, candidate, limit):
    """The devices whose placement alone stays infeasible, found by deletion:
    each gate column's devices are freed in turn, and stay free where the
    copy with the rest fixed through the domains is still proved infeasible.
    An assumption core of the whole joint model was tried first and ran out
    of its limit on every infeasible candidate of ha_fa_bxfa_1, because
    presolve cannot use assumptions. Returns the devices and the time."""
    columns = {}
    for name, (k, *_) in candidate.placement.items():
        columns.setdefault(k, []).append(name)
    kept = [names for _, names in sorted(columns.items())]
    spent = 0.0
    for names in list(kept):
        rest = {n for group in kept if group is not names for n in group}
        copy = fixed_copy(model, fixed_part(model, candidate, rest))
        solver = CellModel.solver(limit / len(columns))
        status = solver.Solve(copy)
        spent += solver.deterministic_time
        if status == cp_model.INFEASIBLE:
            kept.remove(names)
    return {n for group in kept for n in group}, spent


def access_score(model, candidate, values, limit):
    """(pins the detailed router can use, least, total) access points that a
    routed candidate reaches with its placement kept, from one short solve
    hinted with its routing."""
    copy = candidate.model.Clone()
    counts = list(model.access_count.values())
    if not counts:
        return (0, 0, 0)
    least = copy.NewIntVar(0, len(model.grid.tracks), "score_least")
    copy.AddMinEquality(least, counts)
    scale = len(model.grid.tracks) * len(counts) + 1
    copy.Maximize(sum(model.routable_pins) * scale * scale + least * scale + sum(counts))
    proto = copy.Proto()
    proto.solution_hint.vars.extend(list(range(len(values))))
    proto.solution_hint.values.extend(list(values))
    solver = CellModel.solver(limit)
    status = solver.Solve(copy)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return (0, 0, 0)
    return (sum(solver.Value(r) for r in model.routable_pins), solver.Value(least),
            sum(solver.Value(c) for c in counts))


def joint(model, limit):
    """One solve of a copy of the joint model with its placement free."""
    copy = model.m.Clone()
    solver = CellModel.solver(limit)
    status = solver.Solve(copy)
    values = list(solver.ResponseProto().solution) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else None
    return solver.StatusName(status), solver.deterministic_time, values, copy


def candidate_key(candidate):
    return (candidate.sites, candidate.order, tuple(sorted(candidate.placement.items())),
            tuple(sorted(cand.pad_keys(candidate))), tuple(sorted(candidate.bars.items())))


def cut_of(candidate, names):
    """The candidate's relative choices among the devices of a core."""
    return frozenset(f for f in candidate.facts if all(n in names for n in f[1:] if n in candidate.placement))


# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

def screened(cell, sites, breaks, width):
    """Candidates at one width that pass the screen, best first."""
    count = len(g.Grid(sites * g.SITE).columns)
    kept = []
    for b in breaks:
        units, found, orders = cand.candidates(cell, sites, b)
        width.orders += orders
        for c in found:
            width.screened += 1
            why, rank = cand.screen(cell, c, count)
            if why:
                width.refused += 1
                width.reasons[why] = width.reasons.get(why, 0) + 1
                continue
            c.rank = rank
            c.facts = cand.facts_of(cell, c)
            kept.append(c)
    kept.sort(key=lambda c: c.rank)
    return kept


def search(cell, limits=None, log=print, budget=None):
    """The least width with a routed candidate, then the layout optimised
    there. Widths rise from the floor; a width with no candidate past the
    screen moves on to the width of one more strip. Limits from the budget
    double where the trials' share runs out at a width, so that a cell over
    its budget is measured instead of failing; limits given are kept."""
    most = MAX_FACTOR
    if limits is None:
        limits, total = limits_for(cell)
    else:
        total = budget or (limits.feasibility + 3 * limits.objective)
        most = 1
    for d in cell.devices:
        if d.gate in ("VGND", "VPWR"):
            raise WidthError(f"{cell.name}: {d.name} has its gate tied to {d.gate}, "
                             f"which the engine does not draw yet")
    least = cand.least_breaks(cell)
    floor = floor_sites(cell)
    report = Report(cell.name, floor, budget=total)
    cuts = []
    spent = 0.0
    sites = floor
    factor = 1
    tried_keys = set()
    while True:
        if sites > floor + EXTRA_SITES:
            tried = ", ".join(f"{w.sites} sites {w.status()}" for w in report.widths)
            raise WidthError(f"{cell.name}: no routed candidate up to {floor + EXTRA_SITES} sites "
                             f"({tried}; {report.cuts} cuts; {spent:.1f} deterministic seconds)")
        breaks = tuple(b for b in range(least, least + MORE_BREAKS + 1)
                       if g.sites_for(width_um(cell, b)) <= sites)
        width = Width(sites, breaks, factor=factor)
        report.widths.append(width)
        kept = screened(cell, sites, breaks, width)
        log(f"{cell.name}: {sites} sites, {width.screened} candidates screened, {len(kept)} passed")
        if not kept:
            sites = max(sites + 1, g.sites_for(width_um(cell, breaks[-1] + 1)))
            continue
        model = CellModel(cell, sites * g.SITE)
        routed = None
        kept_routes = []
        count = len(model.grid.columns)
        deferred = []
        mazes = 0
        queue = list(enumerate(kept))
        while (queue or deferred) and routed is None and spent < limits.feasibility * factor:
            if not queue or mazes == MAZE_CAP and deferred:
                queue, deferred = queue + deferred, []
            rank, candidate = queue.pop(0)
            key = candidate_key(candidate)
            if key in tried_keys:
                continue
            if cand.excluded(candidate.facts, cuts):
                width.excluded += 1
                continue
            if rank >= 0:
                why = cand.paths(cell, candidate, count)
                if why:
                    width.refused += 1
                    width.reasons[why] = width.reasons.get(why, 0) + 1
                    continue
                if not fits(model, candidate):
                    continue
                # candidates that the maze router cannot route wait until
                # every other has been tried
                if mazes < MAZE_CAP:
                    mazes += 1
                    candidate.routes = Router(model, cell, candidate).route()
                    if candidate.routes is None:
                        deferred.append((-1 - rank, candidate))
                        continue
                else:
                    candidate.routes = None
            status, time, values = trial(model, candidate, limits.trial, candidate.routes)
            tried_keys.add(key)
            spent += time
            width.tried += 1
            entry = Trial(sites, rank if rank >= 0 else -1 - rank, status, time,
                          candidate.routes is not None)
            report.trials.append(entry)
            if values is not None:
                width.routed += 1
                kept_routes.append((candidate, status, values))
                if len(kept_routes) == ROUTED_KEEP:
                    break
                continue
            if status == "INFEASIBLE":
                width.infeasible += 1
                names, time = core(model, cell, candidate, limits.trial)
                spent += time
                entry.spent += time
                if names:
                    cut = cut_of(candidate, names)
                    if cut:
                        cuts.append(cut)
                        entry.cut = len(cut)
                        report.cuts += 1
            else:
                width.unknown += 1
        if not kept_routes:
            # no candidate routed: the joint model itself, placement free
            status, time, values, copy = joint(model, limits.feasibility)
            spent += time
            width.joint = status
            if values is not None:
                whole = cand.Candidate(sites, (), {}, {}, {})
                whole.model = copy
                kept_routes.append((whole, status, values))
                width.routed += 1
        if kept_routes:
            scores = [access_score(model, c, v, limits.trial) for c, _, v in kept_routes]
            routed = kept_routes[scores.index(max(scores))]
            report.scores = scores
        log(f"{cell.name}: {sites} sites {width.status()}, {width.tried} tried, "
            f"{width.infeasible} infeasible, {width.unknown} unknown")
        if routed:
            break
        if spent >= limits.feasibility * factor and factor < most:
            # the budget ran out at this width: measure the overrun instead
            # of failing, with every candidate tried so far left out
            factor *= 2
            continue
        sites += 1
    report.deterministic_time = spent
    report.sites = sites
    below = [w for w in report.widths if w.sites == sites - 1]
    if sites == floor:
        report.below = "FLOOR"
    else:
        report.below = below[0].status() if below else "NOT TRIED"

    # The objective stages keep the routed candidate's placement. On the
    # joint model with the placement free each stage ended at its limit, and
    # ha_fa_bxfa_1 kept one access point on B, which the routed block's
    # detailed router could not reach (DRT-0073).
    candidate, status, values = routed
    model.m = candidate.model
    solution, time = model.optimise(limits, (status, values))
    report.deterministic_time += time
    report.access = {pin: len(points) for pin, points in solution.access.items()}
    report.stages = list(model.stages)
    return solution, report
