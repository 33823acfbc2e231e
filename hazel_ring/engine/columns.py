# ----------------------------------------------------------------------------
# columns.py  Euler orders of the devices and the columns they give
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import rules
from .netlist import SUPPLIES

ORDER_STEPS = 400000            # search nodes of the order enumeration
ORDER_CAP = 2000                # orders kept before ranking
MORE_BREAKS = 1                 # breaks past the least count that orders may use


# ----------------------------------------------------------------------------
# Units and columns
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One gate column: an n and a p device (on one gate net, or on two in a
    split column), or one device alone. A unit of neither is a break."""
    n: object = None
    fn: int = 0
    p: object = None
    fp: int = 0

    def device(self, kind):
        return self.n if kind == "n" else self.p

    def flip(self, kind):
        return self.fn if kind == "n" else self.fp

    def ends(self, kind):
        """(left net, right net) of the unit's device in a row, or None."""
        device = self.device(kind)
        if device is None:
            return None
        return sides(device, self.flip(kind))

    @property
    def is_break(self):
        return self.n is None and self.p is None


BREAK = Unit()


def sides(device, flip):
    return (device.source, device.drain) if flip == 0 else (device.drain, device.source)


@dataclass(frozen=True)
class Junction:
    """One row of a junction column."""
    kind: str
    net: str
    contact: str                # "supply", "signal" or "" (a series junction)
    left: int                   # width of the device on the left, 0 for none
    right: int


@dataclass(frozen=True)
class Column:
    index: int
    kind: str                   # edge, junction or gate
    unit: Unit = BREAK
    rows: tuple = ()            # junction: Junction records of the rows it holds

    def junction(self, kind):
        for row in self.rows:
            if row.kind == kind:
                return row
        return None

    @property
    def stripes(self):
        """The gate stripes of a gate column: (name, n device, p device)."""
        n, p = self.unit.n, self.unit.p
        if n is None and p is None:
            return ()
        if n is not None and p is not None and n.gate == p.gate:
            return (("np", n, p),)
        out = []
        if n is not None:
            out.append(("n", n, None))
        if p is not None:
            out.append(("p", None, p))
        return tuple(out)


@dataclass
class Candidate:
    order: tuple
    columns: list
    floor: int = 0                  # least width of the gates and junctions, Magic units
    density: int = 0                # most nets across one column gap
    span: int = 0                   # columns covered by all nets together
    key: tuple = field(default=())


def series_nets(cell):
    """Nets that join exactly two devices of one row and width in series and
    reach nothing else. They share one junction, left uncontacted."""
    ports = set(cell.ports)
    gates = {d.gate for d in cell.devices}
    series = []
    for net in sorted({n for d in cell.devices for n in (d.source, d.drain)}):
        ends = [d for d in cell.devices if net in (d.source, d.drain)]
        if (len(ends) == 2 and ends[0].kind == ends[1].kind and net not in ports
                and net not in gates and net not in SUPPLIES
                and rules.du(ends[0].w) == rules.du(ends[1].w)
                and all((d.source == net) != (d.drain == net) for d in ends)):
            series.append(net)
    return frozenset(series)


def build_columns(cell, order):
    """The column list of an order: an edge, then junction and gate columns
    in turn, then an edge."""
    series = series_nets(cell)
    columns = [Column(0, "edge")]
    previous = None
    for unit in list(order) + [None]:
        rows = []
        for kind in "np":
            left = previous.ends(kind) if previous is not None else None
            right = unit.ends(kind) if unit is not None else None
            if left is None and right is None:
                continue
            if left is not None and right is not None and left[1] != right[0]:
                raise ValueError(f"{cell.name}: devices of two nets meet in the {kind} row "
                                 f"without a break")
            net = left[1] if left is not None else right[0]
            left_w = rules.du(previous.device(kind).w) if left is not None else 0
            right_w = rules.du(unit.device(kind).w) if right is not None else 0
            if net == rules.RAILS[kind]:
                contact = "supply"
            elif net in series and left is not None and right is not None:
                contact = ""
            else:
                contact = "signal"
            rows.append(Junction(kind, net, contact, left_w, right_w))
        columns.append(Column(len(columns), "junction", rows=tuple(rows)))
        if unit is not None:
            columns.append(Column(len(columns), "gate", unit=unit))
        previous = unit
    columns.append(Column(len(columns), "edge"))
    return columns


# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------

def gate_counts(cell):
    counts = {}
    for d in cell.devices:
        counts.setdefault(d.gate, [0, 0])[0 if d.kind == "n" else 1] += 1
    return counts


def pairings_free(cell):
    """Whether n and p devices of different gate nets may share a column: some
    gate net drives unequal counts of n and p devices."""
    return any(n != p for n, p in gate_counts(cell).values())


def least_breaks(cell):
    """The fewest breaks of any order, from the Euler count of each row."""
    best = 0
    for kind in "np":
        devices = [d for d in cell.devices if d.kind == kind]
        if devices:
            best = max(best, euler_trails(devices) - 1)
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


def device_class(device):
    """Devices of one kind, gate, width and pair of nets are interchangeable."""
    return (device.kind, device.gate, tuple(sorted((device.source, device.drain))), device.w)


def orders(cell, breaks, steps=None, cap=None):
    """Orders of the devices with at most `breaks` break columns, depth first
    with sharing moves first. Where every gate net drives as many n as p
    devices, n and p devices pair by gate net; otherwise any pairing and
    lone devices are allowed. Interchangeable devices are taken in a fixed
    order, so that no order is found twice. A series net must be a shared
    junction inside a strip, because it is left uncontacted, so no strip
    begins or ends on one. Mirror images are dropped, because a layout
    mirrored about the cell's centre is legal and keeps its access points,
    the track grid being symmetric in a whole number of sites."""
    steps = steps or ORDER_STEPS
    cap = cap or ORDER_CAP
    free = pairings_free(cell)
    series = series_nets(cell)

    classes = {}
    for device in cell.devices:
        classes.setdefault(device_class(device), []).append(device)
    keys = sorted(classes)
    index = {key: i for i, key in enumerate(keys)}
    reps = [classes[key][0] for key in keys]

    # unit moves over classes: (n class or None, n ends, p class or None, p ends)
    moves_of = []
    n_classes = [i for i, rep in enumerate(reps) if rep.kind == "n"]
    p_classes = [i for i, rep in enumerate(reps) if rep.kind == "p"]
    pairs = [(a, b) for a in n_classes for b in p_classes if free or reps[a].gate == reps[b].gate]
    if free:
        pairs += [(a, None) for a in n_classes] + [(None, b) for b in p_classes]
    for a, b in pairs:
        for fn in ((0, 1) if a is not None else (0,)):
            for fp in ((0, 1) if b is not None else (0,)):
                n_ends = sides(reps[a], fn) if a is not None else None
                p_ends = sides(reps[b], fp) if b is not None else None
                rank = 2 if a is None or b is None else (0 if reps[a].gate == reps[b].gate else 1)
                moves_of.append((a, fn, n_ends, b, fp, p_ends, rank))

    def row_ok(before, after):
        if after is None:
            return before is None or before[1] not in series
        if before is None:
            return after[0] not in series
        return before[1] == after[0]

    found = []
    seen = set()
    dead = set()
    count = [0]
    total = [len(classes[key]) for key in keys]

    def walk(sequence, left, last, spent):
        count[0] += 1
        if count[0] > steps or len(found) >= cap:
            return False
        if not any(left):
            if last is not None and any(e is not None and e[1] in series for e in last[1:]):
                return False
            key = tuple(sequence)
            mirror = tuple((a, 1 - fn if a is not None else 0, b, 1 - fp if b is not None else 0)
                           for a, fn, b, fp in reversed(sequence))
            if key not in seen and mirror not in seen:
                seen.add(key)
                found.append(key)
            return True
        state = (left, last, spent)
        if state in dead:
            return False
        options = []
        for a, fn, n_ends, b, fp, p_ends, rank in moves_of:
            if (a is not None and not left[a]) or (b is not None and not left[b]):
                continue
            if a is not None and b is not None and a == b:
                continue
            before_n = last[1] if last is not None else None
            before_p = last[2] if last is not None else None
            if row_ok(before_n, n_ends) and row_ok(before_p, p_ends):
                shares = sum(1 for before, after in ((before_n, n_ends), (before_p, p_ends))
                             if before is not None and after is not None)
                options.append((0, -shares, rank, a, fn, n_ends, b, fp, p_ends))
            elif spent < breaks and last is not None and not last[0]:
                if (row_ok(None, n_ends) and row_ok(None, p_ends)
                        and row_ok(before_n, None) and row_ok(before_p, None)):
                    options.append((1, 0, rank, a, fn, n_ends, b, fp, p_ends))
        options.sort(key=lambda o: o[:3])
        completed = False
        for cost, _, _, a, fn, n_ends, b, fp, p_ends in options:
            step = ([(None, 0, None, 0)] if cost else []) + [(a, fn, b, fp)]
            sequence.extend(step)
            after = list(left)
            for c in (a, b):
                if c is not None:
                    after[c] -= 1
            if walk(sequence, tuple(after), (False, n_ends, p_ends), spent + cost):
                completed = True
            del sequence[-len(step):]
            if count[0] > steps or len(found) >= cap:
                return completed
        if not completed:
            dead.add(state)
        return completed

    walk([], tuple(total), None, 0)
    return [devices_of(key, classes, keys) for key in found]


def devices_of(key, classes, keys):
    """Units of real devices for an order over device classes, taking the
    devices of each class in turn and flipping each to its class's ends."""
    taken = {}
    units = []
    for a, fn, b, fp in key:
        if a is None and b is None:
            units.append(BREAK)
            continue
        picked = []
        for c, flip in ((a, fn), (b, fp)):
            if c is None:
                picked += [None, 0]
                continue
            rep = classes[keys[c]][0]
            device = classes[keys[c]][taken.get(c, 0)]
            taken[c] = taken.get(c, 0) + 1
            if sides(device, flip) != sides(rep, flip):
                flip = 1 - flip
            picked += [device, flip]
        units.append(Unit(*picked))
    return tuple(units)


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def terminals(columns):
    """Columns where each signal net has a contact or a gate."""
    found = {}
    for column in columns:
        if column.kind == "junction":
            for junction in column.rows:
                if junction.contact == "signal":
                    found.setdefault(junction.net, set()).add(column.index)
        elif column.kind == "gate":
            for _, n, p in column.stripes:
                device = n or p
                if device.gate not in SUPPLIES:
                    found.setdefault(device.gate, set()).add(column.index)
    return found


def rank(cell, candidate, floor):
    """Ranking key: width floor in sites, then the most nets across one
    column gap, then the columns that all nets cover."""
    found = terminals(candidate.columns)
    count = len(candidate.columns)
    across = [0] * count
    span = 0
    for net, cols in found.items():
        low, high = min(cols), max(cols)
        span += high - low
        for k in range(low, high):
            across[k] += 1
    candidate.floor = floor
    candidate.density = max(across) if across else 0
    candidate.span = span
    candidate.key = (sites(floor), candidate.density, span)
    return candidate


def sites(width):
    return -(-width // rules.SITE)
