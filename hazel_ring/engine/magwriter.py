# ----------------------------------------------------------------------------
# magwriter.py  Shapes of a solved cell and the .mag writer
# ----------------------------------------------------------------------------

from tech import sky130 as tech

from . import grid as g
from . import rules
from .model import CellModel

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


def shapes(cell, solution):
    """Every drawn rectangle of the cell, keyed by Magic layer name."""
    gr = solution.grid
    W = solution.width
    xs = gr.columns
    out = {name: [] for name in ORDER}
    devices = {d.name: d for d in cell.devices}
    half_gate = g.GATE // 2

    # devices and diffusion
    gates = {}
    contacts = {}
    for name, (k, flip, left, right) in solution.placement.items():
        d = devices[name]
        gates[d.kind, k] = d
        y0, y1 = rules.band(d.kind, g.du(d.w))
        out["scnmos" if d.kind == "n" else "scpmoshvt"].append((xs[k] - half_gate, y0, xs[k] + half_gate, y1))
        out["ndiff" if d.kind == "n" else "pdiff"].append(
            rules.diffusion(d.kind, g.du(d.w), xs[left], xs[right]))
        for c, net in zip((left, right), CellModel.sides(d, flip)):
            contacts[d.kind, c] = net

    # diffusion contacts; supply straps of one row two columns apart are
    # joined, because their li1 would otherwise stand 0.09 um apart
    for (kind, c), net in sorted(contacts.items()):
        if net in solution.series:
            continue
        supply = net == rules.RAILS[kind]
        out["ndiffc" if kind == "n" else "pdiffc"].append(rules.contact_licon(kind, xs[c], supply))
        li = rules.contact_li(kind, xs[c], supply)
        out["locali"].append(li)
        if supply and contacts.get((kind, c + 2)) == net:
            right = rules.contact_li(kind, xs[c + 2], True)
            out["locali"].append((li[2], li[1], right[0], li[3]))

    # poly stripes, gate contacts and bars; a split column is two stripes,
    # each from its own diffusion to its own gate contact
    stripes = []
    for k, (c, y, _) in solution.pads.items():
        stripes.append((k, gate_contact(out, xs, k, c, y), gates.get(("n", k)), gates.get(("p", k))))
    for k, j in solution.bars.items():
        y = solution.pads[j][1]
        bar = rules.bar_poly(xs[k], xs[j], y)
        out["poly"].append(bar)
        stripes.append((k, bar, gates.get(("n", k)), gates.get(("p", k))))
    for k, ((cn, yn, _), (cp, yp, _)) in (solution.splits or {}).items():
        stripes.append((k, gate_contact(out, xs, k, cn, yn), gates.get(("n", k)), None))
        stripes.append((k, gate_contact(out, xs, k, cp, yp), None, gates.get(("p", k))))
    for k, reach, n, p in stripes:
        bottom = rules.band("n", g.du(n.w))[0] - g.POLY_OVERHANG if n else reach[1]
        top = rules.band("p", g.du(p.w))[1] + g.POLY_OVERHANG if p else reach[3]
        cuts = sorted(rules.band(x.kind, g.du(x.w)) for x in (n, p) if x)
        y = bottom
        for y0, y1 in cuts + [(top, top)]:
            if y0 > y:
                out["poly"].append((xs[k] - half_gate, y, xs[k] + half_gate, y0))
            y = max(y, y1)

    # li1 nodes and the wire between nodes of one net
    out["locali"] += wires(solution.li, xs, CellModel.LI_ROWS, rules.node_li)
    for y in (0, g.HEIGHT):
        out["locali"].append((0, y - g.RAIL_LI_HALF, W, y + g.RAIL_LI_HALF))

    # met1, mcons and rails
    out["metal1"] += wires(solution.m1, xs, CellModel.M1_ROWS, rules.node_m1)
    for (k, r), (net, shape) in solution.vias.items():
        out["metal1"].append(rules.mcon_pad(xs[k], r, shape))
        out["viali"].append(rules.mcon(xs[k], r))
    # pads of one net two columns apart, joined at full pad height
    for (k, r), (net, shape) in solution.vias.items():
        other = solution.vias.get((k + 2, r))
        if other and other[0] == net:
            left, right = rules.mcon_pad(xs[k], r, shape), rules.mcon_pad(xs[k + 2], r, other[1])
            if right[0] - left[2] < g.M1_SPACE:
                out["metal1"].append((left[2], max(left[1], right[1]), right[0], min(left[3], right[3])))
    for y in (0, g.HEIGHT):
        out["metal1"].append((0, y - g.RAIL_HALF, W, y + g.RAIL_HALF))
        x = g.du(tech.RAIL_MCON_OFFSET)
        while x + g.HALF_CONTACT <= W:
            out["viali"].append(g.box(x, y, g.CONTACT, g.CONTACT))
            x += g.du(tech.RAIL_MCON_PITCH)

    # wells
    over = g.du(tech.NWELL_OVERHANG)
    out["nwell"].append((-over, g.du(tech.NWELL_BOTTOM), W + over, g.du(tech.NWELL_TOP)))
    n_top = max(rules.band("n", g.du(d.w))[1] for d in cell.devices if d.kind == "n")
    out["pwell"].append((0, g.du(0.105), W, n_top))
    out["pwell"].append((29, -17, 63, g.du(0.105)))
    return out


def gate_contact(out, xs, k, c, y):
    """Poly pad, cut and li1 of one gate contact; returns the poly."""
    pad = rules.pad_poly(xs[k], xs[c], y)
    out["poly"].append(pad)
    out["polycont"].append(rules.pad_licon(xs[c], y))
    out["locali"].append(rules.pad_li(xs[c], y))
    return pad


class FingerError(Exception):
    pass


def check_gates(cell, drawn):
    """Every device of the folded cell, each finger on its own, drawn as one
    gate of its kind and width, and no other gate. Returns the count."""
    wanted = sorted((d.kind, g.du(d.w)) for d in cell.devices)
    found = []
    for kind, layer in (("n", "scnmos"), ("p", "scpmoshvt")):
        rects = sorted(set(drawn[layer]))
        for i, r in enumerate(rects):
            if any(rules.overlaps(r, other) for other in rects[:i]):
                raise FingerError(f"{cell.name}: two {kind} gates drawn on one another at x "
                                  f"{r[0] * tech.UNIT_UM:.3f} um")
        if len(rects) != len(drawn[layer]):
            raise FingerError(f"{cell.name}: two {kind} gates drawn on one another")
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
        raise FingerError(f"{cell.name}: {len(found)} gates drawn for {len(wanted)} devices "
                          f"and fingers; not drawn: {', '.join(words) or 'none'}; "
                          f"drawn in excess: {', '.join(more) or 'none'}")
    return len(found)


def wires(nodes, xs, rows, node_rect):
    """Squares on the nodes of one layer, the wire between neighbouring nodes
    of one net, and the middle of any 2 x 2 block of one net, which would
    otherwise leave a hole."""
    rects = []
    for (k, r), net in nodes.items():
        here = node_rect(xs[k], r)
        rects.append(here)
        index = rows.index(r)
        up = rows[index + 1] if index + 1 < len(rows) else None
        if nodes.get((k + 1, r)) == net:
            rects.append(rules.cover(here, node_rect(xs[k + 1], r)))
        if up is not None and nodes.get((k, up)) == net:
            rects.append(rules.cover(here, node_rect(xs[k], up)))
            if nodes.get((k + 1, r)) == net and nodes.get((k + 1, up)) == net:
                rects.append(rules.cover(here, node_rect(xs[k + 1], up)))
    return rects


def implants(cell, solution):
    """Full-width implant bands, as the kit's cells draw them, so that they merge
    with any neighbour's. nsdm and psdm end 0.125 um past the diffusion."""
    W = solution.width
    n_top = max(rules.band("n", g.du(d.w))[1] for d in cell.devices if d.kind == "n")
    p_bottom = min(rules.band("p", g.du(d.w))[0] for d in cell.devices if d.kind == "p")
    rows = [y for _, y, _ in solution.pads.values()]
    rows += [y for pair in (solution.splits or {}).values() for _, y, _ in pair]
    npc_grow = g.du(0.1)
    bands = [("NSDM", (0, -g.du(0.19), W, max(g.du(1.015), n_top + g.DIFF_END))),
             ("PSDM", (0, min(g.du(1.355), p_bottom - g.DIFF_END), W, g.du(2.91))),
             ("HVTP", (0, g.du(1.25), W, g.HEIGHT))]
    if rows:
        bands.append(("NPC", (0, min(rows) - g.HALF_CONTACT - npc_grow,
                              W, max(rows) + g.HALF_CONTACT + npc_grow)))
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


def label_node(solution, port):
    """An li1 node of the port's net for its label: an access point's node for
    an input, else the lowest leftmost node."""
    nodes = sorted((r, k) for (k, r), net in solution.li.items() if net == port)
    points = solution.access.get(port)
    if points:
        tx, ty = points[0]
        xs = solution.grid.columns
        r = next(i for i, row in enumerate(g.ROWS) if row.y == ty)
        for k in range(len(xs)):
            if (k, r) in solution.li and solution.li[k, r] == port and abs(xs[k] - tx) < g.COLUMN:
                return k, r
    r, k = nodes[0]
    return k, r


def write_mag(path, cell, solution, command):
    drawn = shapes(cell, solution)
    gates = check_gates(cell, drawn)
    tiled = {}
    for plane in PLANES:
        for t, rects in tile(drawn, plane).items():
            if t in CONTACTS and t in tiled:
                continue
            tiled[t] = rects
    W = solution.width
    lines = ["magic", f"# generated by {command}; do not edit", "tech sky130A",
             "magscale 1 2", "timestamp 0"]
    for t in ORDER:
        if tiled.get(t):
            lines.append(f"<< {t} >>")
            lines += [f"rect {r[0]} {r[1]} {r[2]} {r[3]}" for r in tiled[t]]
    lines.append("<< labels >>")
    for index, port in enumerate(cell.ports, start=1):
        if port in SUPPLY_LABELS:
            layer, box_ = SUPPLY_LABELS[port]
        else:
            k, r = label_node(solution, port)
            layer, box_ = "locali", rules.node_li(solution.grid.x(k), r)
        lines += [f"flabel {layer} s {box_[0]} {box_[1]} {box_[2]} {box_[3]} 0 FreeSans 200 0 0 0 {port}",
                  f"port {index} nsew {port_direction(cell, port)}"]
    lines += ["<< properties >>",
              f"string FIXED_BBOX 0 0 {W} {g.HEIGHT}"]
    lines += [f"string MASKHINTS_{layer} {r[0]} {r[1]} {r[2]} {r[3]}"
              for layer, r in implants(cell, solution)]
    lines += ["string LEFclass CORE",
              "string LEFsite unithd",
              "string LEFsymmetry X Y R90",
              "<< end >>"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return gates
