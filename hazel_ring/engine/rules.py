# ----------------------------------------------------------------------------
# rules.py  Shapes of the template and the kit rules between them
# ----------------------------------------------------------------------------

from tech import sky130 as tech

from . import grid as g

RAILS = {"n": "VGND", "p": "VPWR"}         # the supply of each row's rail

# ----------------------------------------------------------------------------
# Shapes, in Magic units
# ----------------------------------------------------------------------------

def band(kind, width):
    """y extent of a device's diffusion."""
    if kind == "n":
        return g.NDIFF_BOTTOM, g.NDIFF_BOTTOM + width
    return g.PDIFF_TOP - width, g.PDIFF_TOP


def diffusion(kind, width, x_left, x_right):
    """Diffusion of one device between its two contact columns."""
    y0, y1 = band(kind, width)
    return (x_left - g.DIFF_END, y0, x_right + g.DIFF_END, y1)


def strap_licon(kind, x):
    return g.box(x, g.LICON_Y[kind], g.CONTACT, g.CONTACT)


def strap_li(kind, x, to_rail):
    """li1 over a diffusion contact, joined to its track node; a supply strap
    runs on to the rail."""
    licon = strap_licon(kind, x)
    node = node_li(x, g.STRAP_ROW[kind])
    y0 = min(licon[1] - g.LI_EXTEND, node[1])
    y1 = max(licon[3] + g.LI_EXTEND, node[3])
    if to_rail and kind == "n":
        y0 = 0
    if to_rail and kind == "p":
        y1 = g.HEIGHT
    return (x - g.HALF_CONTACT, y0, x + g.HALF_CONTACT, y1)


def node_li(x, y_or_row, row=True):
    y = y_or_row * g.ROW if row else y_or_row
    return g.box(x, y, g.CONTACT, g.CONTACT)


def node_m1(x, r):
    return g.box(x, r * g.ROW, g.M1_WIDTH, g.M1_WIDTH)


def via_y(r):
    return g.VIA_Y.get(r, r * g.ROW)


def via_mcon(x, r):
    return g.box(x, via_y(r), g.CONTACT, g.CONTACT)


def via_m1(x, r):
    """The met1 pad of an mcon: 0.29 um wide, so that pads stack on the rows."""
    return g.box(x, via_y(r), g.PAD_LONG, g.PAD_SHORT)


def via_li(x, r):
    """li1 of a node together with the mcon on it."""
    a, b = node_li(x, r), via_mcon(x, r)
    return (a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))


def stripe(x):
    """A gate's poly over the full height, which no other poly may approach."""
    half = g.GATE // 2
    return (x - half, 0, x + half, g.HEIGHT)


def pad_poly(x_gate, x_pad, y):
    """Poly pad of a gate contact with the bridge to its stripe, if jogged."""
    pad = g.box(x_pad, y, g.POLY_PAD_X, g.POLY_PAD_Y)
    half = g.GATE // 2
    return (min(pad[0], x_gate - half), pad[1], max(pad[2], x_gate + half), pad[3])


def pad_licon(x_pad, y):
    return g.box(x_pad, y, g.CONTACT, g.CONTACT)


def pad_li(x_pad, y):
    """li1 over a poly contact, 0.08 um past it in y (li.5)."""
    return g.box(x_pad, y, g.CONTACT, g.CONTACT + 2 * g.LI_EXTEND)


def cover(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# ----------------------------------------------------------------------------
# Rules; each returns True where the pair is legal
# ----------------------------------------------------------------------------

def poly_2(a, b):
    """poly.2: poly of two gates."""
    return g.rect_distance(a, b) >= g.rule("poly.2")


def poly_4(poly, diff):
    """poly.4: field poly to diffusion."""
    return g.rect_distance(poly, diff) >= g.rule("poly.4")


def licon_14(polycont, ndiff):
    """licon.14: poly contact to n diffusion."""
    return g.rect_distance(polycont, ndiff) >= g.rule("licon.14")


def psd_poly_contact(polycont, pdiff):
    """licon.9 with psdm.5a: poly contact to p diffusion."""
    return g.rect_distance(polycont, pdiff) >= g.du(tech.PSD_POLY_CONTACT[0])


def li_3(a, b):
    """li.3: li1 of two shapes that do not touch."""
    return g.rect_distance(a, b) >= g.LI_SPACE


def m1_2(a, b):
    return g.rect_distance(a, b) >= g.M1_SPACE


def ct_2(a, b):
    return g.rect_distance(a, b) >= g.MCON_SPACE


def contacts_apart(a, b):
    """Magic keeps licon and mcon as separate types on the li1 plane, so they
    may not touch."""
    return g.rect_distance(a, b) > 0


def pad_contact_legal(kind, width, x_pad, y, diff):
    """A gate contact at (x_pad, y) against one diffusion of a device of kind
    and width: poly.4 for the pad, licon.14 or the psd rule for its cut."""
    poly = g.box(x_pad, y, g.POLY_PAD_X, g.POLY_PAD_Y)
    cut = pad_licon(x_pad, y)
    if not poly_4(poly, diff):
        return False
    return licon_14(cut, diff) if kind == "n" else psd_poly_contact(cut, diff)


def neighbour_pads_legal(dy):
    """poly.2 between the pads of two gates 0.42 um apart whose centres are dy
    apart in y (Magic units)."""
    left = pad_poly(0, 0, 0)
    right = pad_poly(2 * g.COLUMN, 2 * g.COLUMN, dy)
    return poly_2(left, right)


def unequal_share_legal(columns):
    """poly.4 and poly.7 where a narrower and a wider device share a contact,
    the narrower gate `columns` columns from it. The wider diffusion starts at
    a step that must keep poly.4 from the narrower gate's field poly and still
    run poly.7 past the wider gate."""
    half = g.GATE // 2
    narrow_edge = -columns * g.COLUMN + half
    wide_edge = g.COLUMN - half
    return narrow_edge + g.rule("poly.4") <= wide_edge - g.rule("poly.7")


# ----------------------------------------------------------------------------
# Gate contact heights
# ----------------------------------------------------------------------------

def stub_row(y):
    """The track row that a gate contact's li1 reaches: the one it overlaps
    most, then the one nearer the channel's middle."""
    li = pad_li(0, y)
    best = None
    for r in range(1, g.ROWS, 2):
        node = node_li(0, r)
        overlap = min(li[3], node[3]) - max(li[1], node[1])
        if overlap <= 0:
            continue
        key = (-overlap, abs(r * g.ROW - g.HEIGHT // 2), r)
        if best is None or key < best[0]:
            best = (key, r)
    return best[1]


def pad_shape(x_pad, y):
    """li1 of a gate contact with its stub node."""
    return cover(pad_li(x_pad, y), node_li(x_pad, stub_row(y)))


def pad_height(kind, width):
    """The gate contact nearest this device's diffusion that keeps licon.14
    (or the psd rule), poly.4 and li.3 to the escape mcons of the contacts
    beside it: the lowest for an n device, the highest for a p device."""
    diff = diffusion(kind, width, -g.COLUMN, g.COLUMN)
    escape = g.STRAP_ROW[kind]
    ys = range(0, g.HEIGHT) if kind == "n" else range(g.HEIGHT, 0, -1)
    for y in ys:
        if not any(abs(r * g.ROW - y) < g.ROW for r in range(1, g.ROWS, 2)):
            continue
        if not pad_contact_legal(kind, width, 0, y, diff):
            continue
        shape = pad_shape(0, y)
        if all(li_3(shape, via_li(x, escape)) for x in (-g.COLUMN, g.COLUMN)):
            return y
    raise ValueError(f"no gate contact height beside a {width} unit {kind} device")


def pad_heights(cell):
    ys = {pad_height(d.kind, g.du(d.w)) for d in cell.devices}
    return sorted(ys)
