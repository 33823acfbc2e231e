# ----------------------------------------------------------------------------
# candidates.py  Euler orders, gate contact rows and the crossing screen
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import grid as g
from . import rules
from .model import CellModel
from .netlist import SUPPLIES

ORDER_STEPS = 200000            # search nodes of the order enumeration
ORDER_CAP = 4000                # orders kept at one break count
ORDER_KEEP = 48                 # orders with the fewest edge-track obstacles kept
PAD_CAP = 64                    # gate contact assignments kept per order
MET1_REACH = 3                  # nearest columns tried for each end of a met1 crossing
PAD_SPREAD = 0.1                # um between a column's low and high contacts worth both
LONE_EXTRA = 2                  # columns past the larger row that devices alone may add


@dataclass(frozen=True)
class Unit:
    """One gate column: an n and a p device on one gate net, an n and a p
    device of different nets in a split column, or one alone."""
    n: object
    p: object

    @property
    def gate(self):
        return (self.n or self.p).gate

    @property
    def split(self):
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate


@dataclass
class Candidate:
    sites: int
    order: tuple                # (unit index, n flip, p flip, break before)
    placement: dict             # device -> (gate column, flip, left, right)
    pads: dict                  # gate column, or (column, kind) if split -> (pad column, y)
    bars: dict                  # gate column -> (padded gate column, y)
    facts: frozenset = frozenset()
    crossings: dict = field(default_factory=dict)
    rank: tuple = ()


# ----------------------------------------------------------------------------
# Column units and orders
# ----------------------------------------------------------------------------

def units_of(cell):
    """An n and a p device on one gate net share a column, as many pairs as
    the net has devices of the scarcer kind; every other device stands alone."""
    units = []
    for net in sorted({d.gate for d in cell.devices}):
        n = [d for d in cell.devices if d.kind == "n" and d.gate == net]
        p = [d for d in cell.devices if d.kind == "p" and d.gate == net]
        pairs = min(len(n), len(p))
        units += [Unit(a, b) for a, b in zip(n, p)]
        units += [Unit(d, None) for d in n[pairs:]] + [Unit(None, d) for d in p[pairs:]]
    return units


def column_units(cell):
    """Every column a device can take where gate nets drive unequal counts of
    n and p devices: an n and a p device of one net, of two nets in a split
    column, or one alone. The order search picks among them, so the pairing
    follows the diffusion strips."""
    n = [d for d in cell.devices if d.kind == "n"]
    p = [d for d in cell.devices if d.kind == "p"]
    units = []
    for a in n:
        for b in p:
            if a.gate == b.gate or rules.split_heights(g.du(a.w), g.du(b.w)):
                units.append(Unit(a, b))
    units += [Unit(d, None) for d in n] + [Unit(None, d) for d in p]
    return units


def preference(unit):
    """Columns tried first: a pair on one net, then a split pair, then a
    device alone."""
    if unit.n is None or unit.p is None:
        return 2
    return 1 if unit.split else 0


def ends(unit, fn, fp):
    """(left net, right net, width) of each row of a unit in an orientation."""
    out = {}
    for kind, device, flip in (("n", unit.n, fn), ("p", unit.p, fp)):
        if device is not None:
            left, right = CellModel.sides(device, flip)
            out[kind] = (left, right, g.du(device.w))
    return out


def shares(before, after):
    """Whether a unit continues the strips of the unit before it: every row it
    uses shares its diffusion with that unit. A row may end, never start."""
    if not set(after) <= set(before):
        return False
    return all(before[k][1] == after[k][0] and before[k][2] == after[k][2] for k in after)


def least_breaks(cell):
    """The fewest breaks of any order, from the Euler count of each row:
    a row needs one trail per pair of odd nets in each part of one width."""
    best = 0
    for kind in "np":
        groups = {}
        for d in cell.devices:
            if d.kind == kind:
                groups.setdefault(g.du(d.w), []).append(d)
        trails = 0
        for devices in groups.values():
            trails += euler_trails(devices)
        best = max(best, trails - 1)
    return best


def euler_trails(devices):
    """Trails needed to cover the devices as edges between their nets."""
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a

    degree = {}
    for d in devices:
        for net in (d.source, d.drain):
            degree[net] = degree.get(net, 0) + 1
        parent[find(d.source)] = find(d.drain)
    parts = {}
    for net, count in degree.items():
        parts.setdefault(find(net), []).append(count)
    return sum(max(1, sum(c % 2 for c in counts) // 2) for counts in parts.values())


def orders(cell, breaks, steps=ORDER_STEPS, cap=ORDER_CAP):
    """Orders of the units with exactly `breaks` breaks, depth first with
    sharing moves tried first. An order and its mirror image are both kept,
    because the track grid is counted from the left edge, so the two can
    differ in access.
    A state (devices used, open ends, breaks spent, columns) that completed
    no order once is not walked again.
    A series net must be a shared junction inside a strip, because the model
    leaves it uncontacted, so no strip may begin or end on one."""
    free = CellModel.needs_split(cell)
    series = set(CellModel.series_nets(cell))
    units = column_units(cell) if free else units_of(cell)
    members = [tuple(d.name for d in (u.n, u.p) if d is not None) for u in units]
    total = len(cell.devices)
    columns = max(sum(1 for d in cell.devices if d.kind == kind) for kind in "np") + LONE_EXTRA
    found = []
    seen = set()
    dead = set()
    count = [0]

    def open_series(last, after):
        """Whether a row of the last unit ends on a series net."""
        return bool(last) and any(last[k][1] in series for k in last if k not in after)

    def walk(sequence, used, last, spent):
        count[0] += 1
        if count[0] > steps or len(found) >= cap or len(sequence) > columns:
            return False
        if len(used) == total:
            if spent != breaks or open_series(last, {}):
                return False
            key = tuple((i, fn, fp) for i, fn, fp, _ in sequence)
            if key not in seen:
                seen.add(key)
                found.append(tuple(sequence))
            return True
        state = (frozenset(used), tuple(sorted(last.items())) if last else None, spent, len(sequence))
        if state in dead:
            return False
        moves = []
        for i, unit in enumerate(units):
            if any(name in used for name in members[i]):
                continue
            for fn in ((0, 1) if unit.n else (0,)):
                for fp in ((0, 1) if unit.p else (0,)):
                    here = ends(unit, fn, fp)
                    cut = 0 if last is None or shares(last, here) else 1
                    if open_series(last, {} if cut else here):
                        continue
                    if (cut or last is None) and any(left in series for left, _, _ in here.values()):
                        continue
                    if spent + cut <= breaks:
                        moves.append((cut, preference(unit) if free else 0, i, fn, fp, here))
        moves.sort(key=lambda m: m[:5])
        completed = False
        for cut, _, i, fn, fp, here in moves:
            sequence.append((i, fn, fp, bool(cut)))
            used.update(members[i])
            completed |= walk(sequence, used, here, spent + cut)
            used.difference_update(members[i])
            sequence.pop()
        if not completed and count[0] <= steps:
            dead.add(state)
        return completed

    walk([], set(), None, 0)
    return units, found


def natural_columns(order):
    """Gate columns of an order from the first gate at column 0: two columns
    to a shared neighbour, five across a break."""
    columns = []
    k = 0
    for index, (_, _, _, cut) in enumerate(order):
        if index:
            k += 5 if cut else 2
        columns.append(k)
    return columns


# ----------------------------------------------------------------------------
# Placement of one order at one width
# ----------------------------------------------------------------------------

def placements(units, order, sites):
    """Column placements of an order at a width: the spare columns all at the
    left, all at the right, or all in one break."""
    grid = g.Grid(sites * g.SITE)
    contacts = grid.contact_columns
    first = contacts[0] + 1
    natural = natural_columns(order)
    spare = contacts[-1] - (first + natural[-1] + 1)
    if spare < 0:
        return []
    options = [(0, None), (spare, None)]
    options += [(0, index) for index, step in enumerate(order) if step[3]]
    out = []
    seen = set()
    for shift, at in options:
        columns = []
        extra = shift
        for index, k in enumerate(natural):
            if at is not None and index == at:
                extra += spare
            columns.append(first + k + extra)
        key = tuple(columns)
        if key in seen:
            continue
        seen.add(key)
        placement = {}
        for (i, fn, fp, _), k in zip(order, columns):
            unit = units[i]
            for device, flip in ((unit.n, fn), (unit.p, fp)):
                if device is not None:
                    placement[device.name] = (k, flip, k - 1, k + 1)
        out.append((columns, placement))
    return out


def strips_of(order, columns):
    """Runs of gate columns that share diffusion."""
    runs = []
    for (i, fn, fp, cut), k in zip(order, columns):
        if cut or not runs:
            runs.append([])
        runs[-1].append((i, k))
    return runs


def pad_options(units, strip):
    """Gate contact assignments of one strip: a gate next to a padded gate of
    its net joins it by a bar; any other gate is padded on its own column at
    its column's low or high height, or, where the column has one height
    only, jogged outward at a strip end. Neighbouring pads keep poly.2."""
    ranges = []
    for i, k in strip:
        unit = units[i]
        n_w = g.du(unit.n.w) if unit.n else 0
        p_w = g.du(unit.p.w) if unit.p else 0
        if unit.split:
            ranges.append(list(rules.split_heights(n_w, p_w)))
            continue
        low, high = rules.column_pad_range(n_w, p_w)
        ranges.append([low, high] if high - low >= g.du(PAD_SPREAD) else [low])
    results = []

    def walk(index, chosen):
        if len(results) >= PAD_CAP:
            return
        if index == len(strip):
            results.append(list(chosen))
            return
        i, k = strip[index]
        if units[i].split:
            options = [("split", k, tuple(ranges[index]))]
        elif (index and units[strip[index - 1][0]].gate == units[i].gate
              and chosen[-1][0] == "own"):
            options = [("bar", strip[index - 1][1], chosen[-1][2])]
        else:
            options = [("own", k, y) for y in ranges[index]]
            heights = ranges[index]
            alternates = rules.neighbour_pads_legal(heights[-1] - heights[0])
            if not alternates and index == 0:
                options += [("jog", k - 1, y) for y in heights]
            if not alternates and index == len(strip) - 1:
                options += [("jog", k + 1, y) for y in heights]
        for option in options:
            if index and not neighbours_legal(chosen[-1], option):
                continue
            chosen.append(option)
            walk(index + 1, chosen)
            chosen.pop()

    walk(0, [])
    return results


def neighbours_legal(before, after):
    """poly.2 between the gate contacts of two neighbouring gates; a split
    column's two contacts are both checked."""
    if after[0] == "bar" or before[0] == "bar":
        return True
    distance = after[1] - before[1]
    if distance >= 3:
        return True
    heights = [before[2]] if before[0] != "split" else list(before[2])
    others = [after[2]] if after[0] != "split" else list(after[2])
    return all(rules.neighbour_pads_legal(abs(a - b)) for a in heights for b in others)


def edge_obstacles(cell, units, order):
    """Signal contacts of other nets that stand between the outermost
    contacts of a net on its row's edge track, counted over every net of
    one row; each one forces a detour off the edge track."""
    series = CellModel.series_nets(cell)
    columns = natural_columns(order)
    contacts = {}
    for (i, fn, fp, _), k in zip(order, columns):
        for kind, device, flip in (("n", units[i].n, fn), ("p", units[i].p, fp)):
            if device is None:
                continue
            for c, net in zip((k - 1, k + 1), CellModel.sides(device, flip)):
                if net not in SUPPLIES and net not in series:
                    contacts[kind, c] = net
    spans = {}
    for (kind, c), net in contacts.items():
        spans.setdefault((kind, net), []).append(c)
    count = 0
    for (kind, net), cs in spans.items():
        lo, hi = min(cs), max(cs)
        count += sum(1 for (kind2, c2), other in contacts.items()
                     if kind2 == kind and other != net and lo < c2 < hi)
    return count


def candidates(cell, sites, breaks, keep=ORDER_KEEP):
    """Candidates at one width with a given break count: the orders with the
    fewest edge-track obstacles, their placements and gate contact rows,
    deterministic in order. Returns the units, the candidates and the number
    of orders found."""
    units, found = padded_orders(cell, breaks)
    ranked = sorted(range(len(found)), key=lambda i: (edge_obstacles(cell, units, found[i]), i))
    out = []
    for order in [found[i] for i in ranked[:keep]]:
        for columns, placement in placements(units, order, sites):
            strips = strips_of(order, columns)
            per_strip = [pad_options(units, strip) for strip in strips]
            if any(not options for options in per_strip):
                continue
            for combo in product_capped(per_strip, PAD_CAP):
                pads, bars = {}, {}
                for strip, choice in zip(strips, combo):
                    for (i, k), (how, c, y) in zip(strip, choice):
                        if how == "bar":
                            bars[k] = (c, y)
                        elif how == "split":
                            pads[k, "n"], pads[k, "p"] = (c, y[0]), (c, y[1])
                        else:
                            pads[k] = (c, y)
                out.append(Candidate(sites, order, placement, pads, bars))
    return units, out, len(found)


_ORDERS = {}


def padded_orders(cell, breaks):
    """The orders at one break count whose strips all take gate contacts,
    kept per cell, because every width from the floor asks again."""
    key = (cell.name, cell.devices, breaks)
    if key not in _ORDERS:
        units, found = orders(cell, breaks)
        _ORDERS[key] = (units, [order for order in found if padded(units, order)])
    return _ORDERS[key]


def padded(units, order):
    """Whether every strip of an order has a gate contact assignment; split
    columns leave none where their neighbours need contacts of their own."""
    columns = natural_columns(order)
    return all(pad_options(units, strip) for strip in strips_of(order, columns))


def product_capped(lists, cap):
    combos = [[]]
    for options in lists:
        combos = [c + [o] for c in combos for o in options][:cap]
    return combos


# ----------------------------------------------------------------------------
# Relative choices
# ----------------------------------------------------------------------------

def facts_of(cell, candidate):
    """The candidate's relative choices: devices paired in a column, devices
    that share a contact, and the row of each gate contact."""
    by_column = {}
    for name, (k, flip, left, right) in candidate.placement.items():
        by_column.setdefault(k, []).append(name)
    facts = set()
    for k, names in by_column.items():
        if len(names) == 2:
            facts.add(("pair",) + tuple(sorted(names)))
    contacts = {}
    for name, (k, flip, left, right) in candidate.placement.items():
        kind = next(d.kind for d in cell.devices if d.name == name)
        for c in (left, right):
            contacts.setdefault((kind, c), []).append(name)
    for names in contacts.values():
        if len(names) == 2:
            facts.add(("share",) + tuple(sorted(names)))
    heights = sorted({y for _, y in candidate.pads.values()})
    kinds = {d.name: d.kind for d in cell.devices}
    for k, names in by_column.items():
        for name in names:
            if k in candidate.bars:
                row = "bar"
            elif (k, kinds[name]) in candidate.pads:
                row = "split"
            else:
                c, y = candidate.pads[k]
                row = ("low" if y == heights[0] else "high") + ("" if c == k else "_jog")
            facts.add(("pad", name, row))
    return frozenset(facts)


def excluded(facts, cuts):
    """Whether any cut's choices all hold in these facts."""
    return any(cut <= facts for cut in cuts)


# ----------------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------------

def contact_nets(cell, candidate, series):
    """(kind, column) -> net of every signal contact."""
    devices = {d.name: d for d in cell.devices}
    out = {}
    for name, (k, flip, left, right) in candidate.placement.items():
        d = devices[name]
        for c, net in zip((left, right), CellModel.sides(d, flip)):
            if net not in SUPPLIES and net not in series:
                out[d.kind, c] = net
    return out


def gate_net(cell, candidate, key):
    """The gate net of a gate column, or of one kind's gate in a split
    column, keyed (column, kind)."""
    if not hasattr(candidate, "gates"):
        devices = {d.name: d for d in cell.devices}
        candidate.gates = {}
        for name, (kc, *_) in candidate.placement.items():
            d = devices[name]
            candidate.gates[kc] = d.gate
            candidate.gates[kc, d.kind] = d.gate
    return candidate.gates.get(key)


def pad_keys(candidate):
    """(gate column, pad column, y) of every gate contact of a candidate."""
    return {(key if isinstance(key, int) else key[0], c, y) for key, (c, y) in candidate.pads.items()}


_BLOCKS = {}


def blocks(key, rects, column_x, count, grid):
    """(column, row) of every li1 node that comes within li.3 of the shapes,
    kept per shape and width."""
    key = (key, grid.width)
    if key not in _BLOCKS:
        out = set()
        for k in range(count):
            x = grid.columns[k]
            if abs(x - column_x) > 4 * g.COLUMN:
                continue
            for row in range(len(g.ROWS)):
                node = rules.node_li(x, row)
                if any(g.rect_distance(r, node) < g.LI_SPACE for r in rects):
                    out.add((k, row))
        _BLOCKS[key] = frozenset(out)
    return _BLOCKS[key]


def screen(cell, candidate, count):
    """Crossings for every net with contacts in both rows, pad closures over
    three columns and open edge tracks, taken from the drawn shapes of pads
    and contacts. Returns the reason for a refusal, or an empty string and
    the candidate's rank."""
    grid = g.Grid(candidate.sites * g.SITE)
    xs = grid.columns
    series = CellModel.series_nets(cell)
    contacts = contact_nets(cell, candidate, series)
    held = {}
    terminals = {}
    for k, (c, y) in candidate.pads.items():
        net = gate_net(cell, candidate, k)
        shapes = [rules.pad_li(xs[c], y), rules.node_li(xs[c], rules.stub_row(y))]
        for node in blocks(("pad", c, y), shapes, xs[c], count, grid):
            held.setdefault(node, set()).add(net)
        terminals.setdefault(net, set()).add(c)
    for (kind, c), net in contacts.items():
        rect = rules.contact_li(kind, xs[c], False)
        for node in blocks(("contact", kind, c), [rect], xs[c], count, grid):
            held.setdefault(node, set()).add(net)
        terminals.setdefault(net, set()).add(c)
    candidate.held = held
    candidate.terminals = {net: set(ks) for net, ks in terminals.items()}

    rows = {}
    for (kind, c), net in contacts.items():
        rows.setdefault(net, set()).add(kind)
    two_row = sorted(net for net, kinds in rows.items() if len(kinds) == 2)
    every_row = range(len(g.ROWS))
    low = (g.EDGE_ROW["n"], g.METAL_ROWS[0])
    high = (g.METAL_ROWS[-1], g.EDGE_ROW["p"])
    options = {}
    for net in two_row:
        near = sorted(terminals[net])

        def free(k, rows):
            return all(held.get((k, r), set()) <= {net} for r in rows)

        def nearest(ks):
            return sorted(ks, key=lambda k: (min(abs(k - t) for t in near), k))

        straight = nearest(k for k in range(count) if free(k, every_row))
        downs = nearest(k for k in range(count) if free(k, low))[:MET1_REACH]
        ups = nearest(k for k in range(count) if free(k, high))[:MET1_REACH]
        options[net] = ([("li", k, k) for k in straight]
                        + [("m1", a, b) for a in downs for b in ups])
    candidate.options = options
    chosen = assign(options)
    if chosen is None:
        missing = [net for net in two_row if not options[net]]
        what = ", ".join(missing) if missing else "the two-row nets together"
        return f"no crossing for {what}", ()
    candidate.crossings = chosen
    for net, (how, a, b) in chosen.items():
        terminals[net].update((a, b))
        spans = [(a, every_row)] if how == "li" else [(a, low), (b, high)]
        for k, rows in spans:
            for j in (k - 1, k, k + 1):
                for r in rows:
                    held.setdefault((j, r), set()).add(net)

    # pins with no free pair of channel nodes around a track point near them
    pins = list(cell.inputs) + [n for n in cell.outputs if n not in cell.inputs]
    starved = 0
    for pin in pins:
        near = terminals.get(pin, set())
        if not near:
            continue
        found = False
        for tx, ty in grid.tracks:
            row = next((r for r in g.METAL_ROWS if g.ROWS[r].y == ty), None)
            if row is None:
                continue
            pair = [k for k in range(count - 1) if xs[k] < tx < xs[k + 1]]
            if not pair:
                continue
            a = pair[0]
            if min(abs(a - t) for t in near) > 2:
                continue
            if all(held.get((k, row), set()) <= {pin} for k in (a, a + 1)):
                found = True
                break
        starved += not found

    # edge track obstacles between each crossing and the net's contacts
    obstacles = 0
    for net, (how, a, b) in chosen.items():
        for (kind, c), other in contacts.items():
            if other != net:
                continue
            lo, hi = sorted((c, a if kind == "n" else b))
            obstacles += sum(1 for (kind2, c2), n2 in contacts.items()
                             if kind2 == kind and n2 != net and lo < c2 < hi)

    # nets whose gate contacts use both rows cannot take one met1 bus
    heights = sorted({y for _, y in candidate.pads.values()})
    by_net = {}
    for k, (c, y) in candidate.pads.items():
        by_net.setdefault(gate_net(cell, candidate, k), set()).add(y == heights[0])
    mixed = sum(1 for sides in by_net.values() if len(sides) > 1)
    metal = sum(1 for how, *_ in chosen.values() if how == "m1")
    return "", (starved, metal, obstacles, mixed, len(candidate.bars) == 0)


def paths(cell, candidate, count):
    """The second part of the screen: every net's terminals joined on nodes
    that no pad or contact of another net closes. Returns the reason for a
    refusal, or an empty string."""
    grid = g.Grid(candidate.sites * g.SITE)
    xs = grid.columns
    series = CellModel.series_nets(cell)
    closed = set()
    for c, y in candidate.pads.values():
        closed |= mcon_clashes(c, y, grid)
    nodes = {}
    for (kind, c), net in contact_nets(cell, candidate, series).items():
        nodes.setdefault(net, set()).add((c, g.EDGE_ROW[kind]))
    for k, (c, y) in candidate.pads.items():
        nodes.setdefault(gate_net(cell, candidate, k), set()).add((c, rules.stub_row(y)))
    for net in sorted(nodes):
        if not connected(net, nodes[net], candidate.held, closed, count):
            return f"no path for {net}"
    return ""


_CLASHES = {}


def mcon_clashes(c, y, grid):
    """Nodes where an mcon would touch the cut of a gate contact at (c, y)."""
    key = (c, y, grid.width)
    if key not in _CLASHES:
        cut = rules.pad_licon(grid.columns[c], y)
        _CLASHES[key] = frozenset((k, r) for k in (c - 1, c, c + 1) if 0 <= k < len(grid.columns)
                                  for r in g.METAL_ROWS
                                  if not rules.contacts_apart(cut, rules.mcon(grid.columns[k], r)))
    return _CLASHES[key]


def connected(net, terminals, held, closed, count):
    """Whether the net's terminals meet on li1 nodes that no other net's
    pad or contact closes, and met1 with mcons clear of every pad's cut."""
    def li_free(node):
        return held.get(node, set()) <= {net}

    start = ("li",) + min(terminals)
    seen = {start}
    todo = [start]
    while todo:
        layer, k, r = todo.pop()
        steps = []
        rows = range(len(g.ROWS)) if layer == "li" else g.METAL_ROWS
        for dk, dr in ((1, 0), (-1, 0)):
            steps.append((layer, k + dk, r))
        index = list(rows).index(r)
        for di in (-1, 1):
            if 0 <= index + di < len(rows):
                steps.append((layer, k, list(rows)[index + di]))
        if r in g.METAL_ROWS:
            if (k, r) not in closed and li_free((k, r)):
                steps.append(("m1" if layer == "li" else "li", k, r))
        for step in steps:
            if step in seen or not 0 <= step[1] < count:
                continue
            if step[0] == "li" and not li_free(step[1:]):
                continue
            seen.add(step)
            todo.append(step)
    return all(("li",) + t in seen for t in terminals)


def assign(options):
    """A crossing for each net: an li1 column, or an n-side and a p-side
    column joined on met1. Two crossings' li1 stand two columns apart in
    every row they share."""
    nets = sorted(options, key=lambda n: (len(options[n]), n))
    chosen = {}

    def clash(one, other):
        how, a, b = one
        how2, a2, b2 = other
        if how == "li" or how2 == "li":
            return abs(a - a2) < 2 or abs(b - b2) < 2 or abs(a - b2) < 2 and how == "li" or abs(b - a2) < 2 and how2 == "li"
        return abs(a - a2) < 2 or abs(b - b2) < 2

    def walk(index):
        if index == len(nets):
            return True
        net = nets[index]
        for option in options[net]:
            if all(not clash(option, other) for other in chosen.values()):
                chosen[net] = option
                if walk(index + 1):
                    return True
                del chosen[net]
        return False

    return dict(chosen) if walk(0) else None
