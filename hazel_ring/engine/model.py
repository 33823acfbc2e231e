# ----------------------------------------------------------------------------
# model.py  Positions, gate contacts and routing of one order in CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from functools import lru_cache

from ortools.sat.python import cp_model

from tech import sky130 as tech

from . import rules
from .netlist import SUPPLIES

SEED = 20261219
WINDOW_REACH = 4                # columns apart that a distance rule may bind
NET_REACH = 2                   # columns past a net's outer terminals that it may use
PIN_REACH = 3                   # the same for a pin, which also gives access points

EDGE_LAYER = {"li": "li1", "m1": "met1", "mcon": "mcon", "poly": "poly", "gate": "poly",
              "pcut": "licon", "dcut": "licon", "ndiff": "diff", "pdiff": "diff"}


@dataclass
class Element:
    """A drawn shape that a column may hold: present when every literal of
    lits holds. anchor gives the lowest and highest li1 row it joins (li1
    elements only); rows, the li1 or met1 rows whose band it covers, for
    the waiver of a wire that joins it to the next column; side restricts a
    diffusion flank to the columns on one side; skip, columns it is never
    checked against."""
    shape: rules.Shape
    lits: tuple
    net: str = None
    anchor: tuple = None
    rows: tuple = ()
    side: str = None
    skip: frozenset = frozenset()
    name: str = ""
    pad: object = None


@dataclass
class Solution:
    columns: list
    x: list
    width: int                  # the right edge, Magic units
    pads: dict                  # (column, stripe) -> rules.Pad
    contacts: dict              # (column, kind) -> "h" or "v"
    li: dict                    # (column, row y) -> net
    lh: dict                    # (column, row y) -> net, wire to the next column
    lv: dict                    # (column, row y) -> net, wire to the next li1 row up
    m1: dict                    # (column, row y) -> net
    mh: dict
    vias: dict                  # (column, row y) -> (net, pad shape)
    access: dict = field(default_factory=dict)      # pin -> [(x, y)]
    wide: set = field(default_factory=set)          # (column, row y) of 0.33 um li1 verticals
    drops: dict = field(default_factory=dict)       # column -> (rail net, row y), li1 from the rail


class CellModel:
    """One order of one cell: column positions, pads, contact shapes and
    li1 and met1 routing in one CP-SAT model.

    Every distance rule is an enforced constraint on the positions of two
    columns, taken from the drawn extents of the two shapes that need it."""

    def __init__(self, cell, columns, upper, rows=None, nets_reach=NET_REACH, pins=False):
        self.cell = cell
        self.pins = pins
        self.columns = columns
        self.count = len(columns)
        self.upper = upper
        self.li_rows, self.m1_rows, self.pad_rows = rules.routing_rows(rows)
        self.li_ys = [row.y for row in self.li_rows]
        self.m1_ys = [row.y for row in self.m1_rows]
        self.m = cp_model.CpModel()
        self.choice = {k: [] for k in range(self.count)}
        self.elements = frame(columns)
        self.routing = [c.index for c in columns if c.kind != "edge"]
        self._nets(nets_reach)
        self._positions()
        self._gates()
        self._bars()
        self._junctions()
        self._routing()
        self._tree()
        self._same_column()
        fixed = fixed_distances(self.elements, self.count)
        for (k, l), need in fixed.items():
            self.separate(k, l, need)
        self.lower = longest(fixed, self.count)
        self._distances()
        self._edges()

    # ------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------

    def bool(self, name, column=None):
        var = self.m.NewBoolVar(name)
        if column is not None:
            self.choice[column].append(var)
        return var

    def any_of(self, lits, name):
        var = self.bool(name)
        if not lits:
            self.m.Add(var == 0)
            return var
        self.m.AddMaxEquality(var, lits)
        return var

    # ------------------------------------------------------------------
    # Nets and their columns
    # ------------------------------------------------------------------

    def _nets(self, reach):
        self.terminal_columns = {}
        for column in self.columns:
            if column.kind == "junction":
                for junction in column.rows:
                    if junction.contact == "signal":
                        self.terminal_columns.setdefault(junction.net, set()).add(column.index)
            elif column.kind == "gate":
                for _, n, p in column.stripes:
                    gate = (n or p).gate
                    if gate in SUPPLIES:
                        raise ValueError(f"{self.cell.name}: a gate tied to {gate} is not drawn yet")
                    self.terminal_columns.setdefault(gate, set()).add(column.index)
        pins = set(self.cell.inputs) | set(self.cell.outputs)
        self.nets = sorted(set(self.terminal_columns) | pins)
        self.window = {}
        first, last = self.routing[0], self.routing[-1]
        for net in self.nets:
            cols = self.terminal_columns.get(net)
            extra = PIN_REACH if net in pins else reach
            if cols:
                low, high = max(first, min(cols) - extra), min(last, max(cols) + extra)
            else:
                low, high = first, last
            self.window[net] = (low, high)

    def nets_at(self, k):
        return [n for n in self.nets if self.window[n][0] <= k <= self.window[n][1]]

    # ------------------------------------------------------------------
    # Positions
    # ------------------------------------------------------------------

    def _positions(self):
        self.x = [self.m.NewIntVar(0, self.upper, f"x_{k}") for k in range(self.count)]
        self.m.Add(self.x[0] == 0)
        for k in range(self.count - 1):
            self.m.Add(self.x[k + 1] >= self.x[k])
        self.right = self.x[-1]

    def separate(self, k, l, distance, lits=()):
        """x_l - x_k >= distance where every literal holds."""
        if not lits:
            self.m.Add(self.x[l] - self.x[k] >= distance)
        else:
            self.m.Add(self.x[l] - self.x[k] >= distance).OnlyEnforceIf(list(lits))

    # ------------------------------------------------------------------
    # Gate columns: stripes, gate regions and pads
    # ------------------------------------------------------------------

    def _gates(self):
        self.pad = {}               # (k, stripe) -> {Pad: var}
        self.stripe_net = {}
        anchors = self.li_ys
        for column in self.columns:
            if column.kind != "gate":
                continue
            k = column.index
            stripes = column.stripes
            for name, n, p in stripes:
                n_w = rules.du(n.w) if n else None
                p_w = rules.du(p.w) if p else None
                options = rules.pad_options(self.pad_rows, anchors, n_w, p_w)
                if not options:
                    raise ValueError(f"{self.cell.name}: no legal gate contact for "
                                     f"{(n or p).name}")
                net = (n or p).gate
                self.stripe_net[k, name] = net
                vars_ = {}
                for pad in options:
                    var = self.bool(f"pad_{k}_{name}_{pad.row}_{pad.jog}_{pad.shape}", k)
                    vars_[pad] = var
                    poly = [pad.poly()]
                    if name == "n":
                        poly.append(rules.stripe(rules.POLY_BOTTOM, pad.poly()[3]))
                    elif name == "p":
                        poly.append(rules.stripe(pad.poly()[1], rules.POLY_TOP))
                    self.add(k, Element(rules.Shape("poly", tuple(poly)), (var,), net=net,
                                        name=f"pad poly {net}", pad=pad))
                    self.add(k, Element(pad.cut(), (var,), net=net, name=f"pad cut {net}"))
                    anchor = self.li_ys.index(pad.anchor)
                    self.add(k, Element(pad.li(), (var,), net=net, anchor=(anchor, anchor),
                                        rows=(pad.anchor,), name=f"pad li {net}"))
                self.m.AddExactlyOne(vars_.values())
                self.pad[k, name] = vars_
            if len(stripes) == 2:
                # the n stripe ends at its pad below the p stripe's pad
                for low, lv in self.pad[k, "n"].items():
                    for high, hv in self.pad[k, "p"].items():
                        if not rules.split_pads_legal(low, high) or high.y <= low.y:
                            self.m.AddBoolOr([lv.Not(), hv.Not()])

    def _bars(self):
        """Neighbouring gates of one net across a junction of one width may
        share their pads on a poly bar where both pads stand at one height."""
        self.bar = {}
        for column in self.columns:
            k = column.index
            if column.kind != "junction" or k < 1 or k + 1 >= self.count:
                continue
            left, right = self.columns[k - 1], self.columns[k + 1]
            if left.kind != "gate" or right.kind != "gate":
                continue
            if (k - 1, "np") not in self.pad or (k + 1, "np") not in self.pad:
                continue
            if self.stripe_net[k - 1, "np"] != self.stripe_net[k + 1, "np"]:
                continue
            if any(j.left != j.right for j in column.rows):
                continue
            heights = {}
            for side, kk in (("left", k - 1), ("right", k + 1)):
                for pad, var in self.pad[kk, "np"].items():
                    heights.setdefault(pad.y, {}).setdefault(side, []).append(var)
            for y, sides in heights.items():
                if len(sides) < 2:
                    continue
                a = self.any_of(sides["left"], f"at_{k - 1}_{y}")
                b = self.any_of(sides["right"], f"at_{k + 1}_{y}")
                bar = self.bool(f"bar_{k}_{y}")
                self.m.AddBoolAnd([a, b]).OnlyEnforceIf(bar)
                self.m.AddBoolOr([a.Not(), b.Not(), bar])
                self.bar[k, y] = bar

    def bar_waiver(self, k, a, l, b):
        """The literal whose truth lets two poly shapes of one net two columns
        apart join on a bar, or None."""
        if l != k + 2 or a.shape.layer != "poly" or b.shape.layer != "poly":
            return None
        if a.net is None or a.net != b.net:
            return None
        ys = {e.pad.y for e in (a, b) if e.pad is not None}
        if len(ys) != 1:
            return None
        return self.bar.get((k + 1, ys.pop()))

    # ------------------------------------------------------------------
    # Junction columns: contacts, straps and diffusion flanks
    # ------------------------------------------------------------------

    def _junctions(self):
        self.contact = {}           # (k, kind) -> var, true for the h shape
        for column in self.columns:
            if column.kind != "junction":
                continue
            k = column.index
            for junction in column.rows:
                kind = junction.kind
                if junction.contact == "signal":
                    h = self.bool(f"contact_{k}_{kind}", k)
                    self.contact[k, kind] = h
                    row = self.li_ys.index(rules.contact_y(kind))
                    for shape, lit in (("h", h), ("v", h.Not())):
                        self.add(k, Element(rules.contact_li(kind, shape), (lit,), net=junction.net,
                                            anchor=(row, row), rows=(rules.contact_y(kind),),
                                            name=f"contact li {junction.net}"))

    def add(self, k, element):
        self.elements[k].append(element)

    # ------------------------------------------------------------------
    # Routing: li1 and met1 nodes and wires, mcons
    # ------------------------------------------------------------------

    def _routing(self):
        m = self.m
        self.li = {}
        self.m1 = {}
        self.lh = {}
        self.lv = {}
        self.mh = {}
        self.via = {}
        self.occ_li = {}
        self.occ_m1 = {}
        self.lh_any = {}
        self.lv_any = {}
        self.mh_any = {}
        self.via_any = {}
        self.via_shape = {}
        self.wide = {}
        for k in self.routing:
            nets = self.nets_at(k)
            for y in self.li_ys:
                for n in nets:
                    self.li[k, y, n] = self.bool(f"li_{k}_{y}_{n}", k)
                self.occ_li[k, y] = self.bool(f"occ_li_{k}_{y}")
                m.Add(sum(self.li[k, y, n] for n in nets) == self.occ_li[k, y])
            for y in self.m1_ys:
                for n in nets:
                    self.m1[k, y, n] = self.bool(f"m1_{k}_{y}_{n}", k)
                self.occ_m1[k, y] = self.bool(f"occ_m1_{k}_{y}")
                m.Add(sum(self.m1[k, y, n] for n in nets) == self.occ_m1[k, y])
            # li1 verticals
            for i in range(len(self.li_ys) - 1):
                y, up = self.li_ys[i], self.li_ys[i + 1]
                lits = []
                for n in nets:
                    var = self.bool(f"lv_{k}_{y}_{n}", k)
                    m.AddImplication(var, self.li[k, y, n])
                    m.AddImplication(var, self.li[k, up, n])
                    self.lv[k, y, n] = var
                    lits.append(var)
                self.lv_any[k, y] = self.bool(f"lv_any_{k}_{y}")
                m.Add(sum(lits) == self.lv_any[k, y])
                # an input's li1 may run 0.33 um wide, so that its access
                # points need not fall on the column's centre
                for n in nets:
                    if self.pins and n in self.cell.inputs:
                        wide = self.bool(f"wide_{k}_{y}_{n}", k)
                        m.AddImplication(wide, self.lv[k, y, n])
                        self.wide[k, y, n] = wide
            # mcons, on rows of both layers
            for y in self.m1_ys:
                if y not in self.li_ys:
                    continue
                lits = []
                for n in nets:
                    var = self.bool(f"via_{k}_{y}_{n}", k)
                    m.AddImplication(var, self.li[k, y, n])
                    m.AddImplication(var, self.m1[k, y, n])
                    self.via[k, y, n] = var
                    lits.append(var)
                self.via_any[k, y] = self.bool(f"via_any_{k}_{y}")
                m.Add(sum(lits) == self.via_any[k, y])
                h = self.bool(f"via_h_{k}_{y}", k)
                v = self.bool(f"via_v_{k}_{y}", k)
                m.Add(h + v == self.via_any[k, y])
                if not self.tall_pad_allowed(y):
                    m.Add(v == 0)
                self.via_shape[k, y] = (h, v)
        # rail drops: a rail net routed as a signal reaches its rail in
        # any column, by li1 from its routing row nearest the rail
        self.drop = {}
        for n in self.nets:
            if n not in rules.RAILS.values():
                continue
            i = 0 if n == "VGND" else len(self.li_ys) - 1
            y = self.li_ys[i]
            for k in self.routing:
                if (k, y, n) not in self.li:
                    continue
                var = self.bool(f"drop_{k}_{n}", k)
                m.AddImplication(var, self.li[k, y, n])
                self.drop[k, n] = var
                self.add(k, Element(rules.rail_drop(n, y), (var,), net=n, anchor=(i, i),
                                    rows=(y,), name="rail drop"))

        # wires to the next column
        for k in self.routing:
            l = k + 1
            if l not in self.routing:
                continue
            common = [n for n in self.nets_at(k) if n in self.nets_at(l)]
            for y in self.li_ys:
                lits = []
                for n in common:
                    var = self.bool(f"lh_{k}_{y}_{n}", k)
                    m.AddImplication(var, self.li[k, y, n])
                    m.AddImplication(var, self.li[l, y, n])
                    self.lh[k, y, n] = var
                    lits.append(var)
                self.lh_any[k, y] = self.bool(f"lh_any_{k}_{y}")
                m.Add(sum(lits) == self.lh_any[k, y])
                # li.6: a piece of two nodes joined on a row
                self.separate(k, l, rules.least_li_run(), (self.lh_any[k, y],))
            for y in self.m1_ys:
                lits = []
                for n in common:
                    var = self.bool(f"mh_{k}_{y}_{n}", k)
                    m.AddImplication(var, self.m1[k, y, n])
                    m.AddImplication(var, self.m1[l, y, n])
                    self.mh[k, y, n] = var
                    lits.append(var)
                self.mh_any[k, y] = self.bool(f"mh_any_{k}_{y}")
                m.Add(sum(lits) == self.mh_any[k, y])

        # li1 runs through a column: one piece over three columns
        self.through = {}
        for k in self.routing:
            for y in self.li_ys:
                if (k, y) in self.lh_any and (k + 1, y) in self.lh_any:
                    run = self.bool(f"through_{k}_{y}")
                    m.AddBoolAnd([self.lh_any[k, y], self.lh_any[k + 1, y]]).OnlyEnforceIf(run)
                    m.AddBoolOr([self.lh_any[k, y].Not(), self.lh_any[k + 1, y].Not(), run])
                    self.through[k, y] = run

        # elements of the routing
        for k in self.routing:
            for i, y in enumerate(self.li_ys):
                self.add(k, Element(rules.li_node(y), (self.occ_li[k, y],), anchor=(i, i),
                                    rows=(y,), name="li node"))
                if i + 1 < len(self.li_ys):
                    up = self.li_ys[i + 1]
                    self.add(k, Element(rules.li_vertical(y, up), (self.lv_any[k, y],),
                                        anchor=(i, i + 1), rows=(y, up), name="li vertical"))
            for (kk, y, n), wide in self.wide.items():
                if kk == k:
                    up = self.li_ys[self.li_ys.index(y) + 1]
                    i = self.li_ys.index(y)
                    self.add(k, Element(rules.li_vertical(y, up, wide=True), (wide,), net=n,
                                        anchor=(i, i + 1), rows=(y, up), name="wide li vertical"))
            for y in self.m1_ys:
                self.add(k, Element(rules.m1_node(y), (self.occ_m1[k, y],), rows=(y,), name="m1 node"))
                if (k, y) in self.via_shape:
                    h, v = self.via_shape[k, y]
                    self.add(k, Element(rules.mcon_pad(y, "h"), (h,), rows=(y,), name="m1 pad h"))
                    self.add(k, Element(rules.mcon_pad(y, "v"), (v,), rows=(y,), name="m1 pad v"))
                    self.add(k, Element(rules.mcon(y), (self.via_any[k, y],), rows=(y,), name="mcon"))

        self._terminals()
        self._degrees()

    def drop_row(self, rail):
        return self.li_ys[0] if rail == "VGND" else self.li_ys[-1]

    def tall_pad_allowed(self, y):
        """The tall mcon pad keeps m1.2 from the rails only away from them."""
        pad = rules.mcon_pad(y, "v").rects[0]
        rails = [(0, -rules.RAIL_HALF, 1, rules.RAIL_HALF),
                 (0, rules.HEIGHT - rules.RAIL_HALF, 1, rules.HEIGHT + rules.RAIL_HALF)]
        return all(max(rail[1] - pad[3], pad[1] - rail[3]) >= rules.rule("m1.2") for rail in rails)

    def _terminals(self):
        """Contacts and pads fix the net of the li1 node they sit on."""
        m = self.m
        self.terminal = {}          # (k, y) -> list of literals that make the node a terminal
        for column in self.columns:
            k = column.index
            if column.kind == "junction":
                for junction in column.rows:
                    if junction.contact != "signal":
                        continue
                    y = rules.contact_y(junction.kind)
                    m.Add(self.li[k, y, junction.net] == 1)
                    self.terminal.setdefault((k, y), []).append(None)
            elif column.kind == "gate":
                for (kk, name), options in self.pad.items():
                    if kk != k:
                        continue
                    net = self.stripe_net[k, name]
                    for pad, var in options.items():
                        m.AddImplication(var, self.li[k, pad.anchor, net])
                        self.terminal.setdefault((k, pad.anchor), []).append(var)
        self.is_terminal = {}
        for key, lits in self.terminal.items():
            if any(lit is None for lit in lits):
                self.is_terminal[key] = True
            else:
                var = self.bool(f"terminal_{key[0]}_{key[1]}")
                m.AddMaxEquality(var, lits)
                self.is_terminal[key] = var

    def li_edges(self, k, y, n):
        """li1 wires of net n that end at node (k, y)."""
        out = []
        if (k - 1, y, n) in self.lh:
            out.append(self.lh[k - 1, y, n])
        if (k, y, n) in self.lh:
            out.append(self.lh[k, y, n])
        i = self.li_ys.index(y)
        if i > 0 and (k, self.li_ys[i - 1], n) in self.lv:
            out.append(self.lv[k, self.li_ys[i - 1], n])
        if (k, y, n) in self.lv:
            out.append(self.lv[k, y, n])
        return out

    def m1_edges(self, k, y, n):
        out = []
        if (k - 1, y, n) in self.mh:
            out.append(self.mh[k - 1, y, n])
        if (k, y, n) in self.mh:
            out.append(self.mh[k, y, n])
        return out

    def _degrees(self):
        """No wire ends without a purpose: a node that is no terminal joins
        two wires or mcons (a pin's own li1 may end, for its access points),
        and every li1 node that is no terminal has an li1 wire, so that no
        lone node breaks li.6."""
        m = self.m
        pins = set(self.cell.inputs) | set(self.cell.outputs)
        for (k, y, n), node in self.li.items():
            edges = self.li_edges(k, y, n)
            if (k, n) in self.drop and y == self.drop_row(n):
                edges.append(self.drop[k, n])
            term = self.is_terminal.get((k, y))
            via = self.via.get((k, y, n))
            extra = [via] if via is not None else []
            if term is True:
                continue
            if term is None:
                m.Add(sum(edges) >= node)
                if n not in pins:
                    m.Add(sum(edges) + sum(extra) >= 2 * node)
            else:
                m.Add(sum(edges) + term >= node)
                if n not in pins:
                    m.Add(sum(edges) + sum(extra) + 2 * term >= 2 * node)
        for (k, y, n), node in self.m1.items():
            edges = self.m1_edges(k, y, n)
            via = self.via.get((k, y, n))
            extra = [via] if via is not None else []
            m.Add(sum(edges) >= node)
            m.Add(sum(edges) + sum(extra) >= 2 * node)

    # ------------------------------------------------------------------
    # Each net one tree
    # ------------------------------------------------------------------

    def _tree(self):
        """Every node of a net has one parent joined to it by a wire or an
        mcon and one level nearer the net's root, so that no drawn piece
        floats."""
        m = self.m
        self.roots = {}
        for n in self.nets:
            nodes = {}
            for (k, y, net), var in self.li.items():
                if net == n:
                    nodes["li", k, y] = var
            for (k, y, net), var in self.m1.items():
                if net == n:
                    nodes["m1", k, y] = var
            if not nodes:
                continue
            links = {key: [] for key in nodes}
            for (k, y, net), edge in self.lh.items():
                if net == n:
                    a, b = ("li", k, y), ("li", k + 1, y)
                    links[a].append((b, edge))
                    links[b].append((a, edge))
            for (k, y, net), edge in self.lv.items():
                if net == n:
                    a, b = ("li", k, y), ("li", k, self.li_ys[self.li_ys.index(y) + 1])
                    links[a].append((b, edge))
                    links[b].append((a, edge))
            for (k, y, net), edge in self.mh.items():
                if net == n:
                    a, b = ("m1", k, y), ("m1", k + 1, y)
                    links[a].append((b, edge))
                    links[b].append((a, edge))
            for (k, y, net), edge in self.via.items():
                if net == n:
                    a, b = ("li", k, y), ("m1", k, y)
                    links[a].append((b, edge))
                    links[b].append((a, edge))
            size = len(nodes)
            level = {key: m.NewIntVar(0, size, "") for key in nodes}
            roots = {}
            for key, present in nodes.items():
                parents = []
                for other, edge in links[key]:
                    par = m.NewBoolVar("")
                    m.AddImplication(par, edge)
                    m.Add(level[key] >= level[other] + 1).OnlyEnforceIf(par)
                    parents.append(par)
                root = m.NewBoolVar(f"root_{n}_{key[0]}_{key[1]}_{key[2]}")
                roots[key] = root
                m.Add(sum(parents) + root == present)
            self.roots[n] = roots
            self._anchor_root(n, roots)

    def _anchor_root(self, net, roots):
        """The root of a net: its first contact, else the node of its first
        pad; a pin with neither roots anywhere, once."""
        m = self.m
        if net in rules.RAILS.values():
            # a rail net roots at its rail, so every drop is a root
            y = self.drop_row(net)
            for (layer, k, yy), root in roots.items():
                drop = self.drop.get((k, net))
                if layer == "li" and yy == y and drop is not None:
                    m.Add(root == drop)
                else:
                    m.Add(root == 0)
            return
        for column in self.columns:
            if column.kind == "junction":
                for junction in column.rows:
                    if junction.contact == "signal" and junction.net == net:
                        key = ("li", column.index, rules.contact_y(junction.kind))
                        for other, root in roots.items():
                            m.Add(root == (1 if other == key else 0))
                        return
        for (k, name), options in sorted(self.pad.items()):
            if self.stripe_net[k, name] != net:
                continue
            at = {}
            for pad, var in options.items():
                at.setdefault(pad.anchor, []).append(var)
            for other, root in roots.items():
                layer, kk, y = other
                if layer == "li" and kk == k and y in at:
                    m.Add(root == sum(at[y]))
                else:
                    m.Add(root == 0)
            return
        m.Add(sum(roots.values()) == 1)

    # ------------------------------------------------------------------
    # Shapes in one column
    # ------------------------------------------------------------------

    def _same_column(self):
        """Two li1 shapes of one column closer than li.3 must be one net,
        joined by the column's li1 between their rows; met1 shapes of one
        column on different rows, which cannot be joined, must keep m1.2;
        mcons keep ct.2."""
        m = self.m
        for k in self.routing:
            elements = self.elements[k]
            for i, a in enumerate(elements):
                for b in elements[i + 1:]:
                    if {a.shape.layer, b.shape.layer} in ({"mcon", "dcut"}, {"mcon", "pcut"}):
                        # Magic has no mcon stacked on a licon
                        if any(rules.overlaps(ra, rb) for ra in a.shape.rects for rb in b.shape.rects):
                            m.AddBoolOr([lit.Not() for lit in a.lits + b.lits])
                        continue
                    if a.shape.layer != b.shape.layer or a.shape.layer not in ("li", "m1", "mcon"):
                        continue
                    distance = rules.rule_distance(a.shape.layer, b.shape.layer)
                    close = any(rules.rect_distance(ra, rb) < distance
                                for ra in a.shape.rects for rb in b.shape.rects)
                    if not close:
                        continue
                    lits = list(a.lits + b.lits)
                    if a.shape.layer == "li":
                        self._join_in_column(k, a, b, lits)
                    elif a.rows != b.rows:
                        if not lits:
                            raise ValueError(f"{self.cell.name}: column {k} holds {a.name} and "
                                             f"{b.name} closer than m1.2")
                        m.AddBoolOr([lit.Not() for lit in lits])

    def _join_in_column(self, k, a, b, lits):
        m = self.m
        if a.anchor is None or b.anchor is None:
            # a strap beside a node: the node cannot be used
            other = b if a.anchor is None else a
            fixed = a if a.anchor is None else b
            if other.net is not None and other.net == fixed.net:
                return
            free = list(other.lits)
            if not free:
                raise ValueError(f"{self.cell.name}: column {k} holds {a.name} and {b.name} "
                                 f"closer than li.3")
            m.AddBoolOr([lit.Not() for lit in free])
            return
        low, high = (a, b) if a.anchor[1] <= b.anchor[0] else (b, a)
        if low.anchor[1] > high.anchor[0]:
            return                  # they share a row, and so a node
        if low.net is not None and high.net is not None and low.net != high.net:
            m.AddBoolOr([lit.Not() for lit in lits])
            return
        for i in range(low.anchor[1], high.anchor[0]):
            y = self.li_ys[i]
            if lits:
                m.AddBoolAnd([self.lv_any[k, y]]).OnlyEnforceIf(lits)
            else:
                m.Add(self.lv_any[k, y] == 1)

    # ------------------------------------------------------------------
    # Distances between columns
    # ------------------------------------------------------------------

    def _distances(self):
        for k in range(self.count):
            for l in range(k + 1, min(self.count, k + WINDOW_REACH + 1)):
                floor = self.lower[k][l]
                for a in self.elements[k]:
                    for b in self.elements[l]:
                        if not a.lits and not b.lits:
                            continue
                        need = pair_distance(k, a, l, b)
                        if need is None or need <= floor:
                            continue
                        lits = list(a.lits + b.lits)
                        if a.shape.layer in ("li", "m1") and a.shape.layer == b.shape.layer:
                            common = set(a.rows) & set(b.rows)
                            if l == k + 1:
                                wires = self.lh_any if a.shape.layer == "li" else self.mh_any
                                lits += [wires[k, y].Not() for y in common if (k, y) in wires]
                            elif l == k + 2 and a.shape.layer == "li":
                                lits += [self.through[k, y].Not() for y in common if (k, y) in self.through]
                        bar = self.bar_waiver(k, a, l, b)
                        if bar is not None:
                            if a.pad is not None and b.pad is not None:
                                continue
                            lits.append(bar.Not())
                        self.separate(k, l, need, lits)

    def _edges(self):
        """Every shape keeps its layer's margin from both cell edges."""
        last = self.count - 1
        for k in range(1, last):
            for e in self.elements[k]:
                margin = rules.MARGIN[EDGE_LAYER[e.shape.layer]]
                x0 = min(r[0] for r in e.shape.rects)
                x1 = max(r[2] for r in e.shape.rects)
                if e.lits:
                    if e.side != "right" and x0 > -rules.INF:
                        self.separate(0, k, margin - x0, e.lits)
                    if e.side != "left" and x1 < rules.INF:
                        self.separate(k, last, x1 + margin, e.lits)

    def wire_count(self):
        """Drawn routing: li1 and met1 nodes and wires, and mcons."""
        return (sum(self.occ_li.values()) + sum(self.lh_any.values()) + sum(self.lv_any.values())
                + sum(self.drop.values())
                + sum(self.occ_m1.values()) + sum(self.mh_any.values()) + 2 * sum(self.via_any.values()))

    # ------------------------------------------------------------------
    # Access points
    # ------------------------------------------------------------------

    def access(self, sites):
        """Access points of every input at a width of `sites`: a point of the
        li1 track grid inside the pin's li1, where a met1 pad keeps m1.2 from
        every met1 shape of the cell. One point of each input also keeps m1.2
        with the pad widened to meet m1.6 alone, which the block's router
        needs. A shape wider than the mcon may lie off the track by the
        difference, and its met1 pad is checked at every such offset."""
        m = self.m
        width = rules.SITE * sites
        m.Add(self.right == width)
        x0, pitch = rules.du(tech.TRACK_X0), rules.du(tech.TRACK_X_PITCH)
        y0, y_pitch = rules.du(tech.TRACK_Y0), rules.du(tech.TRACK_Y_PITCH)
        tracks = [y0 + j * y_pitch for j in range(1, rules.HEIGHT // y_pitch)]
        self.points = {}            # (pin, k, y) -> literal
        self.routable = {}
        self.point_offset = {}      # (pin, k, y) -> x of the point less x of its column
        step = {k: m.NewIntVar(0, sites, f"track_{k}") for k in self.routing}
        pad = rules.mcon_pad(0, "h").rects[0]
        lone = rules.lone_pad_width()
        for pin in self.cell.inputs:
            if pin not in self.nets:
                continue
            low, high = self.window[pin]
            for k in range(low, high + 1):
                for y in tracks:
                    ways = []
                    for lit, left, right in self.covering(k, y, pin):
                        way = self.bool(f"access_{pin}_{k}_{y}_{len(ways)}")
                        m.AddImplication(way, lit)
                        # the point lies inside the shape: x - x_k in [left + 17, right - 17]
                        offset = m.NewIntVar(left + rules.MCON // 2, right - rules.MCON // 2, "")
                        m.Add(x0 + pitch * step[k] - self.x[k] == offset).OnlyEnforceIf(way)
                        grown = rules.pad_sweep(pad, left, right, y)
                        wide = rules.pad_sweep((-lone // 2, pad[1], lone // 2, pad[3]), left, right, y)
                        self.keep_clear(k, grown, way)
                        r = self.bool(f"routable_{pin}_{k}_{y}_{len(ways)}")
                        m.AddImplication(r, way)
                        self.keep_clear(k, wide, r)
                        self.routable.setdefault((pin, k, y), []).append(r)
                        ways.append((way, offset))
                    if not ways:
                        continue
                    a = self.bool(f"access_{pin}_{k}_{y}")
                    m.AddMaxEquality(a, [way for way, _ in ways])
                    self.points[pin, k, y] = a
                    self.point_offset[pin, k, y] = ways
        counts = {}
        for pin in self.cell.inputs:
            counts[pin] = sum(v for (p, _, _), v in self.points.items() if p == pin)
        routable = []
        for pin in self.cell.inputs:
            lits = [r for (p, _, _), rs in self.routable.items() if p == pin for r in rs]
            has = self.bool(f"routable_pin_{pin}")
            if lits:
                m.AddMaxEquality(has, lits)
            else:
                m.Add(has == 0)
            routable.append(has)
        least = m.NewIntVar(0, len(tracks) * self.count, "least_access")
        for count in counts.values():
            m.Add(least <= count)
        return least, sum(routable), sum(counts.values())

    def covering(self, k, y, pin):
        """(literal, left, right) of every li1 shape of the pin in column k
        that covers the mcon's height at y, with its x extent."""
        low, high = y - rules.MCON // 2, y + rules.MCON // 2
        out = []
        if (k, y, pin) in self.li:
            out.append((self.li[k, y, pin], -rules.LI_HALF, rules.LI_HALF))
        for i in range(len(self.li_ys) - 1):
            if self.li_ys[i] <= y <= self.li_ys[i + 1] and (k, self.li_ys[i], pin) in self.lv:
                out.append((self.lv[k, self.li_ys[i], pin], -rules.LI_HALF, rules.LI_HALF))
                if (k, self.li_ys[i], pin) in self.wide:
                    half = rules.li_vertical(0, 0, wide=True).rects[0][2]
                    out.append((self.wide[k, self.li_ys[i], pin], -half, half))
        for (kk, name), options in self.pad.items():
            if kk != k or self.stripe_net[k, name] != pin:
                continue
            for option, var in options.items():
                for r in option.li().rects:
                    if r[1] <= low and high <= r[3] and r[2] - r[0] >= rules.MCON:
                        out.append((var, r[0], r[2]))
        return out

    def keep_clear(self, k, shape, lit):
        """met1 of the cell keeps m1.2 from shape in column k wherever lit holds."""
        m = self.m
        for l in range(max(1, k - WINDOW_REACH), min(self.count - 1, k + WINDOW_REACH + 1)):
            for e in self.elements[l]:
                if e.shape.layer != "m1":
                    continue
                if l == k:
                    if any(rules.rect_distance(ra, rb) < rules.rule("m1.2")
                           for ra in shape.rects for rb in e.shape.rects):
                        m.AddBoolOr([lit.Not()] + [x.Not() for x in e.lits])
                    continue
                a, b = (shape, e.shape) if k < l else (e.shape, shape)
                need = rules.m1_2(a, b)
                if need is None:
                    continue
                left, right = (k, l) if k < l else (l, k)
                if need > self.lower[left][right]:
                    self.separate(left, right, need, [lit] + list(e.lits))

    # ------------------------------------------------------------------
    # Reading a solution
    # ------------------------------------------------------------------

    def solution(self, value):
        """A Solution from a function that gives a variable's value."""
        pads = {}
        for key, options in self.pad.items():
            for pad, var in options.items():
                if value(var):
                    pads[key] = pad
        contacts = {key: ("h" if value(var) else "v") for key, var in self.contact.items()}
        pick = lambda table: {(k, y): n for (k, y, n), var in table.items() if value(var)}
        wide = {(k, y) for (k, y, n), var in self.wide.items() if value(var)}
        vias = {}
        for (k, y, n), var in self.via.items():
            if value(var):
                h, _ = self.via_shape[k, y]
                vias[k, y] = (n, "h" if value(h) else "v")
        xs = [value(v) for v in self.x]
        access = {}
        for (pin, k, y), ways in sorted(getattr(self, "point_offset", {}).items()):
            for way, offset in ways:
                if value(way):
                    access.setdefault(pin, []).append((xs[k] + value(offset), y))
                    break
        drops = {k: (n, self.drop_row(n)) for (k, n), var in self.drop.items() if value(var)}
        return Solution(columns=self.columns, x=xs, width=value(self.right),
                        pads=pads, contacts=contacts, li=pick(self.li), lh=pick(self.lh),
                        lv=pick(self.lv), m1=pick(self.m1), mh=pick(self.mh), vias=vias,
                        access=access, wide=wide, drops=drops)


# ----------------------------------------------------------------------------
# The frame: shapes that every layout of an order holds
# ----------------------------------------------------------------------------

def frame(columns):
    """Gate regions and full stripes, diffusion cuts, supply straps and
    diffusion flanks of every column, each present in every layout."""
    elements = {column.index: [] for column in columns}
    for column in columns:
        k = column.index
        if column.kind == "gate":
            for kind, device in (("n", column.unit.n), ("p", column.unit.p)):
                if device is not None:
                    elements[k].append(Element(rules.gate_region(kind, rules.du(device.w)), (),
                                               name=f"gate {device.name}"))
            stripes = column.stripes
            if len(stripes) == 1 and stripes[0][0] == "np":
                elements[k].append(Element(
                    rules.Shape("poly", (rules.stripe(rules.POLY_BOTTOM, rules.POLY_TOP),)), (),
                    net=stripes[0][1].gate, name="stripe"))
        elif column.kind == "junction":
            for junction in column.rows:
                kind = junction.kind
                if junction.contact == "supply":
                    elements[k].append(Element(rules.contact_cut(kind, True), (), name="supply cut"))
                    elements[k].append(Element(rules.supply_strap(kind), (), net=rules.RAILS[kind],
                                               name="strap"))
                elif junction.contact == "signal":
                    elements[k].append(Element(rules.contact_cut(kind, False), (), name="cut"))
                elements[k] += flanks(k, junction)
    return elements


def flanks(k, junction):
    """A device's diffusion seen from a junction where it ends or meets a
    device of another width. The flank of the narrower device is not checked
    against the wider device's gate column, whose own band holds it."""
    out = []
    kind = junction.kind
    left, right = junction.left, junction.right
    if left and right != left:
        skip = frozenset({k + 1}) if right and left < right else frozenset()
        end = rules.diffusion_end(junction.contact, right, left)
        out.append(Element(rules.flank(kind, left, "left", end), (), side="right", skip=skip,
                           name="flank"))
    if right and right != left:
        skip = frozenset({k - 1}) if left and right < left else frozenset()
        end = rules.diffusion_end(junction.contact, left, right)
        out.append(Element(rules.flank(kind, right, "right", end), (), side="left", skip=skip,
                           name="flank"))
    return out


def pair_distance(k, a, l, b):
    """The least x_l - x_k for element a in column k and b in column l."""
    if a.side == "left" or b.side == "right":
        return None
    if l in a.skip or k in b.skip:
        return None
    return rules.least_distance(a.shape, b.shape)


def fixed_distances(elements, count):
    """The least distance between columns that two frame shapes need, with
    each shape's margin from the cell edges."""
    fixed = {}
    last = count - 1
    signature = [frame_signature(k, elements[k]) for k in range(count)]
    for k in range(count):
        for l in range(k + 1, min(count, k + WINDOW_REACH + 1)):
            need = pair_need(signature[k], signature[l], l - k)
            if need is not None:
                fixed[k, l] = need
        if k in (0, last):
            continue
        left, right = edge_need(signature[k])
        for key, need in (((0, k), left), ((k, last), right)):
            if need is not None and need > fixed.get(key, -rules.INF):
                fixed[key] = need
    return fixed


def frame_signature(k, elements):
    return tuple((e.shape, e.side, tuple(sorted(s - k for s in e.skip)))
                 for e in elements if not e.lits)


@lru_cache(maxsize=None)
def pair_need(left, right, apart):
    need = None
    for shape_a, side_a, skip_a in left:
        if side_a == "left" or apart in skip_a:
            continue
        for shape_b, side_b, skip_b in right:
            if side_b == "right" or -apart in skip_b:
                continue
            distance = rules.least_distance(shape_a, shape_b)
            if distance is not None and (need is None or distance > need):
                need = distance
    return need


@lru_cache(maxsize=None)
def edge_need(signature):
    left = right = None
    for shape, side, _ in signature:
        margin = rules.MARGIN[EDGE_LAYER[shape.layer]]
        x0 = min(r[0] for r in shape.rects)
        x1 = max(r[2] for r in shape.rects)
        if side != "right" and x0 > -rules.INF:
            left = max(left or -rules.INF, margin - x0)
        if side != "left" and x1 < rules.INF:
            right = max(right or -rules.INF, x1 + margin)
    return left, right


def longest(fixed, count):
    """Longest paths between every pair of columns over fixed distances."""
    lower = [[0] * count for _ in range(count)]
    for k in range(count):
        for l in range(k + 1, count):
            best = lower[k][l - 1]
            for j in range(k, l):
                if (j, l) in fixed:
                    best = max(best, lower[k][j] + fixed[j, l])
            lower[k][l] = best
    return lower


def floor_width(columns):
    """The width that the frame alone needs: the least width of the order."""
    count = len(columns)
    fixed = fixed_distances(frame(columns), count)
    reach = [0] * count
    for l in range(1, count):
        reach[l] = max([reach[l - 1]] + [reach[k] + need for (k, ll), need in fixed.items() if ll == l])
    return reach[-1]
