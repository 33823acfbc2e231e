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
    bars: dict                 # gate column -> padded gate column it joins
    li: dict                   # (k, row) -> net
    m1: dict                   # (k, row) -> net
    vias: dict                 # (k, row) -> (net, pad shape)
    access: dict               # input pin -> list of track points
    series: tuple              # nets left uncontacted
    status: str
    splits: dict = None        # gate column -> (n pad, p pad), each (pad column, y, stub row)


@dataclass
class Limits:
    feasibility: float = 30.0  # deterministic time of one solve at one width
    objective: float = 10.0    # deterministic time of one objective stage
    trial: float = 2.0         # deterministic time of one candidate's trial


def neighbours(k, row, rows):
    """Nodes joined to (k, row) by a wire: the next column and the next row
    of the same layer."""
    index = rows.index(row)
    out = [(k - 1, row), (k + 1, row)]
    if index > 0:
        out.append((k, rows[index - 1]))
    if index + 1 < len(rows):
        out.append((k, rows[index + 1]))
    return out


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class CellModel:
    """Placement and routing of one folded cell at one width.

    Routing nodes sit on the columns of the rows of Table 4a. Two nodes of
    one net that are neighbours in a layer are joined by a wire. Every
    spacing rule is taken from the drawn shapes: node squares, contact and
    pad li1, and mcon pads."""

    LI_ROWS = tuple(range(len(g.ROWS)))
    M1_ROWS = g.METAL_ROWS

    def __init__(self, cell, width, routing=True):
        self.cell = cell
        self.width = width
        self.devices = list(cell.devices)
        self.by_name = {d.name: d for d in self.devices}
        self.rows = {"n": [d for d in self.devices if d.kind == "n"],
                     "p": [d for d in self.devices if d.kind == "p"]}
        self.grid = g.Grid(width)
        used = {n for d in self.devices for n in (d.drain, d.gate, d.source)}
        nets = sorted((used | set(cell.inputs) | set(cell.outputs)) - set(SUPPLIES))
        self.gate_nets = sorted({d.gate for d in self.devices})
        self.series = self.series_nets(cell)
        self.signals = [n for n in nets if n not in self.series]
        for net in self.gate_nets:
            if net in SUPPLIES:
                raise ValueError(f"{cell.name}: a gate tied to {net} is not drawn yet")
        self.inputs = list(cell.inputs)
        self.count = len(self.grid.columns)
        self.heights = rules.pad_heights(cell)
        self.splitting = self.needs_split(cell)
        self.m = cp_model.CpModel()
        self._build(routing)

    def _bool(self, name):
        return self.m.NewBoolVar(name)

    @staticmethod
    def series_nets(cell):
        """Nets that join exactly two devices of one row in series and reach
        nothing else. They share one diffusion junction, left uncontacted."""
        ports = set(cell.ports)
        gates = {d.gate for d in cell.devices}
        series = []
        for net in sorted({n for d in cell.devices for n in (d.source, d.drain)}):
            ends = [d for d in cell.devices if net in (d.source, d.drain)]
            if (len(ends) == 2 and ends[0].kind == ends[1].kind and net not in ports
                    and net not in gates and net not in SUPPLIES
                    and g.du(ends[0].w) == g.du(ends[1].w)
                    and all((d.source == net) != (d.drain == net) for d in ends)):
                series.append(net)
        return tuple(series)

    @staticmethod
    def needs_split(cell):
        """Whether n and p gates of different nets may share a column: some
        gate net drives unequal counts of n and p devices, and some pair of
        widths has split gate contacts that keep poly.2."""
        gates = {d.gate for d in cell.devices}
        unequal = any(sum(1 for d in cell.devices if d.gate == net and d.kind == "n")
                      != sum(1 for d in cell.devices if d.gate == net and d.kind == "p")
                      for net in gates)
        widths = {(d.kind, g.du(d.w)) for d in cell.devices}
        legal = any(rules.split_heights(wn, wp) for kn, wn in widths for kp, wp in widths
                    if kn == "n" and kp == "p")
        return unequal and legal

    def any_of(self, literals, name):
        var = self._bool(name)
        if not literals:
            self.m.Add(var == 0)
            return var
        self.m.AddBoolOr(literals).OnlyEnforceIf(var)
        for lit in literals:
            self.m.AddImplication(lit, var)
        return var

    def both(self, a, b, name):
        var = self._bool(name)
        self.m.AddBoolAnd([a, b]).OnlyEnforceIf(var)
        self.m.AddBoolOr([a.Not(), b.Not(), var])
        return var

    def _build(self, routing):
        self._placement()
        families.difftap_3(self)
        families.poly_4_shared_contact(self)
        self.poly_spacing()
        self._pairing()
        self._pads()
        families.pad_poly_2(self)
        if not routing:
            return
        self._nodes()
        self.routing_window()
        self._contacts()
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
                # one device of a row per gate column: two fingers of one
                # device would otherwise stack on one gate
                self.m.AddAtMostOne(here)
                self.gate[kind, k] = self.any_of(here, f"gate_{kind}_{k}")
                self.plain[kind, k] = self.any_of(plain_from[k], f"plain_{kind}_{k}")
                self.m.Add(self.contact(kind, k) + self.gate[kind, k] + self.plain[kind, k] <= 1)

    def contact(self, kind, k):
        return sum(v for (kk, kc, n), v in self.term.items() if kk == kind and kc == k)

    def poly_spacing(self):
        """poly.2: gates in neighbouring columns would meet. An n and a p gate
        in one column share one stripe, so one net, unless the column is
        split: two stripes of different nets cut in the channel."""
        self.gate_any = {k: self.any_of([self.gate["n", k], self.gate["p", k]], f"gany_{k}")
                         for k in range(self.count)}
        for k in range(self.count - 1):
            self.m.Add(self.gate_any[k] + self.gate_any[k + 1] <= 1)
        self.split = {}
        if self.splitting:
            for k in self.grid.gate_columns:
                self.split[k] = self._bool(f"split_{k}")
                self.m.AddImplication(self.split[k], self.gate["n", k])
                self.m.AddImplication(self.split[k], self.gate["p", k])
            self._split_widths()
        for (kind, k, a), va in self.gnet.items():
            if kind != "n":
                continue
            for (kind2, k2, b), vb in self.gnet.items():
                if kind2 != "p" or k2 != k:
                    continue
                if a == b and k in self.split:
                    self.m.AddBoolOr([va.Not(), vb.Not(), self.split[k].Not()])
                elif a != b:
                    self.m.AddBoolOr([va.Not(), vb.Not()] + ([self.split[k]] if k in self.split else []))
        self.gn = {}
        for k in range(self.count):
            for n in self.gate_nets:
                here = [v for (kind, kc, net), v in self.gnet.items() if kc == k and net == n]
                self.gn[k, n] = self.any_of(here, f"gn_{k}_{n}")

    def _split_widths(self):
        """A split column holds only devices whose gate contacts can stand
        0.54 um apart."""
        at = {}
        for (name, k, *_), var in self.place.items():
            if k in self.split:
                at.setdefault((k, self.by_name[name].kind), []).append((name, var))
        for k, s in self.split.items():
            for dn, vn in at.get((k, "n"), []):
                for dp, vp in at.get((k, "p"), []):
                    wn, wp = g.du(self.by_name[dn].w), g.du(self.by_name[dp].w)
                    if rules.split_heights(wn, wp) is None:
                        self.m.AddBoolOr([vn.Not(), vp.Not(), s.Not()])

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
        """Each gate column has one gate contact, on its own column or, at a
        strip end, jogged onto the column beside it, at one of the cell's
        contact heights; or it has none and joins the padded gate of its net
        two columns away through a poly bar at that pad's height."""
        xs = self.grid.columns
        half = g.POLY_SPACE_HALF
        self.pad = {}
        self.bar = {}
        gates = set(self.grid.gate_columns)
        for k in self.grid.gate_columns:
            choices = []
            for c in (k - 1, k, k + 1):
                for y in self.heights:
                    poly = rules.pad_poly(xs[k], xs[c], y)
                    if poly[0] < half or poly[2] > self.width - half:
                        continue
                    var = self._bool(f"pad_{k}_{c}_{y}")
                    self.pad[k, c, y] = var
                    choices.append(var)
            for j in (k - 2, k + 2):
                if j not in gates:
                    continue
                for y in self.heights:
                    var = self._bool(f"bar_{k}_{j}_{y}")
                    self.bar[k, j, y] = var
                    choices.append(var)
            if k in self.split:
                self.m.Add(sum(choices) == self.gate_any[k] + self.split[k])
            else:
                self.m.Add(sum(choices) == self.gate_any[k])
        for (k, j, y), var in self.bar.items():
            self.m.AddImplication(var, self.pad[j, j, y])
            for n in self.gate_nets:
                self.m.Add(self.gn[k, n] == self.gn[j, n]).OnlyEnforceIf(var)
            for column in (k, j):
                if column in self.split:
                    self.m.AddImplication(var, self.split[column].Not())
        self._split_pads()
        for k in range(self.count):
            if k not in gates:
                self.m.Add(self.gate_any[k] == 0)
        families.pad_poly_4_licon_14(self)
        families.pad_li_3_contacts(self)

    def _split_pads(self):
        """A split column has two gate contacts on its own column, one on each
        side of the channel, whose poly keeps poly.2 and whose li1 keeps li.3."""
        mid = g.HEIGHT // 2
        self.pad_gates = {}
        for k, s in self.split.items():
            own = [(y, var) for (kc, c, y), var in self.pad.items() if kc == k and c == k]
            for (kc, c, y), var in self.pad.items():
                if kc == k and c != k:
                    self.m.AddImplication(s, var.Not())
            self.m.Add(sum(var for y, var in own if y < mid) == 1).OnlyEnforceIf(s)
            for i, (y1, a) in enumerate(own):
                for y2, b in own[i + 1:]:
                    low, high = sorted((y1, y2))
                    shapes = families.pad_shapes(self, (k, k, low))
                    others = families.pad_shapes(self, (k, k, high))
                    if (not rules.split_pads_legal(low, high)
                            or any(not rules.li_3(x, o) for x in shapes for o in others)):
                        self.m.AddBoolOr([a.Not(), b.Not()])

    def pad_gate(self, k, y, net):
        """Literal: a gate contact at height y in gate column k is on net. In
        a split column the contact below the channel takes the n gate's net
        and the one above it the p gate's."""
        if k not in self.split:
            return self.gn[k, net]
        part = "n" if y < g.HEIGHT // 2 else "p"
        key = (k, part, net)
        if key not in self.pad_gates:
            whole = self.both(self.split[k].Not(), self.gn[k, net], f"whole_{k}_{part}_{net}")
            own = self.gnet.get((part, k, net))
            if own is None:
                self.pad_gates[key] = whole
            else:
                half = self.both(self.split[k], own, f"half_{k}_{part}_{net}")
                self.pad_gates[key] = self.any_of([whole, half], f"padgate_{k}_{part}_{net}")
        return self.pad_gates[key]

    def poly_pieces(self):
        """(literal, gate column, poly rect, pad key or None) of every pad and bar."""
        xs = self.grid.columns
        pieces = [(var, k, rules.pad_poly(xs[k], xs[c], y), (k, c, y))
                  for (k, c, y), var in self.pad.items()]
        pieces += [(var, k, rules.bar_poly(xs[k], xs[j], y), (j, j, y))
                   for (k, j, y), var in self.bar.items()]
        return pieces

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

    def routing_window(self):
        """A net's wires stay within two columns of its outermost terminals; a
        wire further out would only come back. A jogged pad sits one column
        off its gate, so the window reaches one column past that."""
        for net, (left, right) in self._spans().items():
            for (k, row) in self.li_nodes:
                outside = []
                if k - 2 >= 0:
                    outside.append(right[k - 2])
                if k + 2 < self.count:
                    outside.append(left[k + 2])
                for lit in outside:
                    self.m.AddImplication(self.li[(k, row), net], lit)
                    if (k, row) in self.m1_any:
                        self.m.AddImplication(self.m1[(k, row), net], lit)

    # ------------------------------------------------------------------
    # Routing nodes
    # ------------------------------------------------------------------

    def _nodes(self):
        self.li_nodes = [(k, r) for k in range(self.count) for r in self.LI_ROWS]
        self.m1_nodes = [(k, r) for k in range(self.count) for r in self.M1_ROWS]
        self.li = {}
        self.m1 = {}
        self.via = {}
        self.via_h = {}
        for u in self.li_nodes:
            for n in self.signals:
                self.li[u, n] = self._bool(f"li_{u[0]}_{u[1]}_{n}")
            self.m.Add(sum(self.li[u, n] for n in self.signals) <= 1)
        for u in self.m1_nodes:
            for n in self.signals:
                self.m1[u, n] = self._bool(f"m1_{u[0]}_{u[1]}_{n}")
                self.via[u, n] = self._bool(f"via_{u[0]}_{u[1]}_{n}")
                self.m.AddImplication(self.via[u, n], self.m1[u, n])
                self.m.AddImplication(self.via[u, n], self.li[u, n])
            self.m.Add(sum(self.m1[u, n] for n in self.signals) <= 1)
            self.via_h[u] = self._bool(f"via_h_{u[0]}_{u[1]}")
        self.li_any = {u: sum(self.li[u, n] for n in self.signals) for u in self.li_nodes}
        self.m1_any = {u: sum(self.m1[u, n] for n in self.signals) for u in self.m1_nodes}
        self.via_any = {u: sum(self.via[u, n] for n in self.signals) for u in self.m1_nodes}
        # shapes that hold a node and make its li1 large enough alone (li.6)
        self.owners = {u: [] for u in self.li_nodes}

    def li_neighbours(self, u):
        return [v for v in neighbours(u[0], u[1], self.LI_ROWS) if v in self.owners]

    def m1_neighbours(self, u):
        return [v for v in neighbours(u[0], u[1], self.M1_ROWS) if v in self.m1_any]

    def guard(self, owner, owner_net, rects, held):
        """li1 nodes near a shape (rects) drawn under the literal owner, whose
        net n is owner_net[n] and which holds the node held: other nets keep
        li.3 from it, and its own net comes near only where a wire closes the
        gap."""
        xs = self.grid.columns
        reach = max(r[2] for r in rects) + g.LI_SPACE + g.CONTACT
        start = min(r[0] for r in rects) - g.LI_SPACE - g.CONTACT
        for v in self.li_nodes:
            if v == held or not start <= xs[v[0]] <= reach:
                continue
            node = rules.node_li(xs[v[0]], v[1])
            gap = min(g.rect_distance(r, node) for r in rects)
            if gap >= g.LI_SPACE:
                continue
            for m in self.signals:
                clause = [owner.Not(), self.li[v, m].Not()]
                if m in owner_net:
                    clause.append(owner_net[m])
                self.m.AddBoolOr(clause)
            if gap == 0:
                continue
            nearest = min(rects, key=lambda r: g.rect_distance(r, node))
            bridges = families.bridges(self, nearest, node, held, v, "li")
            for n, lit in owner_net.items():
                self.m.AddBoolOr([lit.Not(), self.li[v, n].Not()] + [self.li[b, n] for b in bridges])

    def _contacts(self):
        """A signal contact holds its net on its edge-track node. Supply
        contacts and uncontacted junctions hold no node."""
        xs = self.grid.columns
        for (kind, c, net), term in self.term.items():
            supply = net == rules.RAILS[kind]
            if net in self.series or net in SUPPLIES and not supply:
                continue
            rect = rules.contact_li(kind, xs[c], supply)
            if supply:
                self.guard(term, {}, [rect], None)
                continue
            u = (c, g.EDGE_ROW[kind])
            self.m.AddImplication(term, self.li[u, net])
            self.owners[u].append(term)
            self.guard(term, {net: term}, [rect], u)

    def _pad_routing(self):
        """A gate contact's li1 holds its stub node on the gate's net; no mcon
        touches its licon."""
        xs = self.grid.columns
        self.pad_net = {}
        for (k, c, y), var in self.pad.items():
            stub = (c, rules.stub_row(y))
            self.owners[stub].append(var)
            owner_net = {}
            for n in self.gate_nets:
                both = self.both(var, self.pad_gate(k, y, n), f"padnet_{k}_{c}_{y}_{n}")
                self.m.AddImplication(both, self.li[stub, n])
                owner_net[n] = both
            self.pad_net[k, c, y] = owner_net
            shape = rules.pad_li(xs[c], y)
            self.guard(var, owner_net, [shape, rules.node_li(xs[c], stub[1])], stub)
            cut = rules.pad_licon(xs[c], y)
            for u in self.m1_nodes:
                if abs(u[0] - c) <= 1 and not rules.contacts_apart(cut, rules.mcon(xs[u[0]], u[1])):
                    self.m.Add(self.via_any[u] == 0).OnlyEnforceIf(var)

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
        self.roots = {}
        for n in self.signals:
            nodes = {}
            for u in self.li_nodes:
                nodes["li", u] = self.li[u, n]
            for u in self.m1_nodes:
                nodes["m1", u] = self.m1[u, n]
            level = {key: self.m.NewIntVar(0, len(nodes), f"lv_{n}_{key}") for key in nodes}
            roots = {}
            for key, occupied in nodes.items():
                layer, u = key
                parents = []
                near = self.li_neighbours(u) if layer == "li" else self.m1_neighbours(u)
                for v in near:
                    p = self._bool(f"par_{n}_{key}_{v}")
                    self.m.AddImplication(p, nodes[layer, v])
                    self.m.Add(level[key] >= level[layer, v] + 1).OnlyEnforceIf(p)
                    parents.append(p)
                if u in self.m1_any:
                    other = "m1" if layer == "li" else "li"
                    p = self._bool(f"parv_{n}_{key}")
                    self.m.AddImplication(p, self.via[u, n])
                    self.m.Add(level[key] >= level[other, u] + 1).OnlyEnforceIf(p)
                    parents.append(p)
                roots[key] = self._bool(f"root_{n}_{key}")
                self.m.Add(sum(parents) + roots[key] == occupied)
            self.m.AddExactlyOne(roots.values())
            self.roots[n] = roots
            self._anchor(n, roots)

    def _anchor(self, net, roots):
        """Root each tree at a fixed terminal so that roots carry no choice: the
        contact of the first device on the net, else its first gate contact."""
        for d in self.devices:
            if net in (d.source, d.drain):
                for (name, k, flip, left, right), var in self.place.items():
                    if name == d.name:
                        left_net, _ = self.sides(d, flip)
                        column = left if left_net == net else right
                        self.m.AddImplication(var, roots["li", (column, g.EDGE_ROW[d.kind])])
                return
        for d in self.devices:
            if net == d.gate:
                for (name, k, *_), var in self.place.items():
                    if name != d.name:
                        continue
                    for (kc, c, y), pad in self.pad.items():
                        if kc != k:
                            continue
                        # a split column's other contact holds the other net
                        on = self.pad_net[kc, c, y][net] if kc in self.split else pad
                        self.m.AddBoolOr([var.Not(), on.Not(), roots["li", (c, rules.stub_row(y))]])
                    for (kc, j, y), bar in self.bar.items():
                        if kc == k:
                            self.m.AddBoolOr([var.Not(), bar.Not(), roots["li", (j, rules.stub_row(y))]])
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
        row_at = {g.ROWS[r].y: r for r in self.M1_ROWS}
        self.access = {}
        self.routable = {}
        for pin in pins:
            for (tx, ty) in self.grid.tracks:
                if ty not in row_at:
                    continue
                r = row_at[ty]
                cover = None
                for k, x in enumerate(xs):
                    if x == tx:
                        cover = [(k, r)]
                    elif k + 1 < len(xs) and x < tx < xs[k + 1]:
                        cover = [(k, r), (k + 1, r)]
                if not cover:
                    continue
                clear = self._pad_clear(pin, tx, ty, rails, ((g.PAD_LONG, g.PAD_SHORT),
                                                             (g.PAD_SHORT, g.PAD_LONG)), "least")
                lone = rules.lone_pad(0, g.METAL_ROWS[0])
                long_side = lone[2] - lone[0]
                wide = self._pad_clear(pin, tx, ty, rails, ((long_side, g.PAD_SHORT),
                                                            (g.PAD_SHORT, long_side)), "lone")
                if not clear:
                    continue
                a = self._bool(f"acc_{pin}_{tx}_{ty}")
                for u in cover:
                    self.m.AddImplication(a, self.li[u, pin])
                self.m.AddBoolOr(clear).OnlyEnforceIf(a)
                self.access[pin, (tx, ty)] = a
                self.routable[pin, (tx, ty)] = self.any_of(wide, f"routable_{pin}_{tx}_{ty}")

        # one point of each pin that fits with the others; an input's point
        # also keeps m1.2 with the router's pad widened to meet m1.6 alone,
        # which the detailed router needs (DRT-0073)
        self.primary = {}
        for (pin, point), a in self.access.items():
            self.primary[pin, point] = self._bool(f"own_{pin}_{point[0]}_{point[1]}")
            self.m.AddImplication(self.primary[pin, point], a)
            if pin in self.inputs:
                self.m.AddImplication(self.primary[pin, point], self.routable[pin, point])

        # pins whose own point also keeps m1.2 with the router's pad widened
        # to meet m1.6 alone, which the detailed router needs (DRT-0073)
        self.routable_pins = []
        for pin in pins:
            both = [self.both(self.primary[key], self.routable[key], f"routable_own_{pin}_{key[1][0]}_{key[1][1]}")
                    for key in self.primary if key[0] == pin]
            self.routable_pins.append(self.any_of(both, f"routable_pin_{pin}"))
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

    def _pad_clear(self, pin, tx, ty, rails, sizes, name):
        """One literal per pad size that keeps m1.2 from the rails and from
        met1 of other nets around an mcon on the track point."""
        xs = self.grid.columns
        clear = []
        for width, height in sizes:
            pad = g.box(tx, ty, width, height)
            if any(g.rect_distance(pad, rail) < g.M1_SPACE for rail in rails):
                continue
            blockers = []
            for u in self.m1_nodes:
                x = xs[u[0]]
                if abs(x - tx) > 3 * g.COLUMN:
                    continue
                if g.rect_distance(pad, rules.node_m1(x, u[1])) < g.M1_SPACE:
                    blockers += [self.m1[u, n] for n in self.signals if n != pin]
                    continue
                for shape, lit in (("h", self.via_h[u]), ("v", self.via_h[u].Not())):
                    if g.rect_distance(pad, rules.mcon_pad(x, u[1], shape)) < g.M1_SPACE:
                        for n in self.signals:
                            if n != pin:
                                blockers.append(self.both(
                                    self.via[u, n], lit,
                                    f"blk_{name}_{u[0]}_{u[1]}_{n}_{shape}_{pin}_{tx}_{ty}_{width}"))
            ok = self._bool(f"clear_{name}_{pin}_{tx}_{ty}_{width}")
            for b in blockers:
                self.m.AddImplication(ok, b.Not())
            clear.append(ok)
        return clear

    # ------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------

    def wire_length(self):
        return (sum(self.li_any.values()) + sum(self.m1_any.values())
                + sum(self.via_any.values()))

    @staticmethod
    def solver(limit):
        """One thread, a fixed seed and a limit in deterministic time. Presolve's
        probing is off, because on these models it took most of a limit and
        the search found layouts three to five times sooner without it."""
        solver = cp_model.CpSolver()
        solver.parameters.random_seed = SEED
        solver.parameters.num_workers = 1
        solver.parameters.max_deterministic_time = limit
        solver.parameters.cp_model_probing_level = 0
        return solver

    def hint(self, values):
        """Hint every variable from a full solution vector of this model."""
        self.m.ClearHints()
        for index, value in enumerate(values):
            self.m.AddHint(self.m.GetIntVarFromProtoIndex(index), value)

    def feasible(self, limit):
        solver = self.solver(limit)
        status = solver.Solve(self.m)
        return solver, status, solver.deterministic_time

    def optimise(self, limits, start):
        """From a complete solution (start: status name and values), four
        lexicographic stages: the pins whose own point the detailed router can
        use, the least-served input pin, the sum of access points, the wire
        length. Each stage is hinted with the last solution."""
        status, values = start
        spent = 0.0
        counts = list(self.access_count.values())
        least = self.m.NewIntVar(0, len(self.grid.tracks), "least_access")
        self.m.AddMinEquality(least, counts)
        values = list(values) + [min(values[c.Index()] for c in counts)] if counts else list(values)
        self.stages = []
        stages = (("max", sum(self.routable_pins)), ("max", least), ("max", sum(counts)),
                  ("min", self.wire_length()))
        for sense, expression in stages:
            self.hint(values)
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
            values = list(trial.ResponseProto().solution)
            status = trial.StatusName(trial_status)
            value = int(round(trial.ObjectiveValue()))
            self.m.Add(expression >= value if sense == "max" else expression <= value)
        self.m.ClearObjective()
        self.m.ClearHints()
        return self.extract(values, status), spent

    def extract(self, values, status):
        def on(var):
            return values[var.Index()] == 1

        placement = {name: (k, flip, left, right)
                     for (name, k, flip, left, right), v in self.place.items() if on(v)}
        pads, splits = {}, {}
        for (k, c, y), v in sorted(self.pad.items()):
            if not on(v):
                continue
            if k in self.split and on(self.split[k]):
                splits.setdefault(k, []).append((c, y, rules.stub_row(y)))
            else:
                pads[k] = (c, y, rules.stub_row(y))
        splits = {k: tuple(sorted(both, key=lambda p: p[1])) for k, both in splits.items()}
        bars = {k: j for (k, j, y), v in self.bar.items() if on(v)}
        li = {u: n for (u, n), v in self.li.items() if on(v)}
        m1 = {u: n for (u, n), v in self.m1.items() if on(v)}
        vias = {u: (n, "h" if on(self.via_h[u]) else "v")
                for (u, n), v in self.via.items() if on(v)}
        access = {pin: [] for pin in self.inputs}
        for (pin, point), v in self.access.items():
            if pin in access and on(v):
                access[pin].append(point)
        return Solution(self.width, self.grid, placement, pads, bars, li, m1, vias,
                        access, self.series, status, splits)
