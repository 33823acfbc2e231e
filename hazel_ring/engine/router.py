# ----------------------------------------------------------------------------
# router.py  Maze routing of a fixed candidate, as a hint for a trial
# ----------------------------------------------------------------------------

import heapq

from . import candidates as cand
from . import grid as g
from . import rules
from .model import CellModel
from .netlist import SUPPLIES

ROUNDS = 30                     # rounds of negotiated routing
COST = {"li": 2, "m1": 3, "via": 4}


class Router:
    """Nets routed one at a time, shortest path first, on the nodes that the
    fixed pads and contacts of other nets leave open. Spacing between the
    nodes of two nets is taken from the drawn node squares and h pads."""

    def __init__(self, model, cell, candidate):
        self.model = model
        self.cell = cell
        self.candidate = candidate
        grid = model.grid
        self.xs = grid.columns
        self.count = len(self.xs)
        count = self.count
        if not hasattr(candidate, "held"):
            cand.screen(cell, candidate, count)
        self.held = candidate.held
        self.closed = set()
        for c, y in candidate.pads.values():
            self.closed |= cand.mcon_clashes(c, y, grid)
        self.li_near = self._near(model.li_nodes, rules.node_li, g.LI_SPACE)
        self.m1_near = self._near(model.m1_nodes, rules.node_m1, g.M1_SPACE)
        self.pad_near = {}
        self.via_near = {}
        for u in model.m1_nodes:
            pad = rules.mcon_pad(self.xs[u[0]], u[1], "h")
            cut = rules.mcon(self.xs[u[0]], u[1])
            self.pad_near[u] = [v for v in model.m1_nodes if abs(v[0] - u[0]) <= 2 and v != u
                                and g.rect_distance(pad, rules.node_m1(self.xs[v[0]], v[1])) < g.M1_SPACE]
            self.via_near[u] = [v for v in model.m1_nodes if abs(v[0] - u[0]) <= 3 and v != u
                                and (not rules.ct_2(cut, rules.mcon(self.xs[v[0]], v[1]))
                                     or not rules.m1_2(pad, rules.mcon_pad(self.xs[v[0]], v[1], "h")))]
        self.terminals = self._terminals()
        self.fixed = {u: net for net, nodes in self.terminals.items() for u in nodes}

    def _near(self, nodes, node_rect, space):
        out = {}
        for u in nodes:
            a = node_rect(self.xs[u[0]], u[1])
            out[u] = [v for v in nodes if v != u and abs(v[0] - u[0]) <= 2
                      and g.rect_distance(a, node_rect(self.xs[v[0]], v[1])) < space]
        return out

    def _terminals(self):
        series = set(self.model.series)
        out = {}
        for (kind, c), net in cand.contact_nets(self.cell, self.candidate, series).items():
            out.setdefault(net, []).append((c, g.EDGE_ROW[kind]))
        for k, (c, y) in self.candidate.pads.items():
            net = cand.gate_net(self.cell, self.candidate, k)
            out.setdefault(net, []).append((c, rules.stub_row(y)))
        out = {net: sorted(set(nodes)) for net, nodes in out.items() if net not in SUPPLIES}
        self._pins(out)
        return out

    def _pins(self, out):
        """Each pin also reaches the two nodes around the nearest point of the
        platform's track grid that no other net's fixed shapes close, where
        the router can drop onto it."""
        xs = self.xs
        fixed = {u: net for net, nodes in out.items() for u in nodes}
        taken = set()
        pins = list(self.cell.inputs) + [n for n in self.cell.outputs if n not in self.cell.inputs]
        for pin in pins:
            near = [k for k, _ in out.get(pin, [])] or [self.count // 2]
            best = None
            for tx, ty in self.model.grid.tracks:
                row = next((r for r in g.METAL_ROWS if g.ROWS[r].y == ty), None)
                pair = [k for k in range(self.count - 1) if xs[k] < tx < xs[k + 1]]
                if row is None or not pair:
                    continue
                nodes = [(pair[0], row), (pair[0] + 1, row)]
                if any(u in taken for u in nodes):
                    continue
                if not all(self.held.get(u, set()) <= {pin} for u in nodes):
                    continue
                if any(fixed.get(v, pin) != pin for u in nodes for v in [u] + self.li_near[u]):
                    continue
                key = (min(abs(pair[0] - k) for k in near), abs(row - 2), tx, ty)
                if best is None or key < best[0]:
                    best = (key, nodes)
            if best is not None:
                out.setdefault(pin, [])
                out[pin] = sorted(set(out[pin]) | set(best[1]))
                taken |= {(k + dk, r) for k, r in best[1] for dk in (-1, 0, 1)}

    # ------------------------------------------------------------------

    def route(self):
        """{net: (li nodes, m1 nodes, via nodes)} by negotiated congestion:
        every net is routed again in each round, paying for nodes that other
        nets use or come near, and more for nodes that clashed before. None
        if clashes remain after the last round."""
        nets = sorted(self.terminals, key=lambda n: (-self._span(n), n))
        self.history = {}
        self.routes = {}
        self.use = {"li": {}, "m1": {}, "via": {}}
        penalty = 1.0
        for _ in range(ROUNDS):
            for net in nets:
                self._release(net)
                routed = self._route_net(net, penalty)
                if routed is None:
                    return None
                self.routes[net] = routed
                self._occupy(net)
            clashes = self._clashes()
            if not clashes:
                return dict(self.routes)
            for key in clashes:
                self.history[key] = self.history.get(key, 0) + 1
            penalty *= 1.6
        return None

    def _span(self, net):
        ks = [k for k, _ in self.terminals[net]]
        return max(ks) - min(ks)

    def _release(self, net):
        if net not in self.routes:
            return
        for layer, nodes in zip(("li", "m1", "via"), self.routes.pop(net)):
            for u in nodes:
                self.use[layer][u].discard(net)

    def _occupy(self, net):
        for layer, nodes in zip(("li", "m1", "via"), self.routes[net]):
            for u in nodes:
                self.use[layer].setdefault(u, set()).add(net)

    def _others(self, layer, u, net):
        """Other nets on a node or near it on its layer."""
        near = {"li": self.li_near, "m1": self.m1_near, "via": self.via_near}[layer]
        found = set(self.use[layer].get(u, ()))
        for v in near.get(u, ()):
            found |= self.use[layer].get(v, set())
        if layer == "m1":
            for v in self.pad_near.get(u, ()):
                found |= self.use["via"].get(v, set())
        if layer == "via":
            for v in self.pad_near[u]:
                found |= self.use["m1"].get(v, set())
        found.discard(net)
        return found

    def _clashes(self):
        out = []
        for layer in ("li", "m1", "via"):
            for u, nets in self.use[layer].items():
                for net in nets:
                    if self._others(layer, u, net):
                        out.append((layer, u))
                        break
        return out

    def _open(self, layer, u, net):
        """Hard limits: the fixed shapes of other nets."""
        if layer == "li" or layer == "via":
            if not self.held.get(u, set()) <= {net}:
                return False
            if any(self.fixed.get(v, net) != net for v in [u] + self.li_near[u]):
                return False
        if layer == "via" and u in self.closed:
            return False
        return True

    def _cost(self, layer, u, net, penalty):
        base = COST[layer] * (1 + self.history.get((layer, u), 0))
        return base * (1 + penalty * len(self._others(layer, u, net)))

    def _steps(self, state, net, penalty):
        layer, k, r = state
        rows = CellModel.LI_ROWS if layer == "li" else CellModel.M1_ROWS
        index = rows.index(r)
        out = [(layer, k - 1, r), (layer, k + 1, r)]
        if index > 0:
            out.append((layer, k, rows[index - 1]))
        if index + 1 < len(rows):
            out.append((layer, k, rows[index + 1]))
        for step in out:
            if 0 <= step[1] < self.count and self._open(layer, step[1:], net):
                yield step, self._cost(layer, step[1:], net, penalty)
        if r in CellModel.M1_ROWS and self._open("via", (k, r), net):
            yield ("m1" if layer == "li" else "li", k, r), self._cost("via", (k, r), net, penalty)

    def _route_net(self, net, penalty):
        targets = [("li",) + u for u in self.terminals[net]]
        tree = {targets[0]}
        vias = set()
        for target in targets[1:]:
            if target in tree:
                continue
            path = self._shortest(tree, target, net, penalty)
            if path is None:
                return None
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    vias.add(a[1:])
            tree.update(path)
        li = {s[1:] for s in tree if s[0] == "li"}
        m1 = {s[1:] for s in tree if s[0] == "m1"}
        return li, m1, vias

    def _shortest(self, tree, target, net, penalty):
        queue = [(0, s) for s in sorted(tree)]
        heapq.heapify(queue)
        back = {s: None for s in tree}
        cost = {s: 0 for s in tree}
        while queue:
            d, s = heapq.heappop(queue)
            if s == target:
                path = [s]
                while back[path[-1]] is not None:
                    path.append(back[path[-1]])
                return path[::-1]
            if d > cost[s]:
                continue
            for step, w in self._steps(s, net, penalty):
                if step not in cost or d + w < cost[step]:
                    cost[step] = d + w
                    back[step] = s
                    heapq.heappush(queue, (d + w, step))
        return None


# ----------------------------------------------------------------------------
# Hint
# ----------------------------------------------------------------------------

def hint_values(model, routes):
    """{variable index: value} of the routing literals of a maze route."""
    values = {}
    for (u, n), var in model.li.items():
        values[var.Index()] = int(n in routes and u in routes[n][0])
    for (u, n), var in model.m1.items():
        values[var.Index()] = int(n in routes and u in routes[n][1])
    for (u, n), var in model.via.items():
        values[var.Index()] = int(n in routes and u in routes[n][2])
    for u, var in model.via_h.items():
        values[var.Index()] = 1
    return values
