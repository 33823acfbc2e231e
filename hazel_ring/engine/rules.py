# ----------------------------------------------------------------------------
# rules.py  Shapes of the template and the kit rules between them
# ----------------------------------------------------------------------------

from functools import lru_cache

from tech import sky130 as tech

from . import grid as g

RAILS = {"n": "VGND", "p": "VPWR"}         # the supply of each row's rail

# ----------------------------------------------------------------------------
# Device and contact shapes, in Magic units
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


def contact_licon(kind, x, supply):
    y0, y1 = (g.SUPPLY_CUT if supply else g.SIGNAL_CUT)[kind]
    return (x - g.HALF_CONTACT, y0, x + g.HALF_CONTACT, y1)


def contact_li(kind, x, supply):
    """li1 of a diffusion contact. A supply contact's li1 takes the li.5
    enclosure across the column and runs only to the rail; a signal
    contact's li1 takes it along the column and covers its edge-track node."""
    cut = contact_licon(kind, x, supply)
    if supply:
        half = g.HALF_CONTACT + g.LI_EXTEND
        if kind == "n":
            return (x - half, 0, x + half, cut[3])
        return (x - half, cut[1], x + half, g.HEIGHT)
    track = g.ROWS[g.EDGE_ROW[kind]].y
    if kind == "n":
        return (x - g.HALF_CONTACT, cut[1] - g.LI_EXTEND, x + g.HALF_CONTACT, track + g.HALF_CONTACT)
    return (x - g.HALF_CONTACT, track - g.HALF_CONTACT, x + g.HALF_CONTACT, cut[3] + g.LI_EXTEND)


# ----------------------------------------------------------------------------
# Routing shapes
# ----------------------------------------------------------------------------

def node_li(x, row):
    return g.box(x, g.ROWS[row].y, g.CONTACT, g.CONTACT)


def node_m1(x, row):
    return g.box(x, g.ROWS[row].y, g.M1_WIDTH, g.M1_WIDTH)


def mcon(x, row):
    return g.box(x, g.ROWS[row].y, g.CONTACT, g.CONTACT)


MCON_PADS = {"h": (g.PAD_LONG, g.PAD_SHORT), "v": (g.PAD_SHORT, g.PAD_LONG)}


def mcon_pad(x, row, shape):
    """met1 of an mcon: 0.29 um by 0.23 um (h) or 0.23 um by 0.29 um (v)."""
    width, height = MCON_PADS[shape]
    return g.box(x, g.ROWS[row].y, width, height)


def lone_pad(x, row):
    """An h pad widened along its row until it alone meets m1.6."""
    height = g.PAD_SHORT
    width = g.PAD_LONG
    while (width * height) * tech.UNIT_UM ** 2 < g.M1_AREA - 1e-9:
        width += 2
    return g.box(x, g.ROWS[row].y, width, height)


def stripe(x):
    """A gate's poly over the full height, which no other poly may approach."""
    half = g.GATE // 2
    return (x - half, 0, x + half, g.HEIGHT)


def pad_poly(x_gate, x_pad, y):
    """Poly pad of a gate contact with the bridge to its stripe, if jogged."""
    pad = g.box(x_pad, y, g.POLY_PAD_X, g.POLY_PAD_Y)
    half = g.GATE // 2
    return (min(pad[0], x_gate - half), pad[1], max(pad[2], x_gate + half), pad[3])


def bar_poly(x_gate, x_other, y):
    """Poly that joins a gate to the padded gate of its net two columns away,
    at the height of that gate's pad."""
    half = g.GATE // 2
    return (min(x_gate, x_other) - half, y - g.POLY_PAD_Y // 2,
            max(x_gate, x_other) + half, y + g.POLY_PAD_Y // 2)


def pad_licon(x_pad, y):
    return g.box(x_pad, y, g.CONTACT, g.CONTACT)


def pad_li(x_pad, y):
    """li1 over a poly contact, 0.08 um past it in x (li.5)."""
    return g.box(x_pad, y, g.CONTACT + 2 * g.LI_EXTEND, g.CONTACT)


def cover(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def gap_box(a, b):
    """The rectangle between two shapes that face each other, or None where
    they meet only at a corner or touch."""
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    if x0 < x1 and y0 >= y1:
        return (x0, y1, x1, y0)
    if y0 < y1 and x0 >= x1:
        return (x1, y0, x0, y1)
    return None


def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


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


def m1_6(rect):
    """m1.6: area of a lone met1 shape."""
    return (rect[2] - rect[0]) * (rect[3] - rect[1]) * tech.UNIT_UM ** 2 >= g.M1_AREA - 1e-9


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


def split_pads_legal(y_low, y_high):
    """poly.2 between the n and p gate contacts of a split gate column: two
    poly stripes of different nets in one column, cut in the channel, each
    ending in its own pad (0.54 um between centres)."""
    low = pad_poly(0, 0, y_low)
    high = pad_poly(0, 0, y_high)
    return poly_2(low, high)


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

@lru_cache(maxsize=None)
def stub_row(y):
    """The channel row that a gate contact's li1 overlaps most."""
    li = pad_li(0, y)
    best = None
    for row in g.METAL_ROWS:
        node = node_li(0, row)
        overlap = min(li[3], node[3]) - max(li[1], node[1])
        if overlap > 0 and (best is None or overlap > best[0]):
            best = (overlap, row)
    if best is None:
        raise ValueError(f"a gate contact at {y * tech.UNIT_UM:.3f} um reaches no channel row")
    return best[1]


def pad_keeps_tracks(y):
    """li.3 from the li1 of both edge tracks and of the signal contacts beside
    the gate, which reach the same heights."""
    shape = pad_li(0, y)
    others = [node_li(0, g.EDGE_ROW["n"]), node_li(0, g.EDGE_ROW["p"])]
    others += [contact_li(kind, x, False) for kind in "np" for x in (-g.COLUMN, g.COLUMN)]
    return all(li_3(shape, other) for other in others)


def pad_legal(kind, width, y):
    diff = diffusion(kind, width, -g.COLUMN, g.COLUMN)
    return pad_contact_legal(kind, width, 0, y, diff) and pad_keeps_tracks(y)


@lru_cache(maxsize=None)
def pad_height(kind, width):
    """The gate contact nearest this device's diffusion that keeps licon.14
    (or the psd rule), poly.4 and li.3 from the edge track and the contacts'
    li1: the lowest for an n device, the highest for a p device."""
    ys = range(0, g.HEIGHT) if kind == "n" else range(g.HEIGHT, 0, -1)
    for y in ys:
        if pad_legal(kind, width, y):
            return y
    raise ValueError(f"no gate contact height beside a {width} unit {kind} device")


@lru_cache(maxsize=None)
def column_pad_range(n_width, p_width):
    """(lowest, highest) gate contact of a column holding an n and a p gate."""
    low = pad_height("n", n_width) if n_width else pad_height("p", p_width)
    high = pad_height("p", p_width) if p_width else pad_height("n", n_width)
    if n_width:
        low = max(low, pad_height("n", n_width))
    return low, high


@lru_cache(maxsize=None)
def split_heights(n_width, p_width):
    """(n pad, p pad) of a split gate column, or None where the two contacts
    nearest their diffusions break poly.2."""
    low, high = pad_height("n", n_width), pad_height("p", p_width)
    return (low, high) if split_pads_legal(low, high) else None


def pad_heights(cell):
    ys = {pad_height(d.kind, g.du(d.w)) for d in cell.devices}
    return sorted(ys)
