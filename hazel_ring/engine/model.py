# ----------------------------------------------------------------------------
# model.py  Joint placement and routing model in CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ortools.sat.python import cp_model

from tech import sky130 as tech

from . import families
from . import grid as g
from . import rules
from .netlist import SUPPLIES

SEED = 20261219


@dataclass
class Solution:
    width: int
    grid: g.Grid
    placement: dict            # device name -> (gate column, flipped, left column, right column)
    pads: dict                 # gate column -> (pad column, y, stub row)
    li: dict                   # (k, r) -> net
    m1: dict                   # (k, r) -> net
    vias: dict                 # (k, r) -> net
    access: dict               # input pin -> list of track points
    status: str


@dataclass
class Limits:
    feasibility: float = 30.0  # deterministic time of one solve at one width
    objective: float = 10.0    # deterministic time of one objective stage
    bound: float = 5.0         # deterministic time of one bound at one width


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class CellModel:
    """Placement and routing of one folded cell at one width.

    Routing nodes lie on the odd rows, the platform's li1 tracks, so wires of
    two nets on neighbouring rows keep li.3 and m1.2 and only neighbouring
    columns conflict. Shapes off the node grid (gate contacts, mcons on the
    strap rows) block the nodes near them through one rule per layer."""

    def __init__(self, cell, width, routing=True, exclude_mirror=False, cut_bound=False):
        self.cell = cell
        self.width = width
        self.devices = list(cell.devices)
        self.by_name = {d.name: d for d in self.devices}
        self.rows = {"n": [d for d in self.devices if d.kind == "n"],
                     "p": [d for d in self.devices if d.kind == "p"]}
        self.grid = g.Grid(width)
        used = {n for d in self.devices for n in (d.drain, d.gate, d.source)}
        self.nets = sorted((used | set(cell.inputs) | set(cell.outputs)) - {"VNB", "VPB"})
        self.gate_nets = sorted({d.gate for d in self.devices})
        self.series = self._series_nets(cell)
        self.signals = [n for n in self.nets if n not in SUPPLIES and n not in self.series]
        self.inputs = list(cell.inputs)
        self.count = len(self.grid.columns)
        self.track_rows = [r for r in self.grid.li_rows if r % 2 == 1]
        self.heights = rules.pad_heights(cell)
        self.m = cp_model.CpModel()
        self._build(routing, exclude_mirror, cut_bound)

    def _bool(self, name):
        return self.m.NewBoolVar(name)

    @staticmethod
    def _series_nets(cell):
        """Nets that join exactly two devices of one row in series and reach
        nothing else. They always share one contact, so they need no wire."""
        ports = set(cell.ports)
        gates = {d.gate for d in cell.devices}
        series = []
        for net in sorted({n for d in cell.devices for n in (d.source, d.drain)}):
            ends = [d for d in cell.devices if net in (d.source, d.drain)]
            if (len(ends) == 2 and ends[0].kind == ends[1].kind and net not in ports
                    and net not in gates and net not in SUPPLIES
                    and all((d.source == net) != (d.drain == net) for d in ends)):
                series.append(net)
        return series

    def any_of(self, literals, name):
        var = self._bool(name)
        if not literals:
            self.m.Add(var == 0)
            return var
        self.m.AddBoolOr(literals).OnlyEnforceIf(var)
        for lit in literals:
            self.m.AddImplication(lit, var)
        return var

    def _build(self, routing, exclude_mirror, cut_bound):
        self._placement()
        families.difftap_3(self)
        families.poly_4_shared_contact(self)
        self.poly_spacing()
        self._pairing()
        self._pads()
        families.pad_poly_2(self)
        if exclude_mirror:
            self._exclude_mirror()
        if cut_bound:
            self._cut_bound()
        if not routing:
            return
        self._nodes()
        self.routing_window()
        self._straps()
        self._pad_routing()
        families.li_3_nodes(self)
        families.li_6(self)
        families.no_dangling_li(self)
        families.m1_2_nodes(self)
        families.mcon_rules(self)
        families.m1_6(self)
        self._connectivity()
        self._access()

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    @staticmethod
    def sides(device, flip):
        return (device.source, device.drain) if flip == 0 else (device.drain, device.source)

    def _options(self, d):
        """(gate column, flip, left contact, right contact) of every placement.
        A device narrower than another on one of its nets may reach that
        device's contact two columns from its gate (poly.4)."""
        contacts = set(self.grid.contact_columns)
        wider = [e for e in self.rows[d.kind] if g.du(e.w) > g.du(d.w)]
        for k in range(self.count):
            for flip in (0, 1):
                left_net, right_net = self.sides(d, flip)
                lefts = [k - 1]
                rights = [k + 1]
                if any(left_net in (e.source, e.drain) for e in wider):
                    lefts.append(k - 2)
                if any(right_net in (e.source, e.drain) for e in wider):
                    rights.append(k + 2)
                for left in lefts:
                    for right in rights:
                        if right - left > 3 or left not in contacts or right not in contacts:
                            continue
                        yield k, flip, left, right

    def _placement(self):
        self.place = {}
        self.term = {}
        self.gnet = {}
        self.gate = {}
        self.plain = {}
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
            plain_from = {k: [] for k in range(self.count)}
            for d in self.rows[kind]:
                choices = []
                for k, flip, left, right in self._options(d):
                    var = self._bool(f"place_{d.name}_{k}_{flip}_{left}_{right}")
                    self.place[d.name, k, flip, left, right] = var
                    choices.append(var)
                    left_net, right_net = self.sides(d, flip)
                    self.m.AddImplication(var, self.term[kind, left, left_net])
                    self.m.AddImplication(var, self.term[kind, right, right_net])
                    self.m.AddImplication(var, self.gnet[kind, k, d.gate])
                    term_from[kind, left, left_net].append(var)
                    term_from[kind, right, right_net].append(var)
                    gate_from[kind, k, d.gate].append(var)
                    for c in range(left + 1, right):
                        if c != k:
                            plain_from[c].append(var)
                if not choices:
                    raise ValueError(f"{self.cell.name}: {d.name} has no column at this width")
                self.m.AddExactlyOne(choices)
            for table, sources in ((self.term, term_from), (self.gnet, gate_from)):
                for key, lits in sources.items():
                    if lits:
                        self.m.AddBoolOr(lits).OnlyEnforceIf(table[key])
                    else:
                        self.m.Add(table[key] == 0)
            for net in self.series:
                if any(net in (d.source, d.drain) for d in self.rows[kind]):
                    self.m.AddExactlyOne(self.term[kind, k, net] for k in range(self.count))
            for k in range(self.count):
                here = [v for (name, kc, *_), v in self.place.items()
                        if kc == k and self.by_name[name].kind == kind]
                self.gate[kind, k] = self.any_of(here, f"gate_{kind}_{k}")
                self.plain[kind, k] = self.any_of(plain_from[k], f"plain_{kind}_{k}")
                self.m.Add(self.contact(kind, k) + self.gate[kind, k] + self.plain[kind, k] <= 1)

    def contact(self, kind, k):
        return sum(v for (kk, kc, n), v in self.term.items() if kk == kind and kc == k)

    def poly_spacing(self):
        """poly.2: gates in neighbouring columns would meet; an n and a p gate in
        one column share one stripe, so one net."""
        self.gate_any = {k: self.any_of([self.gate["n", k], self.gate["p", k]], f"gany_{k}")
                         for k in range(self.count)}
        for k in range(self.count - 1):
            self.m.Add(self.gate_any[k] + self.gate_any[k + 1] <= 1)
        for (kind, k, a), va in self.gnet.items():
            if kind != "n":
                continue
            for (kind2, k2, b), vb in self.gnet.items():
                if kind2 == "p" and k2 == k and a != b:
                    self.m.AddBoolOr([va.Not(), vb.Not()])
        self.gn = {}
        for k in range(self.count):
            for n in self.gate_nets:
                here = [v for (kind, kc, net), v in self.gnet.items() if kc == k and net == n]
                self.gn[k, n] = self.any_of(here, f"gn_{k}_{n}")

    def _pairing(self):
        """Where a gate net drives as many n as p devices, each of its n gates
        has a p gate in the same column, as in complementary cells."""
        for net in self.gate_nets:
            n_count = sum(1 for d in self.rows["n"] if d.gate == net)
            p_count = sum(1 for d in self.rows["p"] if d.gate == net)
            if n_count == p_count > 0:
                for k in range(self.count):
                    self.m.Add(self.gnet["n", k, net] == self.gnet["p", k, net])

    # ------------------------------------------------------------------
    # Gate contacts
    # ------------------------------------------------------------------

    def bodies(self):
        """One literal per drawn diffusion: kind, width and contact columns."""
        groups = {}
        for (name, k, flip, left, right), var in self.place.items():
            d = self.by_name[name]
            groups.setdefault((d.kind, g.du(d.w), left, right), []).append(var)
        return {key: self.any_of(v, f"body_{'_'.join(map(str, key))}")
                for key, v in sorted(groups.items())}

    def _pads(self):
        """Each gate column has one contact, on its own column or, at a strip
        end, on the column beside it with a poly bridge, at one of the cell's
        contact heights."""
        xs = self.grid.columns
        half = g.POLY_SPACE_HALF
        self.pad = {}
        for k in self.grid.gate_columns:
            choices = []
            for c in (k - 1, k, k + 1):
                if not 0 <= c < self.count:
                    continue
                for y in self.heights:
                    poly = rules.pad_poly(xs[k], xs[c], y)
                    if poly[0] < half or poly[2] > self.width - half:
                        continue
                    var = self._bool(f"pad_{k}_{c}_{y}")
                    self.pad[k, c, y] = var
                    choices.append(var)
            self.m.Add(sum(choices) == self.gate_any[k])
        for k in range(self.count):
            if k not in self.grid.gate_columns:
                self.m.Add(self.gate_any[k] == 0)
        families.pad_poly_4_licon_14(self)
        families.pad_li_3_straps(self)

    def _exclude_mirror(self):
        """Keep the first device in the left half; the column indices of the
        placement model mirror onto themselves."""
        contacts = self.grid.contact_columns
        axis = contacts[0] + contacts[-1]
        first = self.devices[0].name
        position = sum(k * v for (name, k, *_), v in self.place.items() if name == first)
        self.m.Add(2 * position <= axis)

    def _spans(self):
        """For each net with a device terminal, whether it has one at or left
        of column j (left) and at or right of it (right)."""
        if hasattr(self, "span"):
            return self.span
        self.span = {}
        for net in self.signals:
            present = []
            for k in range(self.count):
                lits = [v for (kind, kc, n), v in self.term.items() if kc == k and n == net]
                if net in self.gate_nets:
                    lits.append(self.gn[k, net])
                present.append(lits)
            if not any(present):
                continue
            ors = [self.any_of(lits, f"at_{net}_{k}") for k, lits in enumerate(present)]
            left, right = [], []
            for j in range(self.count):
                left.append(self.any_of([ors[j]] + left[-1:], f"left_{net}_{j}"))
            for j in reversed(range(self.count)):
                right.insert(0, self.any_of([ors[j]] + right[:1], f"right_{net}_{j}"))
            self.span[net] = (left, right)
        return self.span

    def _cut_bound(self):
        """Nets with a terminal on each side of a column boundary cross it on a
        track of li1 or met1, or on one jogged gate contact's poly."""
        capacity = len(self.track_rows) + len([r for r in g.M1_ROWS if r % 2 == 1]) + 1
        self.crossing = {}
        for net, (left, right) in self._spans().items():
            for j in range(self.count - 1):
                cross = self._bool(f"cross_{net}_{j}")
                self.m.AddBoolOr([left[j].Not(), right[j + 1].Not(), cross])
                self.crossing[net, j] = cross
        for j in range(self.count - 1):
            self.m.Add(sum(self.crossing[net, j] for net in self.span
                           if (net, j) in self.crossing) <= capacity)

    def routing_window(self):
        """A net's wires stay within one column of its outermost device
        terminals; a wire further out would only come back."""
        for net, (left, right) in self._spans().items():
            for (k, r) in self.li_nodes:
                outside = []
                if k - 1 >= 0:
                    outside.append(right[k - 1])
                if k + 1 < self.count:
                    outside.append(left[k + 1])
                for table in (self.li, self.m1):
                    for lit in outside:
                        self.m.AddImplication(table[(k, r), net], lit)

    # ------------------------------------------------------------------
    # Routing nodes
    # ------------------------------------------------------------------

    def _nodes(self):
        self.li_nodes = [(k, r) for k in range(self.count) for r in self.track_rows]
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
        # shapes that make a node's li1 large enough alone (li.6)
        self.owners = {u: [] for u in self.li_nodes}

    def _straps(self):
        """Each diffusion contact holds its net on the strap row's node. Supply
        and series nets reach li1 only there."""
        local = list(SUPPLIES) + self.series
        held = {u: [] for u in self.li_nodes}
        for (kind, c, net), term in self.term.items():
            u = (c, g.STRAP_ROW[kind])
            if u not in self.li_any:
                continue
            self.m.AddImplication(term, self.li[u, net])
            self.owners[u].append(term)
            if net in local:
                held[u].append(term)
        for u in self.li_nodes:
            for n in local:
                if (u, n) in self.li:
                    if held[u]:
                        self.m.AddBoolOr(held[u]).OnlyEnforceIf(self.li[u, n])
                    else:
                        self.m.Add(self.li[u, n] == 0)

    def _pad_routing(self):
        """A gate contact's li1 holds its stub node on the gate's net."""
        xs = self.grid.columns
        for (k, c, y), var in self.pad.items():
            stub = (c, rules.stub_row(y))
            if stub not in self.li_any:
                raise ValueError(f"{self.cell.name}: stub row {stub[1]} is not a track row")
            self.owners[stub].append(var)
            shape = rules.pad_shape(xs[c], y)
            owner_net = {}
            for n in self.gate_nets:
                both = self._bool(f"padnet_{k}_{c}_{y}_{n}")
                self.m.AddBoolAnd([var, self.gn[k, n]]).OnlyEnforceIf(both)
                self.m.AddBoolOr([var.Not(), self.gn[k, n].Not(), both])
                self.m.AddImplication(both, self.li[stub, n])
                owner_net[n] = both
            families.near(self, self.li, self.nets, var, owner_net, shape, stub, rules.node_li, g.LI_SPACE)
            # mcons: never on the contact's cut, and their li1 clear of it
            cut = rules.pad_licon(xs[c], y)
            for u in self.m1_nodes:
                if abs(u[0] - c) > 1 or abs(u[1] - stub[1]) > 6:
                    continue
                x = xs[u[0]]
                if not rules.contacts_apart(cut, rules.via_mcon(x, u[1])):
                    self.m.Add(self.via_any[u] == 0).OnlyEnforceIf(var)
                elif u[1] in g.VIA_Y and not rules.li_3(shape, rules.via_li(x, u[1])):
                    for n in self.signals:
                        clause = [var.Not(), self.via[u, n].Not()]
                        if n in owner_net:
                            clause.append(owner_net[n])
                        self.m.AddBoolOr(clause)

    def via_any_lit(self, v):
        if not hasattr(self, "_via_lits"):
            self._via_lits = {}
        if v not in self._via_lits:
            self._via_lits[v] = self.any_of([self.via[v, n] for n in self.signals], f"vany_{v[0]}_{v[1]}")
        return self._via_lits[v]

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
        """Root each tree at a fixed terminal so that roots carry no choice: the
        strap of the first device on the net, else its first gate contact."""
        for d in self.devices:
            if net in (d.source, d.drain):
                for (name, k, flip, left, right), var in self.place.items():
                    if name == d.name:
                        left_net, _ = self.sides(d, flip)
                        column = left if left_net == net else right
                        self.m.AddImplication(var, roots["li", (column, g.STRAP_ROW[d.kind])])
                return
        for d in self.devices:
            if net == d.gate:
                for (name, k, *_), var in self.place.items():
                    if name == d.name:
                        for (kc, c, y), pad in self.pad.items():
                            if kc == k:
                                self.m.AddBoolOr([var.Not(), pad.Not(), roots["li", (c, rules.stub_row(y))]])
                return

    # ------------------------------------------------------------------
    # Access points
    # ------------------------------------------------------------------

    def _access(self):
        """Access points of every signal pin: a point of the platform's li1
        track grid under the pin's li1, where a met1 pad of either orientation
        keeps m1.2 from the rails and from met1 of other nets. Each pin also
        marks one point as its own, and no two pins mark points in one column
        of neighbouring track rows, whose mcons would break ct.2, so the router
        always has one point per pin that fits together."""
        xs = self.grid.columns
        rails = [(0, -g.RAIL_HALF, self.width, g.RAIL_HALF),
                 (0, g.HEIGHT - g.RAIL_HALF, self.width, g.HEIGHT + g.RAIL_HALF)]
        pins = self.inputs + [n for n in self.cell.outputs if n not in self.inputs]
        self.access = {}
        for pin in pins:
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
                        x = xs[u[0]]
                        if g.rect_distance(pad, rules.node_m1(x, u[1])) < g.M1_SPACE:
                            blockers += [self.m1[u, n] for n in self.signals if n != pin]
                        elif g.rect_distance(pad, rules.via_m1(x, u[1])) < g.M1_SPACE:
                            blockers += [self.via[u, n] for n in self.signals if n != pin]
                    ok = self._bool(f"clear_{pin}_{tx}_{ty}_{width}")
                    for b in blockers:
                        self.m.AddImplication(ok, b.Not())
                    clear.append(ok)
                if not clear:
                    continue
                a = self._bool(f"acc_{pin}_{tx}_{ty}")
                for u in cover:
                    self.m.AddImplication(a, self.li[u, pin])
                self.m.AddBoolOr(clear).OnlyEnforceIf(a)
                self.access[pin, (tx, ty)] = a

        # one point of each pin that fits with the others
        self.primary = {}
        for (pin, point), a in self.access.items():
            self.primary[pin, point] = self._bool(f"own_{pin}_{point[0]}_{point[1]}")
            self.m.AddImplication(self.primary[pin, point], a)
        for pin in pins:
            self.m.AddExactlyOne(v for (p, _), v in self.primary.items() if p == pin)
        pitch = g.du(tech.TRACK_Y_PITCH)
        items = sorted(self.primary.items())
        for i, ((pin, (x, y)), a) in enumerate(items):
            for (other, (x2, y2)), b in items[i + 1:]:
                if other != pin and x == x2 and abs(y - y2) <= pitch:
                    self.m.AddBoolOr([a.Not(), b.Not()])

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
        """One thread, a fixed seed and a limit in deterministic time. Presolve's
        probing is off, because on these models it took most of a limit and
        the search found layouts three to five times sooner without it."""
        solver = cp_model.CpSolver()
        solver.parameters.random_seed = SEED
        solver.parameters.num_workers = 1
        solver.parameters.max_deterministic_time = limit
        solver.parameters.cp_model_probing_level = 0
        return solver

    def hint_placement(self, placement, pads):
        """Hint a placement {name: (k, flip, left, right)} and pads {k: (c, y)}."""
        self.m.ClearHints()
        for key, var in self.place.items():
            self.m.AddHint(var, placement.get(key[0]) == key[1:])
        for (k, c, y), var in self.pad.items():
            self.m.AddHint(var, pads.get(k) == (c, y))

    def _hint(self, solver):
        """Hint every variable of the last solution, so that a stage starts
        from a complete layout."""
        self.m.ClearHints()
        values = solver.ResponseProto().solution
        for index, value in enumerate(values):
            self.m.AddHint(self.m.GetIntVarFromProtoIndex(index), value)

    def feasible(self, limit):
        solver = self.solver(limit)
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
            solver, status, spent = self.feasible(limits.feasibility)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None, status, spent
        counts = list(self.access_count.values())
        least = self.m.NewIntVar(0, len(self.grid.tracks), "least_access")
        self.m.AddMinEquality(least, counts)
        self.stages = []
        for sense, expression in (("max", least), ("max", sum(counts)), ("min", self.wire_length())):
            self._hint(solver)
            if sense == "max":
                self.m.Maximize(expression)
            else:
                self.m.Minimize(expression)
            trial = self.solver(limits.objective)
            trial_status = trial.Solve(self.m)
            spent += trial.deterministic_time
            self.stages.append(trial.StatusName(trial_status))
            if trial_status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                break
            solver = trial
            value = int(round(solver.ObjectiveValue()))
            self.m.Add(expression >= value if sense == "max" else expression <= value)
        self.m.ClearObjective()
        return self._extract(solver, status), status, spent

    def _extract(self, solver, status):
        placement = {name: (k, flip, left, right)
                     for (name, k, flip, left, right), v in self.place.items() if solver.Value(v)}
        pads = {k: (c, y, rules.stub_row(y)) for (k, c, y), v in self.pad.items() if solver.Value(v)}
        li = {u: n for (u, n), v in self.li.items() if solver.Value(v)}
        m1 = {u: n for (u, n), v in self.m1.items() if solver.Value(v)}
        vias = {u: n for (u, n), v in self.via.items() if solver.Value(v)}
        access = {pin: [] for pin in self.inputs}
        for (pin, point), v in self.access.items():
            if pin in access and solver.Value(v):
                access[pin].append(point)
        return Solution(self.width, self.grid, placement, pads, li, m1, vias,
                        access, solver.StatusName(status))
