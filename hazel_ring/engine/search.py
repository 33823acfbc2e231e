# ----------------------------------------------------------------------------
# search.py  Candidate orders, width by window re-solves, then access
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import columns as cols
from . import rules
from .model import SEED, CellModel, floor_width

# Engine budgets of the plan, wall seconds on one thread, by device count
BUDGETS = ((12, 30.0), (28, 180.0), (10 ** 6, 360.0))

# One deterministic second of CP-SAT took about 2 wall seconds on one thread
# for the solves of ha_fa_ema_1, model copies included.
WALL_PER_DETERMINISTIC = 2.0

CANDIDATES = 3                  # orders solved at most, best ranked first
FLOORED = 400                   # orders, by routing demand, whose floor is computed
WINDOWS = (12, 20)              # columns re-solved together, in turn
SPARE_SITES = 40                # sites past the floor that the positions may take
ACCESS_SITES = 1                # sites added at most for an input's access
ACCESS_WINDOW_SHARE = 2         # access window passes, in access-stage limits


class WidthError(Exception):
    pass


@dataclass
class Limits:
    first: float                # deterministic s of a candidate's first solve
    window: float               # deterministic s of one window re-solve
    total: float                # deterministic s of the width search
    objective: float            # deterministic s of each access stage

    @classmethod
    def for_cell(cls, cell):
        total = budget_seconds(cell) / WALL_PER_DETERMINISTIC
        return cls(first=total / 3, window=total / 40, total=total * 0.75, objective=total / 10)


def budget_seconds(cell):
    for devices, seconds in BUDGETS:
        if len(cell.devices) <= devices:
            return seconds
    return BUDGETS[-1][1]


@dataclass
class Trial:
    rank: int
    order: str
    floor: int
    status: str = ""
    first_width: int = None
    width: int = None
    deterministic_time: float = 0.0
    passes: list = field(default_factory=list)      # width after each window pass


@dataclass
class Report:
    cell: str
    floor_sites: int
    orders: int = 0
    trials: list = field(default_factory=list)
    sites: int = None
    below: str = ""                 # what is known of one site less
    deterministic_time: float = 0.0
    budget: float = 0.0
    access: dict = field(default_factory=dict)
    stages: list = field(default_factory=list)


def describe(order):
    return " ".join("|" if u.is_break else
                    f"{u.n.gate if u.n else '-'}/{u.p.gate if u.p else '-'}" for u in order)


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def candidates(cell, count=None):
    """The best ranked orders with the fewest breaks: by floor in sites, then
    by the most nets across one column gap, then by the columns that all
    nets cover. Only the orders of least routing demand get a floor, because
    the floor costs most of the ranking's time."""
    found = []
    breaks = cols.least_breaks(cell)
    while not found and breaks <= cols.least_breaks(cell) + cols.MORE_BREAKS:
        for order in cols.orders(cell, breaks):
            candidate = cols.Candidate(order, cols.build_columns(cell, order))
            cols.rank(cell, candidate, 0)
            found.append(candidate)
        breaks += 1
    if not found:
        raise WidthError(f"{cell.name}: no order of its devices")
    found.sort(key=lambda c: (c.density, c.span))
    kept = found[:FLOORED]
    for candidate in kept:
        cols.rank(cell, candidate, floor_width(candidate.columns))
    kept.sort(key=lambda c: c.key)
    # the best of each place of the breaks first, for orders that differ in
    # more than their tails
    chosen = []
    places = set()
    for candidate in kept:
        place = tuple(i for i, unit in enumerate(candidate.order) if unit.is_break)
        if place not in places:
            places.add(place)
            chosen.append(candidate)
    chosen += [c for c in kept if c not in chosen]
    return chosen[:count or CANDIDATES], len(found)


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------

class Solver:
    """One worker, a fixed seed and limits in deterministic time."""

    def __init__(self):
        self.spent = 0.0

    def run(self, model, limit, hint=None, linearization=1, presolve=0):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.linearization_level = linearization
        if presolve:
            # presolve takes wall time that deterministic time hardly counts
            solver.parameters.max_presolve_iterations = presolve
        solver.parameters.max_deterministic_time = max(limit, 0.01)
        if hint is not None:
            model.ClearHints()
            for var, value in hint:
                model.AddHint(var, value)
        status = solver.Solve(model)
        self.spent += solver.deterministic_time
        return solver, status


def values(model, solver):
    """(var, value) of every variable of the model."""
    return [(model.GetIntVarFromProtoIndex(i), solver.Value(model.GetIntVarFromProtoIndex(i)))
            for i in range(len(model.Proto().variables))]


def fix(model, index, value):
    domain = model.Proto().variables[index].domain
    domain.clear()
    domain.extend([value, value])


def fixed_copy(cell_model, keep, hint):
    """A copy of the model with every choice outside the columns `keep` fixed
    to its value in hint."""
    copy = cp_model.CpModel()
    copy.Proto().copy_from(cell_model.m.Proto())
    value = {var.Index(): v for var, v in hint}
    for k, lits in cell_model.choice.items():
        if k in keep:
            continue
        for lit in lits:
            fix(copy, lit.Index(), value[lit.Index()])
    return copy


def solved(status):
    return status in (cp_model.OPTIMAL, cp_model.FEASIBLE)


def first_solve(cell_model, limit, solver, trial, bound=None):
    """The least width that one solve of the whole model reaches, at most
    bound where one is given."""
    m = cell_model.m
    m.Minimize(cell_model.right)
    if bound is not None:
        m.Add(cell_model.right <= bound)
    result, status = solver.run(m, limit)
    trial.status = result.StatusName(status)
    if not solved(status):
        return None
    trial.first_width = trial.width = result.Value(cell_model.right)
    return values(m, result)


def compact(cell_model, best, limits, solver, trial, log):
    """Re-solves of column windows with the routing outside fixed and every
    position free. A window minimises the width, then the sum of the
    positions, so that it can gain where another part of the cell holds the
    width; a window never returns a wider cell. The passes end when a whole
    pass gains nothing or the budget is spent."""
    right = cell_model.right
    width = trial.width
    count = cell_model.count
    score = lambda value: count * value[right.Index()] + sum(value[x.Index()] for x in cell_model.x)
    current = score({var.Index(): v for var, v in best})
    routing = cell_model.routing
    for size in WINDOWS:
        while solver.spent < limits.total:
            gained = False
            for start in range(0, max(1, len(routing) - size // 2), max(1, size // 3)):
                if solver.spent >= limits.total:
                    break
                copy = fixed_copy(cell_model, set(routing[start:start + size]), best)
                xs = [copy.GetIntVarFromProtoIndex(x.Index()) for x in cell_model.x]
                objective = count * xs[-1] + sum(xs)
                copy.Add(xs[-1] <= width)
                copy.Add(objective <= current - 1)
                copy.Minimize(objective)
                result, status = solver.run(copy, limits.window, hint=best, linearization=0, presolve=1)
                if solved(status):
                    best = values(copy, result)
                    value = {var.Index(): v for var, v in best}
                    if value[right.Index()] < width:
                        log(f"  window {routing[start]}-{routing[min(start + size, len(routing)) - 1]}:"
                            f" width {width} -> {value[right.Index()]}")
                    width = value[right.Index()]
                    current = score(value)
                    gained = True
            trial.passes.append(width)
            if not gained:
                break
    trial.width = width
    return best


def finish(cell_model, sites, hint, limits, solver, stages_out, log, need=None):
    """At the kept width: the inputs with a point that the block's router can
    use are maximised, then the least access count over the inputs, then all
    points together, each stage hinted with the last and holding the value it
    reached. Window re-solves then raise the three together, and the drawn
    wire is minimised last. Where fewer than `need` inputs are proved
    routable, the stages stop there."""
    m = cell_model.m
    least, routable, total = cell_model.access(sites)
    # the three counts in one score, each outweighing all below it; no count
    # exceeds the number of points
    span = len(cell_model.points) + 1
    score = m.NewIntVar(0, span ** 3, "access_score")
    m.Add(score == span * span * routable + span * least + total)
    best = hint
    for name, objective in (("routable inputs", routable), ("least access", least),
                            ("access points", total)):
        m.Maximize(objective)
        found = stage(m, name, best, limits.objective, solver, stages_out, log)
        if found is None:
            return None if best is hint else best
        best, reached = found
        m.Add(objective >= reached)
        if need is not None and objective is routable and reached < need \
                and stages_out[-1]["status"] == "OPTIMAL":
            return best

    best = access_windows(cell_model, score, span, best, limits, solver, stages_out, log)
    m.Add(score >= value_of(best, score))

    m.Minimize(cell_model.wire_count())
    found = stage(m, "wire", best, limits.objective, solver, stages_out, log)
    return best if found is None else found[0]


def stage(m, name, hint, limit, solver, stages_out, log):
    """One objective stage: (values, reached), or None without a solution."""
    result, status = solver.run(m, limit, hint=hint)
    if not solved(status):
        stages_out.append({"stage": name, "status": result.StatusName(status)})
        return None
    reached = round(result.ObjectiveValue())
    stages_out.append({"stage": name, "status": result.StatusName(status), "value": reached})
    log(f"  {name}: {reached} ({result.StatusName(status)})")
    return values(m, result), reached


def value_of(assignment, var):
    return next(v for x, v in assignment if x.Index() == var.Index())


def access_windows(cell_model, score, span, best, limits, solver, stages_out, log):
    """Window re-solves of the access score with the routing outside the
    window fixed; a window is kept only where it raises the score. The
    passes end when one gains nothing or their share of the budget is spent."""
    current = value_of(best, score)
    routing = cell_model.routing
    size = WINDOWS[0]
    stop = solver.spent + ACCESS_WINDOW_SHARE * limits.objective
    passes = 0
    while solver.spent < stop:
        gained = False
        for start in range(0, max(1, len(routing) - size // 2), max(1, size // 3)):
            if solver.spent >= stop:
                break
            copy = fixed_copy(cell_model, set(routing[start:start + size]), best)
            target = copy.GetIntVarFromProtoIndex(score.Index())
            copy.Add(target >= current + 1)
            copy.Maximize(target)
            result, status = solver.run(copy, limits.window, hint=best, linearization=0, presolve=1)
            if solved(status):
                best = values(copy, result)
                current = result.Value(target)
                gained = True
        passes += 1
        if not gained:
            break
    counts = {"routable inputs": current // (span * span), "least access": current // span % span,
              "access points": current % span}
    stages_out.append({"stage": "access windows", "passes": passes, **counts})
    log(f"  access windows: {counts} after {passes} passes")
    return best


def names(hint):
    return {var.Name(): v for var, v in hint if var.Name()}


def access_model(cell, model, named, sites):
    """The access model of a width solution, which adds the pins' wider li1,
    and its hint, taken over by name with the right edge moved out to a whole
    number of sites."""
    stage_model = CellModel(cell, model.columns, model.upper, pins=True)
    named = dict(named)
    named[stage_model.right.Name()] = rules.SITE * sites
    start = [(stage_model.m.GetIntVarFromProtoIndex(i), named[v.name])
             for i, v in enumerate(stage_model.m.Proto().variables) if v.name in named]
    return stage_model, start


def search(cell, limits=None, log=print):
    """First solves of the best ranked orders, each bounded by the best width
    so far where that width is proved optimal, window re-solves of the one
    that reached the least width, then access at its width in whole sites,
    one site wider where an input has no point the router can use."""
    limits = limits or Limits.for_cell(cell)
    ranked, count = candidates(cell)
    floor = min(c.floor for c in ranked)
    report = Report(cell.name, cols.sites(floor), orders=count, budget=limits.total)
    solver = Solver()
    best = None
    for rank, candidate in enumerate(ranked):
        # a later order must come in at least one site narrower than a best
        # width proved optimal; under a bound from a width not proved, the
        # second order of ha_fa_ema_1 found no solution in its limit
        bound = None
        if best is not None and best[3].status == "OPTIMAL":
            bound = rules.SITE * (cols.sites(best[0]) - 1)
        trial = Trial(rank, describe(candidate.order), candidate.floor)
        if bound is not None and candidate.floor > bound:
            trial.status = "floor above the bound"
            report.trials.append(trial)
            continue
        upper = rules.SITE * (cols.sites(candidate.floor) + SPARE_SITES)
        model = CellModel(cell, candidate.columns, upper)
        before = solver.spent
        hint = first_solve(model, limits.first / len(ranked), solver, trial, bound)
        trial.deterministic_time = solver.spent - before
        report.trials.append(trial)
        log(f"{cell.name}: order {rank} ({trial.order}): {trial.status}, width {trial.width}, "
            f"{trial.deterministic_time:.2f} deterministic s")
        if hint is not None and (best is None or trial.width < best[0]):
            best = (trial.width, model, hint, trial)
    if best is None:
        report.deterministic_time = solver.spent
        raise WidthError(f"{cell.name}: no layout in {len(report.trials)} orders "
                         f"({', '.join(t.status for t in report.trials)})")
    _, model, hint, trial = best
    if trial.status != "OPTIMAL":
        before = solver.spent
        hint = compact(model, hint, limits, solver, trial, log)
        trial.deterministic_time += solver.spent - before
        log(f"{cell.name}: order {trial.rank} after window passes: width {trial.width}")
    report.sites = cols.sites(trial.width)
    report.below = "infeasible for the kept order" if trial.status == "OPTIMAL" else "not proved"
    named = names(hint)
    inputs = len([p for p in cell.inputs if p in model.nets])
    for sites in range(report.sites, report.sites + ACCESS_SITES + 1):
        stage_model, start = access_model(cell, model, named, sites)
        stages = []
        need = inputs if sites < report.sites + ACCESS_SITES else None
        found = finish(stage_model, sites, start, limits, solver, stages, log, need)
        if found is not None:
            counted = [s for s in stages if s["stage"] == "access windows"]
            kept = (sites, stage_model, found, stages)
            if counted and counted[0]["routable inputs"] == inputs:
                break
            routable = counted[0]["routable inputs"] if counted else \
                next(s.get("value") for s in stages if s["stage"] == "routable inputs")
            log(f"{cell.name}: at {sites} sites {routable} inputs have a point the router can use")
    sites, model, hint, report.stages = kept
    report.deterministic_time = solver.spent
    value = {var.Index(): v for var, v in hint}
    solution = model.solution(lambda var: value[var.Index()])
    report.sites = sites
    report.access = {pin: len(solution.access.get(pin, [])) for pin in cell.inputs}
    return solution, report
