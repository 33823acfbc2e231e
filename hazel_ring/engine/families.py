# ----------------------------------------------------------------------------
# families.py  Rule families of the joint model, one per kit rule
# ----------------------------------------------------------------------------

from . import grid as g
from . import rules

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def difftap_3(model):
    """difftap.3: strips end at least three columns apart, contact to contact;
    two columns apart is legal only as one strip with a gate between."""
    for kind in "np":
        for k in range(model.count):
            here = model.contact(kind, k)
            for step in range(1, g.BREAK):
                if k + step >= model.count:
                    continue
                there = model.contact(kind, k + step)
                if step == 2:
                    model.m.Add(here + there - model.gate[kind, k + 1] <= 1)
                else:
                    model.m.Add(here + there <= 1)


def poly_4_shared_contact(model):
    """poly.4 and poly.7 at a shared contact: devices of equal width share
    from neighbouring gates; a narrower device shares with a wider one only
    from two columns away, and never beside it."""
    for kind in "np":
        ends = {}
        for (name, k, flip, left, right), var in model.place.items():
            d = model.by_name[name]
            if d.kind != kind:
                continue
            width = g.du(d.w)
            ends.setdefault(("right", right, width, right - k), []).append(var)
            ends.setdefault(("left", left, width, k - left), []).append(var)
        lits = {key: model.any_of(v, f"end_{kind}_{'_'.join(map(str, key))}")
                for key, v in sorted(ends.items())}
        for (side, c, wa, da), a in lits.items():
            if side != "right":
                continue
            for (side2, c2, wb, db), b in lits.items():
                if side2 != "left" or c2 != c:
                    continue
                if wa == wb:
                    legal = da == db == 1
                else:
                    narrow, wide = (da, db) if wa < wb else (db, da)
                    legal = wide == 1 and rules.unequal_share_legal(narrow)
                if not legal:
                    model.m.AddBoolOr([a.Not(), b.Not()])


# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

def pad_poly_4_licon_14(model):
    """poly.4 for pads and bars, licon.14 and the psd rule for the pads'
    cuts, against every diffusion within reach."""
    xs = model.grid.columns
    bodies = model.bodies()
    for (k, c, y), var in model.pad.items():
        for (kind, width, left, right), body in bodies.items():
            if abs(left - c) > 4 and abs(right - c) > 4:
                continue
            diff = rules.diffusion(kind, width, xs[left], xs[right])
            if not rules.pad_contact_legal(kind, width, xs[c], y, diff):
                model.m.AddBoolOr([var.Not(), body.Not()])
    for (k, j, y), var in model.bar.items():
        poly = rules.bar_poly(xs[k], xs[j], y)
        for (kind, width, left, right), body in bodies.items():
            if right < min(k, j) - 2 or left > max(k, j) + 2:
                continue
            if not rules.poly_4(poly, rules.diffusion(kind, width, xs[left], xs[right])):
                model.m.AddBoolOr([var.Not(), body.Not()])


def pad_shapes(model, key):
    """li1 of a gate contact: the pad's li1 and its stub node."""
    xs = model.grid.columns
    k, c, y = key
    return [rules.pad_li(xs[c], y), rules.node_li(xs[c], rules.stub_row(y))]


def pad_li_3_contacts(model):
    """li.3 between a gate contact's li1 and the li1 of the diffusion contacts
    beside it; a contact of the gate's own net may touch it."""
    xs = model.grid.columns
    for key, var in model.pad.items():
        k, c, y = key
        shapes = pad_shapes(model, key)
        for (kind, cc, net), term in model.term.items():
            if abs(cc - c) > 2 or net in model.series:
                continue
            contact = rules.contact_li(kind, xs[cc], net == rules.RAILS[kind])
            gap = min(g.rect_distance(shape, contact) for shape in shapes)
            if gap >= g.LI_SPACE:
                continue
            clause = [var.Not(), term.Not()]
            if net in model.gate_nets and gap == 0:
                clause.append(model.pad_gate(k, y, net))
            model.m.AddBoolOr(clause)


def pad_poly_2(model):
    """poly.2 between pads and bars of different gates, and between them and
    another gate's stripe; li.3 between the li1 of two pads."""
    xs = model.grid.columns
    pieces = model.poly_pieces()
    for i, (a, k, poly, target) in enumerate(pieces):
        own = {k, target[0]}
        for stripe in range(max(0, k - 4), min(model.count, k + 5)):
            if stripe not in own and not rules.poly_2(poly, rules.stripe(xs[stripe])):
                model.m.AddImplication(a, model.gate_any[stripe].Not())
        for b, k2, other, target2 in pieces[i + 1:]:
            if k2 == k or target2 == target or abs(k2 - k) > 6:
                continue
            if not rules.poly_2(poly, other):
                model.m.AddBoolOr([a.Not(), b.Not()])
    items = sorted(model.pad.items())
    for i, (key, a) in enumerate(items):
        shapes = pad_shapes(model, key)
        for key2, b in items[i + 1:]:
            if key2[0] == key[0] or abs(key2[1] - key[1]) > 4:
                continue
            others = pad_shapes(model, key2)
            if any(not rules.li_3(s, o) for s in shapes for o in others):
                model.m.AddBoolOr([a.Not(), b.Not()])


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def wire_rect(model, layer, a, b):
    xs = model.grid.columns
    node = rules.node_li if layer == "li" else rules.node_m1
    return rules.cover(node(xs[a[0]], a[1]), node(xs[b[0]], b[1]))


def bridges(model, rect, node_rect, held, v, layer):
    """Nodes whose wire to held or to v fills the gap between a shape (rect)
    and the node v of the same net, which would otherwise break spacing."""
    gap = rules.gap_box(rect, node_rect)
    if gap is None:
        return []
    near = model.li_neighbours if layer == "li" else model.m1_neighbours
    found = []
    for end in (held, v):
        if end is None:
            continue
        for b in near(end):
            if b in (held, v) and b != v:
                continue
            if rules.inside(gap, wire_rect(model, layer, end, b)) and b not in found:
                found.append(b)
    return found


def node_pairs(model, nodes, node_rect, space, reach=2):
    xs = model.grid.columns
    for i, u in enumerate(nodes):
        a = node_rect(xs[u[0]], u[1])
        for v in nodes[i + 1:]:
            if v[0] - u[0] > reach or abs(v[1] - u[1]) > reach:
                continue
            gap = g.rect_distance(a, node_rect(xs[v[0]], v[1]))
            if gap < space:
                yield u, v, a, gap


def spacing(model, table, nodes, nets, node_rect, space, layer, near):
    """Nodes of two nets keep the layer's spacing; two nodes of one net that
    are not neighbours come near only where a wire fills the gap."""
    xs = model.grid.columns
    for u, v, a, gap in node_pairs(model, nodes, node_rect, space):
        for n in nets:
            others = [table[v, m] for m in nets if m != n]
            model.m.Add(table[u, n] + sum(others) <= 1)
        if v in near(u):
            continue
        b_rect = node_rect(xs[v[0]], v[1])
        fills = bridges(model, a, b_rect, u, v, layer)
        for n in nets:
            model.m.AddBoolOr([table[u, n].Not(), table[v, n].Not()] + [table[b, n] for b in fills])


def li_3_nodes(model):
    """li.3 between li1 nodes."""
    spacing(model, model.li, sorted(model.li_nodes), model.signals, rules.node_li,
            g.LI_SPACE, "li", model.li_neighbours)


def li_6(model):
    """li.6: a piece of li1 spans two nodes at least, or belongs to a contact
    or a gate contact, which are large enough alone."""
    for u in model.li_nodes:
        held = sum(model.owners[u])
        for n in model.signals:
            around = [model.li[v, n] for v in model.li_neighbours(u)]
            model.m.Add(sum(around) + held >= model.li[u, n])


def no_dangling_li(model):
    """Every li1 node of a net that is not an input ends nowhere: it has two
    neighbours on its net, counting an mcon, unless a contact or a gate
    contact holds it. A branch that ends at no terminal does nothing."""
    for n in model.signals:
        if n in model.inputs:
            continue
        for u in model.li_nodes:
            around = [model.li[v, n] for v in model.li_neighbours(u)]
            via = model.via[u, n] if (u, n) in model.via else 0
            model.m.Add(sum(around) + via + 2 * sum(model.owners[u]) >= 2 * model.li[u, n])


def m1_2_nodes(model):
    """m1.2 between met1 nodes."""
    spacing(model, model.m1, sorted(model.m1_nodes), model.signals, rules.node_m1,
            g.M1_SPACE, "m1", model.m1_neighbours)


def mcon_rules(model):
    """An mcon with its met1 pad of either shape: ct.2 to every other mcon,
    m1.2 from the drawn pad to met1 of other nets and to other pads, half of
    m1.2 from the cell's sides, and clear of the rails. Two pads of one net
    come near only on one row two columns apart, where the writer joins them."""
    xs = model.grid.columns
    half = g.M1_SPACE // 2
    rails = [(0, -g.RAIL_HALF, model.width, g.RAIL_HALF),
             (0, g.HEIGHT - g.RAIL_HALF, model.width, g.HEIGHT + g.RAIL_HALF)]
    shape_lit = {}
    for u in model.m1_nodes:
        shape_lit[u, "h"] = model.via_h[u]
        shape_lit[u, "v"] = model.via_h[u].Not()
        for shape in "hv":
            pad = rules.mcon_pad(xs[u[0]], u[1], shape)
            if (pad[0] < half or pad[2] > model.width - half
                    or any(not rules.m1_2(pad, rail) for rail in rails)):
                model.m.Add(model.via_any[u] == 0).OnlyEnforceIf(shape_lit[u, shape])
    nodes = sorted(model.m1_nodes)
    for i, u in enumerate(nodes):
        cut = rules.mcon(xs[u[0]], u[1])
        for v in nodes[i + 1:]:
            if v[0] - u[0] > 3:
                continue
            if not rules.ct_2(cut, rules.mcon(xs[v[0]], v[1])):
                model.m.Add(model.via_any[u] + model.via_any[v] <= 1)
                continue
            for su in "hv":
                pu = rules.mcon_pad(xs[u[0]], u[1], su)
                for sv in "hv":
                    pv = rules.mcon_pad(xs[v[0]], v[1], sv)
                    if rules.m1_2(pu, pv):
                        continue
                    joined = u[1] == v[1] and v[0] - u[0] == 2
                    for n in model.signals:
                        clause = [shape_lit[u, su].Not(), shape_lit[v, sv].Not(), model.via[u, n].Not()]
                        if joined:
                            clause += [model.via[v, n], model.via_any_lit(v).Not()]
                            model.m.AddBoolOr(clause)
                            model.m.AddBoolOr([shape_lit[u, su].Not(), shape_lit[v, sv].Not(),
                                               model.via[u, n].Not(), model.via[v, n].Not(),
                                               model.m1[(u[0] + 1, u[1]), n]])
                        else:
                            model.m.AddBoolOr(clause + [model.via_any_lit(v).Not()])
    # pads against met1 nodes
    for u in model.m1_nodes:
        for shape in "hv":
            pad = rules.mcon_pad(xs[u[0]], u[1], shape)
            for v in model.m1_nodes:
                if v == u or abs(v[0] - u[0]) > 2 or abs(v[1] - u[1]) > 1:
                    continue
                node = rules.node_m1(xs[v[0]], v[1])
                gap = g.rect_distance(pad, node)
                if gap >= g.M1_SPACE:
                    continue
                for n in model.signals:
                    others = [model.m1[v, m] for m in model.signals if m != n]
                    model.m.Add(model.via[u, n] + sum(others) <= 1).OnlyEnforceIf(shape_lit[u, shape])
                if gap == 0:
                    continue
                fills = bridges(model, pad, node, u, v, "m1")
                for n in model.signals:
                    model.m.AddBoolOr([shape_lit[u, shape].Not(), model.via[u, n].Not(),
                                       model.m1[v, n].Not()] + [model.m1[b, n] for b in fills])


def m1_6(model):
    """m1.6: a met1 piece ends only at mcons, so it holds two pads."""
    for u in model.m1_nodes:
        for n in model.signals:
            around = [model.m1[v, n] for v in model.m1_neighbours(u)]
            model.m.Add(sum(around) >= 2 * model.m1[u, n] - 2 * model.via[u, n])
            model.m.Add(sum(around) >= model.via[u, n])
