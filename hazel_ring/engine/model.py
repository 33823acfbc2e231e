# ----------------------------------------------------------------------------
# model.py  Joint placement and routing model in CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import grid as g
from .netlist import SUPPLIES

RAILS = {"n": "VGND", "p": "VPWR"}
SEED = 20261219


@dataclass
class Solution:
    width: int
    grid: g.Grid
    placement: dict            # device name -> (gate column, flipped)
    poly_rows: dict            # gate column -> (column, row) of its poly contact
    li: dict                   # (k, r) -> net
    m1: dict                   # (k, r) -> net
    vias: dict                 # (k, r) -> net
    access: dict               # input pin -> list of track points
    status: str


@dataclass
class Limits:
    feasibility: float = 30.0  # deterministic time of one solve at one width
    objective: float = 10.0    # deterministic time of one objective stage


def strap_rows(kind, height, net):
    """Licon rows of a diffusion contact, and whether its li1 runs to the rail.
    Licons sit on routing rows, two rows apart as licon.2 needs."""
    if kind == "n":
        rows = g.Grid.n_contact_rows(height)[0::2]
    else:
        rows = sorted(sorted(g.Grid.p_contact_rows(height), reverse=True)[0::2])
    if not rows:
        raise ValueError(f"no contact row for a {height} unit {kind} diffusion")
    return rows, net == RAILS[kind]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class CellModel:
    """Placement and routing of one folded cell at one width.

    Routing nodes lie on the odd rows, the platform's li1 tracks, so wires of
    two nets on neighbouring rows keep li.3 and m1.2 and only neighbouring
    columns conflict. Shapes that run past a node by the li.5 extension (licon
    straps, poly contacts) also block the rows either side for other nets."""

    def __init__(self, cell, width, routing=True):
        self.cell = cell
        self.width = width
        self.devices = list(cell.devices)
        self.by_name = {d.name: d for d in self.devices}
        self.rows = {"n": [d for d in self.devices if d.kind == "n"],
                     "p": [d for d in self.devices if d.kind == "p"]}
        n_height = max([g.du(d.w) for d in self.rows["n"]] or [g.du(0.42)])
        p_height = max([g.du(d.w) for d in self.rows["p"]] or [g.du(0.42)])
        self.grid = g.Grid(width, n_height, p_height)
        used = {n for d in self.devices for n in (d.drain, d.gate, d.source)}
        self.nets = sorted((used | set(cell.inputs) | set(cell.outputs)) - {"VNB", "VPB"})
        self.signals = [n for n in self.nets if n not in SUPPLIES]
        self.inputs = list(cell.inputs)
        self.count = len(self.grid.columns)
        self.track_rows = [r for r in self.grid.li_rows if r % 2 == 1]
        self.m = cp_model.CpModel()
        self._build(routing)

    def _bool(self, name):
        return self.m.NewBoolVar(name)

    def _or(self, literals, name):
        var = self._bool(name)
        if not literals:
            self.m.Add(var == 0)
            return var
        self.m.AddBoolOr(literals).OnlyEnforceIf(var)
        for lit in literals:
            self.m.AddImplication(lit, var)
        return var

    def _build(self, routing):
        self._placement()
        self.difftap_spacing()
        self.poly_spacing()
        self._pairing()
        if not routing:
            return
        self._nodes()
        self._straps()
        self._poly_contacts()
        self.li_spacing()
        self.li_notch()
        self.li_area()
        self.m1_spacing()
        self.m1_edge_margin()
        self.ct_spacing()
        self.m1_area()
        self._connectivity()
        self._access()

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def _placement(self):
        gr = self.grid
        self.place = {}
        self.term = {}
        self.gnet = {}
        self.gate = {}
        for kind in "np":
            diffusion = sorted({n for d in self.rows[kind] for n in (d.drain, d.source)})
            gates = sorted({d.gate for d in self.rows[kind]})
            for k in range(self.count):
                for n in diffusion:
                    self.term[kind, k, n] = self._bool(f"term_{kind}_{k}_{n}")
                for n in gates:
                    self.gnet[kind, k, n] = self._bool(f"gnet_{kind}_{k}_{n}")
            term_from = {key: [] for key in self.term if key[0] == kind}
            gate_from = {key: [] for key in self.gnet if key[0] == kind}
            for d in self.rows[kind]:
                choices = []
                for k in gr.gate_columns:
                    for flip in (0, 1):
                        var = self._bool(f"place_{d.name}_{k}_{flip}")
                        self.place[d.name, k, flip] = var
                        choices.append(var)
                        left, right = self.sides(d, flip)
                        self.m.AddImplication(var, self.term[kind, k - 1, left])
                        self.m.AddImplication(var, self.term[kind, k + 1, right])
                        self.m.AddImplication(var, self.gnet[kind, k, d.gate])
                        term_from[kind, k - 1, left].append(var)
                        term_from[kind, k + 1, right].append(var)
                        gate_from[kind, k, d.gate].append(var)
                self.m.AddExactlyOne(choices)
            for table, sources in ((self.term, term_from), (self.gnet, gate_from)):
                for key, lits in sources.items():
                    if lits:
                        self.m.AddBoolOr(lits).OnlyEnforceIf(table[key])
                    else:
                        self.m.Add(table[key] == 0)
            for k in range(self.count):
                here = [v for (name, kc, f), v in self.place.items()
                        if kc == k and self.by_name[name].kind == kind]
                self.gate[kind, k] = self._or(here, f"gate_{kind}_{k}")
                self.m.Add(self.contact(kind, k) + self.gate[kind, k] <= 1)
            self._equal_width_sharing(kind)

    @staticmethod
    def sides(device, flip):
        return (device.source, device.drain) if flip == 0 else (device.drain, device.source)

    def contact(self, kind, k):
        return sum(v for (kk, kc, n), v in self.term.items() if kk == kind and kc == k)

    def difftap_spacing(self):
        """difftap.3: strips end at least three columns apart, contact to contact;
        two columns apart is legal only as one strip with a gate between."""
        for kind in "np":
            for k in range(self.count):
                here = self.contact(kind, k)
                for step in range(1, g.BREAK):
                    if k + step >= self.count:
                        continue
                    there = self.contact(kind, k + step)
                    if step == 2:
                        self.m.Add(here + there - self.gate[kind, k + 1] <= 1)
                    else:
                        self.m.Add(here + there <= 1)

    def _equal_width_sharing(self, kind):
        """Neighbours on one diffusion have equal widths: a step in the diffusion
        beside a gate breaks poly.4 or poly.7."""
        for a in self.rows[kind]:
            for b in self.rows[kind]:
                if a is b or g.du(a.w) == g.du(b.w):
                    continue
                for k in self.grid.gate_columns:
                    for fa in (0, 1):
                        for fb in (0, 1):
                            if (b.name, k + 2, fb) in self.place:
                                self.m.AddBoolOr([self.place[a.name, k, fa].Not(),
                                                  self.place[b.name, k + 2, fb].Not()])

    def poly_spacing(self):
        """poly.2: gates in neighbouring columns would meet at their poly pads; an
        n and a p gate in one column share one stripe, so one net."""
        self.gate_any = {k: self._or([self.gate["n", k], self.gate["p", k]], f"gany_{k}")
                         for k in range(self.count)}
        for k in range(self.count - 1):
            self.m.Add(self.gate_any[k] + self.gate_any[k + 1] <= 1)
        for (kind, k, a), va in self.gnet.items():
            if kind != "n":
                continue
            for (kind2, k2, b), vb in self.gnet.items():
                if kind2 == "p" and k2 == k and a != b:
                    self.m.AddBoolOr([va.Not(), vb.Not()])

    def _pairing(self):
        """Where a gate net drives as many n as p devices, each of its n gates
        has a p gate in the same column, as in complementary cells."""
        for net in sorted({d.gate for d in self.devices}):
            n_count = sum(1 for d in self.rows["n"] if d.gate == net)
            p_count = sum(1 for d in self.rows["p"] if d.gate == net)
            if n_count == p_count > 0:
                for k in range(self.count):
                    self.m.Add(self.gnet["n", k, net] == self.gnet["p", k, net])

    # ------------------------------------------------------------------
    # Routing nodes
    # ------------------------------------------------------------------

    def _nodes(self):
        cols = range(self.count)
        self.li_nodes = [(k, r) for k in cols for r in self.track_rows]
        self.m1_nodes = list(self.li_nodes)
        self.li = {}
        self.m1 = {}
        self.via = {}
        for u in self.li_nodes:
            for n in self.nets:
                self.li[u, n] = self._bool(f"li_{u[0]}_{u[1]}_{n}")
            self.m.Add(sum(self.li[u, n] for n in self.nets) <= 1)
            for n in self.signals:
                self.m1[u, n] = self._bool(f"m1_{u[0]}_{u[1]}_{n}")
                self.via[u, n] = self._bool(f"via_{u[0]}_{u[1]}_{n}")
                self.m.AddImplication(self.via[u, n], self.m1[u, n])
                self.m.AddImplication(self.via[u, n], self.li[u, n])
            self.m.Add(sum(self.m1[u, n] for n in self.signals) <= 1)
        self.li_any = {u: sum(self.li[u, n] for n in self.nets) for u in self.li_nodes}
        self.m1_any = {u: sum(self.m1[u, n] for n in self.signals) for u in self.m1_nodes}
        self.via_any = {u: sum(self.via[u, n] for n in self.signals) for u in self.m1_nodes}
        # supplies own only their straps
        self.supply_li = {u: [] for u in self.li_nodes}
        # nodes whose drawn li1 runs past them to the next row (li.5)
        self.extended = []

    def _extend(self, node, net, condition):
        """Record li1 drawn 0.08 um past node, toward the rows either side."""
        self.extended.append((node, net, condition))

    def _straps(self):
        """Each placed device contacts its two diffusion columns with a licon
        strap on li1; supply straps run on to the rail."""
        self.licon_nodes = {}
        for (name, k, flip), var in self.place.items():
            d = self.by_name[name]
            for column, net in zip((k - 1, k + 1), self.sides(d, flip)):
                rows, to_rail = strap_rows(d.kind, g.du(d.w), net)
                for r in rows:
                    self.m.AddImplication(var, self.li[(column, r), net])
                    self.licon_nodes.setdefault((column, r), []).append(var)
                    if net in SUPPLIES:
                        self.supply_li[column, r].append(var)
                ends = [rows[-1]] if d.kind == "n" else [rows[0]]
                if not to_rail:
                    ends = [rows[0], rows[-1]]
                for r in ends:
                    self._extend((column, r), net, var)
        for u in self.li_nodes:
            for n in SUPPLIES:
                if (u, n) in self.li:
                    if self.supply_li[u]:
                        self.m.AddBoolOr(self.supply_li[u]).OnlyEnforceIf(self.li[u, n])
                    else:
                        self.m.Add(self.li[u, n] == 0)
        # an mcon never stacks on a licon
        for u, lits in self.licon_nodes.items():
            for lit in lits:
                self.m.Add(self.via_any[u] == 0).OnlyEnforceIf(lit)

    def _poly_contacts(self):
        """Each gate column has one poly contact on a track row between the
        diffusions, on its own column or, at a strip end, on the contact column
        beside it with a poly bridge."""
        rows = [r for r in self.grid.poly_contact_rows if r in self.track_rows]
        if not rows:
            raise ValueError(f"{self.cell.name}: no routing row for a poly contact")
        self.pc = {}
        self.pad = {}
        for k in self.grid.gate_columns:
            choices = []
            for c in (k - 1, k, k + 1):
                for r in rows:
                    var = self._bool(f"pc_{k}_{c}_{r}")
                    self.pc[k, c, r] = var
                    self.pad.setdefault((c, r), []).append(var)
                    choices.append(var)
                    self.m.Add(self.via_any[c, r] == 0).OnlyEnforceIf(var)
            self.m.Add(sum(choices) == self.gate_any[k])
            for n in sorted({d.gate for d in self.devices}):
                here = [v for (kind, kc, net), v in self.gnet.items() if kc == k and net == n]
                if not here:
                    continue
                on = self._or(here, f"gn_{k}_{n}")
                for (kc, c, r), var in self.pc.items():
                    if kc != k:
                        continue
                    both = self._bool(f"pcn_{k}_{c}_{r}_{n}")
                    self.m.AddBoolAnd([var, on]).OnlyEnforceIf(both)
                    self.m.AddBoolOr([var.Not(), on.Not(), both])
                    self.m.AddImplication(both, self.li[(c, r), n])
                    self._extend((c, r), n, both)
        self.poly_pad_spacing()

    def poly_pad_spacing(self):
        """poly.2: a pad, 0.27 um wide, stays three columns from another pad on its
        row and two from any gate stripe but its own."""
        for (c, r), lits in self.pad.items():
            for dc in (1, 2):
                for other in self.pad.get((c + dc, r), []):
                    for lit in lits:
                        self.m.AddBoolOr([lit.Not(), other.Not()])
        for (k, c, r), var in self.pc.items():
            for stripe in (c - 1, c, c + 1):
                if stripe != k and stripe in self.gate_any:
                    self.m.AddImplication(var, self.gate_any[stripe].Not())

    # ------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------

    def li_spacing(self):
        """li.3: li1 of two nets never in neighbouring columns of one row, nor
        beside li1 that runs past its node toward their row."""
        for (k, r) in self.li_nodes:
            v = (k + 1, r)
            if v not in self.li_any:
                continue
            for n in self.nets:
                others = [self.li[v, m] for m in self.nets if m != n]
                self.m.Add(self.li[(k, r), n] + sum(others) <= 1)
        for (k, r), net, condition in self.extended:
            for dr in (-2, 2):
                for dk in (-1, 0, 1):
                    v = (k + dk, r + dr)
                    if v in self.li_any:
                        others = [self.li[v, m] for m in self.nets if m != net]
                        self.m.Add(sum(others) == 0).OnlyEnforceIf(condition)

    def li_notch(self):
        """li.3 within one net: li1 that runs past its node reaches a neighbouring
        column on the next row only through its own column, or a notch forms."""
        for (k, r), net, condition in self.extended:
            for dr in (-2, 2):
                if (k, r + dr) not in self.li_any:
                    continue
                for dk in (-1, 1):
                    v = (k + dk, r + dr)
                    if v in self.li_any:
                        self.m.AddBoolOr([self.li[v, net].Not(), self.li[(k, r + dr), net]]
                                         ).OnlyEnforceIf(condition)

    def li_area(self):
        """li.6: a piece of li1 spans two nodes at least; extended shapes and
        straps to a rail are large enough alone."""
        for (k, r) in self.li_nodes:
            around = [self.li_any.get(v, 0) for v in ((k - 1, r), (k + 1, r), (k, r - 2), (k, r + 2))]
            alone = [lit for (node, _, lit) in self.extended if node == (k, r)]
            pcs = self.pad.get((k, r), [])
            self.m.Add(sum(around) + sum(alone) + sum(pcs) >= self.li_any[k, r])

    def m1_spacing(self):
        """m1.2: wires of two nets never in neighbouring columns of one row.
        Pads are 0.29 um wide, so two pads two columns apart are one net joined
        by the wire between them."""
        for (k, r) in self.m1_nodes:
            v = (k + 1, r)
            if v in self.m1_any:
                for n in self.signals:
                    others = [self.m1[v, m] for m in self.signals if m != n]
                    self.m.Add(self.m1[(k, r), n] + sum(others) <= 1)
            v, middle = (k + 2, r), (k + 1, r)
            if v in self.m1_any:
                for n in self.signals:
                    self.m.Add(self.via[(k, r), n] + self.via_any[v] - self.m1[middle, n] <= 1)

    def m1_edge_margin(self):
        """m1.2 across abutment: met1 keeps half the spacing from the cell's left
        and right edges, so no pad sits on a column that close."""
        half = g.M1_SPACE // 2
        for (k, r) in self.m1_nodes:
            pad = via_pad(self.grid.x(k), self.grid.y(r))
            if pad[0] < half or pad[2] > self.width - half:
                self.m.Add(self.via_any[k, r] == 0)

    def ct_spacing(self):
        """ct.2: mcons of any nets two columns apart, or four rows in one column."""
        for (k, r) in self.m1_nodes:
            for v in ((k + 1, r), (k, r + 2), (k + 1, r + 2), (k - 1, r + 2)):
                if v in self.via_any:
                    self.m.Add(self.via_any[k, r] + self.via_any[v] <= 1)

    def m1_area(self):
        """m1.6: a met1 piece ends only at mcons, so it holds two pads."""
        for (k, r) in self.m1_nodes:
            around = [self.m1_any.get(v, 0) for v in ((k - 1, r), (k + 1, r), (k, r - 2), (k, r + 2))]
            self.m.Add(sum(around) >= 2 * self.m1_any[k, r] - 2 * self.via_any[k, r])
            self.m.Add(sum(around) >= self.via_any[k, r])

    # ------------------------------------------------------------------
    # Connectivity
    # ------------------------------------------------------------------

    def _connectivity(self):
        """Each signal net is one tree: every node but the root has one parent
        one level nearer the root."""
        for n in self.signals:
            nodes = {}
            for u in self.li_nodes:
                nodes["li", u] = self.li[u, n]
                nodes["m1", u] = self.m1[u, n]
            level = {key: self.m.NewIntVar(0, len(nodes), f"lv_{n}_{key}") for key in nodes}
            roots = {}
            for key, occupied in nodes.items():
                layer, (k, r) = key
                parents = []
                for v in ((k + 1, r), (k - 1, r), (k, r + 2), (k, r - 2)):
                    if (layer, v) in nodes:
                        p = self._bool(f"par_{n}_{key}_{v}")
                        self.m.AddImplication(p, nodes[layer, v])
                        self.m.Add(level[key] >= level[layer, v] + 1).OnlyEnforceIf(p)
                        parents.append(p)
                other = "m1" if layer == "li" else "li"
                p = self._bool(f"parv_{n}_{key}")
                self.m.AddImplication(p, self.via[(k, r), n])
                self.m.Add(level[key] >= level[other, (k, r)] + 1).OnlyEnforceIf(p)
                parents.append(p)
                roots[key] = self._bool(f"root_{n}_{key}")
                self.m.Add(sum(parents) + roots[key] == occupied)
            self.m.AddExactlyOne(roots.values())
            self._anchor(n, roots)

    def _anchor(self, net, roots):
        """Root each tree at a fixed terminal so that roots carry no choice: a
        diffusion contact of the first device on the net, else its first gate."""
        for d in self.devices:
            if net in (d.source, d.drain):
                for (name, k, flip), var in self.place.items():
                    if name == d.name:
                        left, _ = self.sides(d, flip)
                        column = k - 1 if left == net else k + 1
                        rows, _ = strap_rows(d.kind, g.du(d.w), net)
                        self.m.AddImplication(var, roots["li", (column, rows[0])])
                return
        for d in self.devices:
            if net == d.gate:
                for (name, k, flip), var in self.place.items():
                    if name == d.name:
                        for (kc, c, r), pc in self.pc.items():
                            if kc == k:
                                self.m.AddBoolOr([var.Not(), pc.Not(), roots["li", (c, r)]])
                return

    # ------------------------------------------------------------------
    # Access points
    # ------------------------------------------------------------------

    def _access(self):
        xs = self.grid.columns
        rails = [(0, -g.RAIL_HALF, self.width, g.RAIL_HALF),
                 (0, g.HEIGHT - g.RAIL_HALF, self.width, g.HEIGHT + g.RAIL_HALF)]
        self.access = {}
        for pin in self.inputs:
            for (tx, ty) in self.grid.tracks:
                r = ty // g.ROW
                if ty % g.ROW or r not in self.track_rows:
                    continue
                cover = None
                for k, x in enumerate(xs):
                    if x == tx:
                        cover = [(k, r)]
                    elif k + 1 < len(xs) and x < tx < xs[k + 1]:
                        cover = [(k, r), (k + 1, r)]
                if not cover:
                    continue
                clear = []
                for width, height in ((g.PAD_LONG, g.PAD_SHORT), (g.PAD_SHORT, g.PAD_LONG)):
                    pad = g.box(tx, ty, width, height)
                    if any(g.rect_distance(pad, rail) < g.M1_SPACE for rail in rails):
                        continue
                    blockers = []
                    for u in self.m1_nodes:
                        x, y = xs[u[0]], self.grid.y(u[1])
                        if g.rect_distance(pad, g.box(x, y, g.M1_WIDTH, g.M1_WIDTH)) < g.M1_SPACE:
                            blockers.append(self.m1_any[u])
                        elif g.rect_distance(pad, via_pad(x, y)) < g.M1_SPACE:
                            blockers.append(self.via_any[u])
                    ok = self._bool(f"clear_{pin}_{tx}_{ty}_{width}")
                    for b in blockers:
                        self.m.Add(b == 0).OnlyEnforceIf(ok)
                    clear.append(ok)
                if not clear:
                    continue
                a = self._bool(f"acc_{pin}_{tx}_{ty}")
                for u in cover:
                    self.m.AddImplication(a, self.li[u, pin])
                self.m.AddBoolOr(clear).OnlyEnforceIf(a)
                self.access[pin, (tx, ty)] = a
        self.access_count = {}
        for pin in self.inputs:
            lits = [v for (p, _), v in self.access.items() if p == pin]
            count = self.m.NewIntVar(0, max(1, len(lits)), f"count_{pin}")
            self.m.Add(count == sum(lits))
            self.m.Add(count >= 1)
            self.access_count[pin] = count

    # ------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------

    def wire_length(self):
        return (sum(self.li_any.values()) + sum(self.m1_any.values())
                + sum(self.via_any.values()))

    def solver(self, limit):
        solver = cp_model.CpSolver()
        solver.parameters.random_seed = SEED
        solver.parameters.num_workers = 1
        solver.parameters.max_deterministic_time = limit
        return solver

    def _hint(self, solver):
        self.m.ClearHints()
        for table in (self.place, self.pc, self.li, self.m1, self.via):
            for var in table.values():
                self.m.AddHint(var, solver.Value(var))

    def feasible(self, limits):
        solver = self.solver(limits.feasibility)
        status = solver.Solve(self.m)
        return solver, status, solver.deterministic_time

    def optimise(self, limits, start=None):
        """Feasibility (or a solve already made, start), then three lexicographic
        stages: the least-served input pin, the sum of access points, the wire
        length."""
        if start:
            solver, status, _ = start
            spent = 0.0
        else:
            solver, status, spent = self.feasible(limits)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None, status, spent
        counts = list(self.access_count.values())
        least = self.m.NewIntVar(0, len(self.grid.tracks), "least_access")
        self.m.AddMinEquality(least, counts)
        for sense, expression in (("max", least), ("max", sum(counts)), ("min", self.wire_length())):
            self._hint(solver)
            if sense == "max":
                self.m.Maximize(expression)
            else:
                self.m.Minimize(expression)
            trial = self.solver(limits.objective)
            trial_status = trial.Solve(self.m)
            spent += trial.deterministic_time
            if trial_status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                break
            solver = trial
            value = int(round(solver.ObjectiveValue()))
            self.m.Add(expression >= value if sense == "max" else expression <= value)
        self.m.ClearObjective()
        return self._extract(solver, status), status, spent

    def _extract(self, solver, status):
        placement = {name: (k, flip) for (name, k, flip), v in self.place.items() if solver.Value(v)}
        poly_rows = {k: (c, r) for (k, c, r), v in self.pc.items() if solver.Value(v)}
        li = {u: n for (u, n), v in self.li.items() if solver.Value(v)}
        m1 = {u: n for (u, n), v in self.m1.items() if solver.Value(v)}
        vias = {u: n for (u, n), v in self.via.items() if solver.Value(v)}
        access = {pin: [] for pin in self.inputs}
        for (pin, point), v in self.access.items():
            if solver.Value(v):
                access[pin].append(point)
        return Solution(self.width, self.grid, placement, poly_rows, li, m1, vias,
                        access, solver.StatusName(status))


def via_pad(x, y):
    """The met1 pad of an mcon: 0.29 um wide, so that pads stack on the rows."""
    return g.box(x, y, g.PAD_LONG, g.PAD_SHORT)
