# ----------------------------------------------------------------------------
# magwriter.py  Shapes of a solved cell and the .mag writer
# ----------------------------------------------------------------------------

from tech import sky130 as tech

from . import rules

PLANES = [
    ["nwell", "pwell"],
    ["ndiffc", "pdiffc", "polycont", "scnmos", "scpmoshvt", "ndiff", "pdiff", "poly"],
    ["ndiffc", "pdiffc", "polycont", "viali", "locali"],
    ["viali", "metal1"],
]
CONTACTS = {"ndiffc", "pdiffc", "polycont", "viali"}

# supply labels on the first rail mcon, as the kit's cells place them
SUPPLY_LABELS = {
    "VGND": ("metal1", (29, -17, 63, 17)),
    "VNB":  ("pwell",  (29, -17, 63, 17)),
    "VPWR": ("metal1", (29, 527, 63, 561)),
    "VPB":  ("nwell",  (29, 527, 63, 561)),
}
ORDER = ["nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
         "poly", "polycont", "locali", "viali", "metal1"]


class LayoutError(Exception):
    pass


class Drawing:
    """Rectangles by Magic layer, and the li1 and met1 ones by net."""

    def __init__(self):
        self.layers = {name: [] for name in ORDER}
        self.nets = {"locali": [], "metal1": []}

    def put(self, layer, rect, net=None):
        self.layers[layer].append(rect)
        if layer in self.nets:
            self.nets[layer].append((net, rect))


def moved(shape, x):
    return [(r[0] + x, r[1], r[2] + x, r[3]) for r in shape.rects]


def draw(cell, solution):
    """Every rectangle of the solved cell."""
    out = Drawing()
    xs = solution.x
    width = solution.width
    columns = solution.columns

    # devices, diffusion and diffusion contacts
    for column in columns:
        if column.kind == "gate":
            for kind, device in (("n", column.unit.n), ("p", column.unit.p)):
                if device is None:
                    continue
                w = rules.du(device.w)
                y0, y1 = rules.band(kind, w)
                x = xs[column.index]
                out.put("scnmos" if kind == "n" else "scpmoshvt",
                        (x - rules.HALF_GATE, y0, x + rules.HALF_GATE, y1))
                left = columns[column.index - 1].junction(kind)
                right = columns[column.index + 1].junction(kind)
                x_left = xs[column.index - 1] - rules.diffusion_end(left.contact, left.left, w)
                x_right = xs[column.index + 1] + rules.diffusion_end(right.contact, right.right, w)
                out.put("ndiff" if kind == "n" else "pdiff", (x_left, y0, x_right, y1))
        elif column.kind == "junction":
            x = xs[column.index]
            for junction in column.rows:
                kind = junction.kind
                if not junction.contact:
                    continue
                supply = junction.contact == "supply"
                cut = rules.contact_cut(kind, supply)
                out.put("ndiffc" if kind == "n" else "pdiffc", moved(cut, x)[0])
                if supply:
                    for rect in moved(rules.supply_strap(kind), x):
                        out.put("locali", rect, junction.net)
                else:
                    shape = solution.contacts[column.index, kind]
                    for rect in moved(rules.contact_li(kind, shape), x):
                        out.put("locali", rect, junction.net)

    # poly: stripes, pads and their cuts
    for column in columns:
        if column.kind != "gate":
            continue
        k = column.index
        x = xs[k]
        for name, n, p in column.stripes:
            pad = solution.pads[k, name]
            net = (n or p).gate
            poly = pad.poly()
            if name == "np":
                out.put("poly", (x - rules.HALF_GATE, rules.POLY_BOTTOM, x + rules.HALF_GATE, rules.POLY_TOP))
            elif name == "n":
                out.put("poly", (x - rules.HALF_GATE, rules.POLY_BOTTOM, x + rules.HALF_GATE, poly[3]))
            else:
                out.put("poly", (x - rules.HALF_GATE, poly[1], x + rules.HALF_GATE, rules.POLY_TOP))
            out.put("poly", (poly[0] + x, poly[1], poly[2] + x, poly[3]))
            out.put("polycont", moved(pad.cut(), x)[0])
            for rect in moved(pad.li(), x):
                out.put("locali", rect, net)

    # poly bars: pads of one net at one height two columns apart, joined
    for column in columns:
        k = column.index
        if column.kind != "junction" or (k - 1, "np") not in solution.pads \
                or (k + 1, "np") not in solution.pads:
            continue
        left, right = solution.pads[k - 1, "np"], solution.pads[k + 1, "np"]
        gates = [columns[k - 1].unit.n.gate, columns[k + 1].unit.n.gate]
        if left.y == right.y and gates[0] == gates[1] and all(j.left == j.right for j in column.rows):
            a, b = left.poly(), right.poly()
            out.put("poly", (xs[k - 1] + a[2], a[1], xs[k + 1] + b[0], a[3]))

    # li1 routing
    for (k, y), net in solution.li.items():
        out.put("locali", moved(rules.li_node(y), xs[k])[0], net)
    for (k, y), net in solution.lv.items():
        up = next_row(solution, y)
        shape = rules.li_vertical(y, up, wide=(k, y) in solution.wide)
        out.put("locali", moved(shape, xs[k])[0], net)
    for k, (net, y) in solution.drops.items():
        out.put("locali", moved(rules.rail_drop(net, y), xs[k])[0], net)
    for (k, y), net in solution.lh.items():
        out.put("locali", (xs[k] - rules.LI_HALF, y - rules.LI_HALF, xs[k + 1] + rules.LI_HALF,
                           y + rules.LI_HALF), net)

    # met1 routing and mcons
    for (k, y), net in solution.m1.items():
        out.put("metal1", moved(rules.m1_node(y), xs[k])[0], net)
    for (k, y), net in solution.mh.items():
        out.put("metal1", (xs[k] - rules.M1_HALF, y - rules.M1_HALF, xs[k + 1] + rules.M1_HALF,
                           y + rules.M1_HALF), net)
    for (k, y), (net, shape) in solution.vias.items():
        out.put("metal1", moved(rules.mcon_pad(y, shape), xs[k])[0], net)
        out.put("viali", moved(rules.mcon(y), xs[k])[0])

    fill(out, solution, "locali", solution.lh, rules.LI_HALF, rules.rule("li.3"))
    fill(out, solution, "metal1", solution.mh, rules.M1_HALF, rules.rule("m1.2"))

    # rails
    for y in (0, rules.HEIGHT):
        net = "VGND" if y == 0 else "VPWR"
        out.put("locali", (0, y - rules.RAIL_LI_HALF, width, y + rules.RAIL_LI_HALF), net)
        out.put("metal1", (0, y - rules.RAIL_HALF, width, y + rules.RAIL_HALF), net)
        x = rules.du(tech.RAIL_MCON_OFFSET)
        while x + rules.HALF_CUT <= width:
            out.put("viali", rules.box(x, y, rules.MCON, rules.MCON))
            x += rules.du(tech.RAIL_MCON_PITCH)

    # wells
    over = rules.du(tech.NWELL_OVERHANG)
    out.put("nwell", (-over, rules.du(tech.NWELL_BOTTOM), width + over, rules.du(tech.NWELL_TOP)))
    n_top = max(rules.band("n", rules.du(d.w))[1] for d in cell.devices if d.kind == "n")
    out.put("pwell", (0, rules.du(0.105), width, n_top))
    out.put("pwell", (29, -17, 63, rules.du(0.105)))
    return out


def next_row(solution, y):
    rows = [row.y for row in rules.routing_rows()[0]]
    return rows[rows.index(y) + 1]


def fill(out, solution, layer, wires, half, space):
    """Shapes of one net in neighbouring columns joined by a wire on a row
    are one piece: the gap between any two of them that face each other
    closer than the layer's spacing is filled, so that no notch is left.
    A run through a column joins the columns on either side the same way."""
    by_net = {}
    for net, rect in out.nets[layer]:
        by_net.setdefault(net, []).append(rect)
    xs = solution.x
    for (k, y), net in wires.items():
        reach = [k + 1]
        if layer == "locali" and wires.get((k + 1, y)) == net:
            reach.append(k + 2)
        left = [r for r in by_net.get(net, []) if r[0] <= xs[k] <= r[2]]
        for far in reach:
            right = [r for r in by_net.get(net, []) if r[0] <= xs[far] <= r[2]]
            for a in left:
                for b in right:
                    gap = b[0] - a[2]
                    low, high = max(a[1], b[1]), min(a[3], b[3])
                    if 0 < gap < space and high > low:
                        out.put(layer, (a[2], low, b[0], high), net)


def covers(rect, band):
    return rect[1] <= band[0] and band[1] <= rect[3]


# ----------------------------------------------------------------------------
# Checks of the drawing
# ----------------------------------------------------------------------------

def check_gates(cell, drawing):
    """Every device of the folded cell, each finger on its own, drawn as one
    gate of its kind and width, and no other gate. Returns the count."""
    wanted = sorted((d.kind, rules.du(d.w)) for d in cell.devices)
    found = []
    for kind, layer in (("n", "scnmos"), ("p", "scpmoshvt")):
        rects = sorted(set(drawing.layers[layer]))
        for i, r in enumerate(rects):
            if any(rules.overlaps(r, other) for other in rects[:i]):
                raise LayoutError(f"{cell.name}: two {kind} gates drawn on one another at x "
                                  f"{r[0] * tech.UNIT_UM:.3f} um")
        if len(rects) != len(drawing.layers[layer]):
            raise LayoutError(f"{cell.name}: two {kind} gates drawn on one another")
        found += [(kind, r[3] - r[1]) for r in rects]
    found.sort()
    if wanted != found:
        missing = list(wanted)
        extra = []
        for item in found:
            if item in missing:
                missing.remove(item)
            else:
                extra.append(item)
        words = [f"{kind} {w * tech.UNIT_UM:.3f} um" for kind, w in missing]
        more = [f"{kind} {w * tech.UNIT_UM:.3f} um" for kind, w in extra]
        raise LayoutError(f"{cell.name}: {len(found)} gates drawn for {len(wanted)} devices "
                          f"and fingers; not drawn: {', '.join(words) or 'none'}; "
                          f"drawn in excess: {', '.join(more) or 'none'}")
    return len(found)


def pieces(rects):
    """Connected pieces of a set of rectangles: for each, its area and the
    areas of its holes, in um2, from a raster over the rectangles' edges."""
    if not rects:
        return []
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    ys = sorted({v for r in rects for v in (r[1], r[3])})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    filled = set()
    for r in rects:
        for i in range(xi[r[0]], xi[r[2]]):
            for j in range(yi[r[1]], yi[r[3]]):
                filled.add((i, j))
    unit = tech.UNIT_UM ** 2

    def size(cell):
        i, j = cell
        return (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) * unit

    def flood(start, inside):
        seen = {start}
        todo = [start]
        while todo:
            i, j = todo.pop()
            for cell in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if cell not in seen and inside(cell):
                    seen.add(cell)
                    todo.append(cell)
        return seen

    out = []
    left = set(filled)
    while left:
        piece = flood(next(iter(left)), lambda c: c in filled)
        left -= piece
        # holes: empty cells of the piece's box not reached from its border
        i0 = min(i for i, _ in piece)
        i1 = max(i for i, _ in piece)
        j0 = min(j for _, j in piece)
        j1 = max(j for _, j in piece)
        empty = {(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)} - piece
        outside = set()
        for cell in empty:
            i, j = cell
            if cell not in outside and (i in (i0, i1) or j in (j0, j1)):
                outside |= flood(cell, lambda c: c in empty)
        holes = []
        for cell in empty - outside:
            if any(cell in hole for hole in holes):
                continue
            holes.append(flood(cell, lambda c: c in empty - outside))
        out.append((sum(size(c) for c in piece), [sum(size(c) for c in hole) for hole in holes]))
    return out


def check_areas(cell, drawing):
    """li.6 on every li1 piece, m1.6 on every met1 piece and m1.7 on every
    hole in met1."""
    for area, _ in pieces(drawing.layers["locali"]):
        if not rules.li_6(area):
            raise LayoutError(f"{cell.name}: an li1 piece of {area:.4f} um2 breaks li.6")
    for area, holes in pieces(drawing.layers["metal1"]):
        if not rules.m1_6(area):
            raise LayoutError(f"{cell.name}: a met1 piece of {area:.4f} um2 breaks m1.6")
        for hole in holes:
            if not rules.m1_7(hole):
                raise LayoutError(f"{cell.name}: a hole of {hole:.4f} um2 in met1 breaks m1.7")


def check_contacts(cell, drawing, tiled):
    """Every contact drawn survives the tiling whole: one contact on another
    would lose the lower one's connection."""
    for layer in CONTACTS:
        drawn = sum((r[2] - r[0]) * (r[3] - r[1]) for r in set(drawing.layers[layer]))
        kept = sum((r[2] - r[0]) * (r[3] - r[1]) for r in tiled.get(layer, []))
        if kept != drawn:
            raise LayoutError(f"{cell.name}: a {layer} contact lies on another contact")


def implants(cell, solution):
    """Full-width implant bands, as the kit's cells draw them, so that they
    merge with any neighbour's. nsdm and psdm end 0.125 um past the diffusion."""
    width = solution.width
    n_top = max(rules.band("n", rules.du(d.w))[1] for d in cell.devices if d.kind == "n")
    p_bottom = min(rules.band("p", rules.du(d.w))[0] for d in cell.devices if d.kind == "p")
    ys = [pad.y for pad in solution.pads.values()]
    grow = rules.du(0.1)
    bands = [("NSDM", (0, -rules.du(0.19), width, max(rules.du(1.015), n_top + rules.DIFF_END))),
             ("PSDM", (0, min(rules.du(1.355), p_bottom - rules.DIFF_END), width, rules.du(2.91))),
             ("HVTP", (0, rules.du(1.25), width, rules.HEIGHT))]
    if ys:
        bands.append(("NPC", (0, min(ys) - rules.HALF_CUT - grow,
                              width, max(ys) + rules.HALF_CUT + grow)))
    return bands


# ----------------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------------

def tile(rects_by_type, priority):
    """Non-overlapping rectangles for one plane; where types overlap the one
    earlier in priority wins, as Magic paints a contact over its layers."""
    xs = sorted({v for t in priority for r in rects_by_type.get(t, []) for v in (r[0], r[2])})
    ys = sorted({v for t in priority for r in rects_by_type.get(t, []) for v in (r[1], r[3])})
    if not xs:
        return {}
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    cells = {}
    for t in reversed(priority):
        for r in rects_by_type.get(t, []):
            for i in range(xi[r[0]], xi[r[2]]):
                for j in range(yi[r[1]], yi[r[3]]):
                    cells[i, j] = t
    result = {t: [] for t in priority}
    for j in range(len(ys) - 1):
        i = 0
        while i < len(xs) - 1:
            t = cells.get((i, j))
            if t is None:
                i += 1
                continue
            start = i
            while i < len(xs) - 1 and cells.get((i, j)) == t:
                i += 1
            result[t].append((xs[start], ys[j], xs[i], ys[j + 1]))
    # join runs with the same x span stacked in y
    for t, rects in result.items():
        rects.sort(key=lambda r: (r[0], r[2], r[1]))
        joined = []
        for r in rects:
            if joined and joined[-1][0] == r[0] and joined[-1][2] == r[2] and joined[-1][3] == r[1]:
                joined[-1] = (r[0], joined[-1][1], r[2], r[3])
            else:
                joined.append(r)
        result[t] = sorted(joined, key=lambda r: (r[1], r[0]))
    return result


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def port_direction(cell, port):
    if port in ("VGND", "VNB"):
        return "ground bidirectional"
    if port in ("VPWR", "VPB"):
        return "power bidirectional"
    return "signal input" if port in cell.inputs else "signal output"


def label_box(drawing, solution, port):
    """A 0.17 um square of the port's li1 for its label: at its first access
    point, else inside its lowest, leftmost li1 rectangle."""
    points = solution.access.get(port)
    if points:
        x, y = points[0]
        return rules.box(x, y, rules.CUT, rules.CUT)
    rects = sorted((r for net, r in drawing.nets["locali"] if net == port
                    and r[2] - r[0] >= rules.CUT and r[3] - r[1] >= rules.CUT),
                   key=lambda r: (r[1], r[0]))
    if not rects:
        raise LayoutError(f"port {port} has no li1 to label")
    r = rects[0]
    return (r[0], r[1], r[0] + rules.CUT, r[1] + rules.CUT)


def write_mag(path, cell, solution, command):
    drawing = draw(cell, solution)
    gates = check_gates(cell, drawing)
    check_areas(cell, drawing)
    tiled = {}
    for plane in PLANES:
        for t, rects in tile(drawing.layers, plane).items():
            if t in CONTACTS and t in tiled:
                continue
            tiled[t] = rects
    check_contacts(cell, drawing, tiled)
    width = solution.width
    lines = ["magic", f"# generated by {command}; do not edit", "tech sky130A",
             "magscale 1 2", "timestamp 0"]
    for t in ORDER:
        if tiled.get(t):
            lines.append(f"<< {t} >>")
            lines += [f"rect {r[0]} {r[1]} {r[2]} {r[3]}" for r in tiled[t]]
    lines.append("<< labels >>")
    for index, port in enumerate(cell.ports, start=1):
        if port in SUPPLY_LABELS:
            layer, rect = SUPPLY_LABELS[port]
        else:
            layer, rect = "locali", label_box(drawing, solution, port)
        lines += [f"flabel {layer} s {rect[0]} {rect[1]} {rect[2]} {rect[3]} 0 FreeSans 200 0 0 0 {port}",
                  f"port {index} nsew {port_direction(cell, port)}"]
    lines += ["<< properties >>",
              f"string FIXED_BBOX 0 0 {width} {rules.HEIGHT}"]
    lines += [f"string MASKHINTS_{layer} {r[0]} {r[1]} {r[2]} {r[3]}"
              for layer, r in implants(cell, solution)]
    lines += ["string LEFclass CORE",
              "string LEFsite unithd",
              "string LEFsymmetry X Y R90",
              "<< end >>"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return gates
