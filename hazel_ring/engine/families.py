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
    """poly.4 for the pad, licon.14 and the psd rule for its cut, against
    every diffusion within reach."""
    xs = model.grid.columns
    bodies = model.bodies()
    for (k, c, y), var in model.pad.items():
        for (kind, width, left, right), body in bodies.items():
            if abs(left - c) > 4 and abs(right - c) > 4:
                continue
            diff = rules.diffusion(kind, width, xs[left], xs[right])
            if not rules.pad_contact_legal(kind, width, xs[c], y, diff):
                model.m.AddBoolOr([var.Not(), body.Not()])


def pad_li_3_straps(model):
    """li.3 between a gate contact's li1 and the diffusion straps: a strap of
    the gate's own net may touch it, and no strap may come nearer without
    touching, which would leave a slot."""
    xs = model.grid.columns
    for (k, c, y), var in model.pad.items():
        shape = rules.pad_shape(xs[c], y)
        for (kind, cc, net), term in model.term.items():
            if abs(cc - c) > 1:
                continue
            strap = rules.strap_li(kind, xs[cc], net == rules.RAILS[kind])
            gap = g.rect_distance(shape, strap)
            if gap >= g.LI_SPACE:
                continue
            clause = [var.Not(), term.Not()]
            if net in model.gate_nets and gap == 0:
                clause.append(model.gn[k, net])
            model.m.AddBoolOr(clause)


def pad_poly_2(model):
    """poly.2 between pads, and between a pad and another gate's stripe;
    li.3 between the li1 of two pads."""
    xs = model.grid.columns
    items = sorted(model.pad.items())
    for i, ((k, c, y), a) in enumerate(items):
        poly = rules.pad_poly(xs[k], xs[c], y)
        for stripe in range(max(0, c - 2), min(model.count, c + 3)):
            if stripe != k and not rules.poly_2(poly, rules.stripe(xs[stripe])):
                model.m.AddImplication(a, model.gate_any[stripe].Not())
        shape = rules.pad_shape(xs[c], y)
        for (k2, c2, y2), b in items[i + 1:]:
            if k2 == k or abs(c2 - c) > 4:
                continue
            other = rules.pad_poly(xs[k2], xs[c2], y2)
            if not rules.poly_2(poly, other) or not rules.li_3(shape, rules.pad_shape(xs[c2], y2)):
                model.m.AddBoolOr([a.Not(), b.Not()])


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def near(model, table, nets, owner, owner_net, shape, stub, node_rect, space):
    """Nodes of one layer near a shape held under the literal owner, whose
    net n is owner_net[n]: other nets never, and its own net only where it
    touches the shape or is a neighbour of the stub, whose wire closes the
    gap."""
    xs = model.grid.columns
    for v in model.li_nodes:
        if v == stub or abs(v[0] - stub[0]) > 2 or abs(v[1] - stub[1]) > 6:
            continue
        rect = node_rect(xs[v[0]], v[1])
        if g.rect_distance(shape, rect) >= space:
            continue
        for m in nets:
            clause = [owner.Not(), table[v, m].Not()]
            if m in owner_net:
                clause.append(owner_net[m])
            model.m.AddBoolOr(clause)
        if g.rect_distance(shape, rect) == 0:
            continue
        dk, dr = v[0] - stub[0], v[1] - stub[1]
        if (dk == 0 and abs(dr) == 2) or (dr == 0 and abs(dk) == 1):
            continue
        # a node of the shape's own net here would leave a slot beside it
        for n, lit in owner_net.items():
            model.m.AddBoolOr([lit.Not(), table[v, n].Not()])


def li_3_nodes(model):
    """li.3: li1 of two nets never in neighbouring columns of one row."""
    for (k, r) in model.li_nodes:
        v = (k + 1, r)
        if v not in model.li_any:
            continue
        for n in model.nets:
            others = [model.li[v, m] for m in model.nets if m != n]
            model.m.Add(model.li[(k, r), n] + sum(others) <= 1)


def li_6(model):
    """li.6: a piece of li1 spans two nodes at least, or belongs to a strap or
    a gate contact, which are large enough alone."""
    for (k, r) in model.li_nodes:
        held = sum(model.owners[k, r])
        for n in model.nets:
            around = [model.li[v, n] for v in ((k - 1, r), (k + 1, r), (k, r - 2), (k, r + 2))
                      if (v, n) in model.li]
            model.m.Add(sum(around) + held >= model.li[(k, r), n])


def no_dangling_li(model):
    """Every li1 node of a net that is not an input ends nowhere: it has two
    neighbours on its net, counting an mcon, unless a strap or a gate
    contact holds it. A branch that ends at no terminal does nothing."""
    for n in model.signals:
        if n in model.inputs:
            continue
        for (k, r) in model.li_nodes:
            around = [model.li[v, n] for v in ((k - 1, r), (k + 1, r), (k, r - 2), (k, r + 2))
                      if (v, n) in model.li]
            model.m.Add(sum(around) + model.via[(k, r), n] + 2 * sum(model.owners[k, r])
                       >= 2 * model.li[(k, r), n])


def m1_2_nodes(model):
    """m1.2: wires of two nets never in neighbouring columns of one row."""
    for (k, r) in model.m1_nodes:
        v = (k + 1, r)
        if v in model.m1_any:
            for n in model.signals:
                others = [model.m1[v, m] for m in model.signals if m != n]
                model.m.Add(model.m1[(k, r), n] + sum(others) <= 1)


def mcon_rules(model):
    """An mcon with its met1 pad and li1: ct.2 to every other mcon, m1.2 and
    li.3 to nodes of other nets, met1 pads of one net joined where they
    come near, half of m1.2 from the cell's sides, and clear of the rail
    pads and of every licon."""
    xs = model.grid.columns
    half = g.M1_SPACE // 2
    rails = [(0, -g.RAIL_HALF, model.width, g.RAIL_HALF),
             (0, g.HEIGHT - g.RAIL_HALF, model.width, g.HEIGHT + g.RAIL_HALF)]
    for u in model.m1_nodes:
        x = xs[u[0]]
        pad = rules.via_m1(x, u[1])
        cut = rules.via_mcon(x, u[1])
        if (pad[0] < half or pad[2] > model.width - half
                or any(not rules.m1_2(pad, rail) for rail in rails)):
            model.m.Add(model.via_any[u] == 0)
            continue
        for kind in "np":
            licon = rules.strap_licon(kind, x)
            if not rules.contacts_apart(cut, licon):
                model.m.Add(model.via_any[u] + model.contact(kind, u[0]) <= 1)
        for v in model.m1_nodes:
            if v <= u or abs(v[0] - u[0]) > 3 or abs(v[1] - u[1]) > 4:
                continue
            other_cut = rules.via_mcon(xs[v[0]], v[1])
            if not rules.ct_2(cut, other_cut):
                model.m.Add(model.via_any[u] + model.via_any[v] <= 1)
                continue
            other_pad = rules.via_m1(xs[v[0]], v[1])
            if rules.m1_2(pad, other_pad):
                continue
            between = [w for w in model.m1_nodes
                       if min(u[0], v[0]) <= w[0] <= max(u[0], v[0])
                       and min(u[1], v[1]) <= w[1] <= max(u[1], v[1]) and w not in (u, v)]
            for n in model.signals:
                model.m.AddBoolOr([model.via[v, n]]).OnlyEnforceIf(
                    [model.via[u, n], model.via_any_lit(v)])
                if between:
                    model.m.AddBoolOr([model.m1[w, n] for w in between]).OnlyEnforceIf(
                        [model.via[u, n], model.via[v, n]])
        # a pad centred on its node meets only the nodes beside it, which
        # the spacing rules between nodes already hold
        if u[1] in g.VIA_Y:
            owner = model.via_any_lit(u)
            owner_net = {n: model.via[u, n] for n in model.signals}
            near(model, model.m1, model.signals, owner, owner_net, pad, u, rules.node_m1, g.M1_SPACE)
            near(model, model.li, model.nets, owner, owner_net, rules.via_li(x, u[1]), u,
                 rules.node_li, g.LI_SPACE)


def m1_6(model):
    """m1.6: a met1 piece ends only at mcons, so it holds two pads."""
    for (k, r) in model.m1_nodes:
        for n in model.signals:
            around = [model.m1[v, n] for v in ((k - 1, r), (k + 1, r), (k, r - 2), (k, r + 2))
                      if (v, n) in model.m1]
            model.m.Add(sum(around) >= 2 * model.m1[(k, r), n] - 2 * model.via[(k, r), n])
            model.m.Add(sum(around) >= model.via[(k, r), n])
