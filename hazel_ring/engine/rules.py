# ----------------------------------------------------------------------------
# rules.py  Drawn shapes of the template and the rules between them
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import lru_cache

from tech import sky130 as tech

INF = 10 ** 6                   # the open side of a diffusion flank


class TechError(Exception):
    pass


def du(um):
    """um to Magic units (5 nm), refusing values off the grid."""
    value = um / tech.UNIT_UM
    rounded = round(value)
    if abs(value - rounded) > 1e-6:
        raise ValueError(f"{um} um is off the 0.005 um grid")
    return rounded


def rule(name):
    return du(tech.rule(name))


# ----------------------------------------------------------------------------
# Template numbers in Magic units
# ----------------------------------------------------------------------------

HEIGHT        = du(tech.ROW_HEIGHT)                   # 544
SITE          = du(tech.SITE_WIDTH)                   # 92
RAIL_HALF     = du(tech.RAIL_HALF_HEIGHT)             # 48
RAIL_LI_HALF  = du(tech.RAIL_LI_HALF_HEIGHT)          # 17

CUT           = rule("licon.3")                       # 34
HALF_CUT      = CUT // 2
GATE          = du(tech.GATE_LENGTH)                  # 30
HALF_GATE     = GATE // 2
POLY_OVERHANG = rule("poly.8")                        # 26
NDIFF_BOTTOM  = du(tech.NDIFF_BOTTOM)                 # 47
PDIFF_TOP     = du(tech.PDIFF_TOP)                    # 497
NDIFF_MAX     = du(tech.NDIFF_MAX_W)
PDIFF_MAX     = du(tech.PDIFF_MAX_W)
POLY_BOTTOM   = NDIFF_BOTTOM - POLY_OVERHANG          # 21
POLY_TOP      = PDIFF_TOP + POLY_OVERHANG             # 523

LI_WIDTH      = rule("li.1")                          # 34
LI_HALF       = LI_WIDTH // 2
LI_ENCLOSURE  = rule("li.5")                          # 16
M1_WIDTH      = rule("m1.1")                          # 28
M1_HALF       = M1_WIDTH // 2
MCON          = rule("ct.1_a")                        # 34
PAD_SHORT     = du(tech.PAD_SHORT)                    # 46
PAD_LONG      = du(tech.PAD_LONG)                     # 58
PAD_POLY_X    = CUT + 2 * rule("licon.8")             # 54
PAD_POLY_Y    = CUT + 2 * rule("licon.8a")            # 66

# A diffusion ends 0.125 um past the centre of its end contact (licon.5a),
# or 0.145 um past a supply contact, whose cut sits licon.5a from the
# rail-side edge and so takes licon.5c along x
DIFF_END      = HALF_CUT + rule("licon.5a")           # 25
SUPPLY_END    = HALF_CUT + rule("licon.5c")           # 29

N_CONTACT     = du(tech.N_CONTACT_Y)                  # 102
P_CONTACT     = du(tech.P_CONTACT_Y)                  # 442
N_SUPPLY_CUT  = (NDIFF_BOTTOM + rule("licon.5a"), NDIFF_BOTTOM + rule("licon.5a") + CUT)
P_SUPPLY_CUT  = (PDIFF_TOP - rule("licon.5a") - CUT, PDIFF_TOP - rule("licon.5a"))

RAILS = {"n": "VGND", "p": "VPWR"}

MARGIN = {layer: du(value) for layer, (value, _) in tech.EDGE_MARGINS.items()}


# ----------------------------------------------------------------------------
# Routing rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    y: int
    li: bool
    m1: bool
    pad: bool
    reason: str


def read_rows(table, where="ROWS"):
    """The rows of a table in tech/sky130.py, checked by name."""
    if not isinstance(table, tuple) or not table:
        raise TechError(f"tech/sky130.py: {where} is missing or empty")
    rows = []
    for entry in table:
        if not isinstance(entry, tuple) or len(entry) != 4:
            raise TechError(f"tech/sky130.py: {where} entry {entry!r} is not "
                            f"(name, y, layers, reason)")
        name, y, layers, reason = entry
        if not isinstance(name, str) or not name:
            raise TechError(f"tech/sky130.py: {where} entry {entry!r} has no name")
        if not isinstance(y, (int, float)) or isinstance(y, bool):
            raise TechError(f"tech/sky130.py: {where} row {name} has y {y!r}, not a number")
        if not 0 < y < tech.ROW_HEIGHT:
            raise TechError(f"tech/sky130.py: {where} row {name} at {y} um lies outside the row")
        try:
            y_du = du(y)
        except ValueError:
            raise TechError(f"tech/sky130.py: {where} row {name} at {y} um is off the grid") from None
        words = layers.split() if isinstance(layers, str) else []
        if not words or any(word not in tech.ROW_LAYERS for word in words):
            raise TechError(f"tech/sky130.py: {where} row {name} has layers {layers!r}, "
                            f"expected some of {' '.join(tech.ROW_LAYERS)}")
        if not isinstance(reason, str) or not reason.strip():
            raise TechError(f"tech/sky130.py: {where} row {name} gives no reason")
        rows.append(Row(name, y_du, "li1" in words, "met1" in words, "pad" in words, reason))
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise TechError(f"tech/sky130.py: {where} names row {name} twice")
    ys = [row.y for row in rows]
    if ys != sorted(set(ys)):
        raise TechError(f"tech/sky130.py: {where} rows are not in rising order of y")
    return tuple(rows)


def routing_rows(table=None):
    """(li1 rows, met1 rows, pad rows) of the table, each a tuple of Row."""
    rows = read_rows(tech.ROWS if table is None else table)
    li = tuple(row for row in rows if row.li)
    m1 = tuple(row for row in rows if row.m1)
    pads = tuple(row for row in rows if row.pad)
    if not li or not m1:
        raise TechError("tech/sky130.py: ROWS holds no li1 or no met1 row")
    if N_CONTACT not in {row.y for row in li} or P_CONTACT not in {row.y for row in li}:
        raise TechError("tech/sky130.py: ROWS lacks an li1 row at a contact row "
                        f"({tech.N_CONTACT_Y} and {tech.P_CONTACT_Y} um)")
    return li, m1, pads


# ----------------------------------------------------------------------------
# Shapes. x is relative to the centre of the shape's column.
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    layer: str              # li, m1, mcon, poly, pcut, dcut, ndiff, pdiff, gate
    rects: tuple            # (x0, y0, x1, y1), ...


def box(cx, cy, width, height):
    return (cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)


def band(kind, width):
    """y extent of a device's diffusion."""
    if kind == "n":
        return NDIFF_BOTTOM, NDIFF_BOTTOM + width
    return PDIFF_TOP - width, PDIFF_TOP


def li_node(y):
    return Shape("li", (box(0, y, LI_WIDTH, LI_WIDTH),))


def li_vertical(y_low, y_high, wide=False):
    """li1 of a column between two rows, their nodes included: 0.17 um wide,
    or 0.33 um for a pin."""
    half = HALF_CUT + LI_ENCLOSURE if wide else LI_HALF
    return Shape("li", ((-half, y_low - LI_HALF, half, y_high + LI_HALF),))


def m1_node(y):
    return Shape("m1", (box(0, y, M1_WIDTH, M1_WIDTH),))


MCON_PADS = {"h": (PAD_LONG, PAD_SHORT), "v": (PAD_SHORT, PAD_LONG)}


def mcon_pad(y, shape):
    """met1 of an mcon: 0.29 by 0.23 um (h) or 0.23 by 0.29 um (v)."""
    width, height = MCON_PADS[shape]
    return Shape("m1", (box(0, y, width, height),))


def lone_pad_width():
    """The width of a 0.23 um tall met1 pad that meets m1.6 on its own."""
    width = PAD_LONG
    while not m1_6(width * PAD_SHORT * tech.UNIT_UM ** 2):
        width += 2
    return width


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def pad_sweep(pad, left, right, y):
    """The met1 that a pad covers over every place of an access point in an
    li1 shape from left to right of its column: the point's mcon lies inside
    the shape, so the point's x runs from left + 0.085 um to right - 0.085 um."""
    return Shape("m1", ((pad[0] + left + MCON // 2, y + pad[1], pad[2] + right - MCON // 2, y + pad[3]),))


def mcon(y):
    return Shape("mcon", (box(0, y, MCON, MCON),))


def contact_y(kind):
    return N_CONTACT if kind == "n" else P_CONTACT


def contact_cut(kind, supply):
    if supply:
        y0, y1 = N_SUPPLY_CUT if kind == "n" else P_SUPPLY_CUT
        return Shape("dcut", ((-HALF_CUT, y0, HALF_CUT, y1),))
    return Shape("dcut", (box(0, contact_y(kind), CUT, CUT),))


def contact_li(kind, shape):
    """li1 of a signal contact: li.5 along x (h) or along y (v)."""
    y = contact_y(kind)
    if shape == "h":
        return Shape("li", (box(0, y, CUT + 2 * LI_ENCLOSURE, CUT),))
    return Shape("li", (box(0, y, CUT, CUT + 2 * LI_ENCLOSURE),))


def supply_strap(kind):
    """li1 of a supply contact, 0.33 um wide, from its cut to the rail."""
    half = HALF_CUT + LI_ENCLOSURE
    if kind == "n":
        return Shape("li", ((-half, 0, half, N_SUPPLY_CUT[1]),))
    return Shape("li", ((-half, P_SUPPLY_CUT[0], half, HEIGHT),))


def rail_drop(rail, y):
    """li1 of a column from a rail to the routing row y, for a supply net
    that reaches the other row's diffusion (a pfet's source on VGND)."""
    if rail == "VGND":
        return Shape("li", ((-LI_HALF, 0, LI_HALF, y + LI_HALF),))
    return Shape("li", ((-LI_HALF, y - LI_HALF, LI_HALF, HEIGHT),))


def diffusion_end(junction_contact, other_width, width):
    """How far a device's diffusion reaches past one of its junction columns:
    to the column where it meets a device of its own width, else past the
    cut by the enclosure that the contact needs."""
    if other_width == width:
        return 0
    if junction_contact == "supply" and not other_width:
        return SUPPLY_END
    return DIFF_END


def flank(kind, width, side, end):
    """Diffusion of a device seen from the junction column at one of its
    ends: side "left" is the device left of the column, which reaches `end`
    past it; side "right" the device right of it."""
    y0, y1 = band(kind, width)
    layer = "ndiff" if kind == "n" else "pdiff"
    if side == "left":
        return Shape(layer, ((-INF, y0, end, y1),))
    return Shape(layer, ((-end, y0, INF, y1),))


def gate_region(kind, width):
    y0, y1 = band(kind, width)
    return Shape("gate", ((-HALF_GATE, y0, HALF_GATE, y1),))


def stripe(y0, y1):
    return (-HALF_GATE, y0, HALF_GATE, y1)


# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pad:
    """One way to contact a gate: a licon on poly at (jog, y), its li1 joined
    to the li1 row at anchor."""
    row: str
    y: int
    anchor: int             # y of the li1 row that the pad's li1 joins
    jog: int                # pad centre from the gate line
    shape: str              # wide (0.33 x 0.17 um li1) or tall (0.17 x 0.33)

    def poly(self):
        pad = box(self.jog, self.y, PAD_POLY_X, PAD_POLY_Y)
        return (min(pad[0], -HALF_GATE), pad[1], max(pad[2], HALF_GATE), pad[3])

    def cut(self):
        return Shape("pcut", (box(self.jog, self.y, CUT, CUT),))

    def li(self):
        if self.shape == "wide":
            pad = box(self.jog, self.y, CUT + 2 * LI_ENCLOSURE, CUT)
        else:
            pad = box(self.jog, self.y, CUT, CUT + 2 * LI_ENCLOSURE)
        rects = [pad]
        if self.anchor != self.y:
            rects.append(box(0, self.anchor, LI_WIDTH, LI_WIDTH))
            low, high = sorted((self.y, self.anchor))
            rects.append((-LI_HALF, low, LI_HALF, high))
        return Shape("li", tuple(rects))


def pad_options(rows, anchors, n_width, p_width, split=None):
    """Every pad of a gate stripe that keeps licon.14 (or licon.9 with
    psdm.5a) and poly.4 from the stripe's own diffusions. n_width or p_width
    is None where the stripe crosses no device of that row; split is "n" or
    "p" for the two stripes of a column whose gates differ."""
    options = []
    for row in rows:
        if not row.pad:
            continue
        anchor = row.y if row.li else nearest(anchors, row.y)
        for jog_um in tech.PAD_JOGS:
            for jog in sorted({du(jog_um), -du(jog_um)}):
                for shape in ("wide", "tall"):
                    pad = Pad(row.name, row.y, anchor, jog, shape)
                    if pad_keeps_own(pad, n_width, p_width):
                        options.append(pad)
    return options


def nearest(anchors, y):
    return min(anchors, key=lambda a: (abs(a - y), a))


def pad_keeps_own(pad, n_width, p_width):
    poly = pad.poly()
    cut = pad.cut().rects[0]
    if n_width is not None:
        top = band("n", n_width)[1]
        if cut[1] - top < rule("licon.14") or poly[1] - top < rule("poly.4"):
            return False
    if p_width is not None:
        bottom = band("p", p_width)[0]
        if bottom - cut[3] < du(tech.PSD_POLY_CONTACT[0]) or bottom - poly[3] < rule("poly.4"):
            return False
    return True


def split_pads_legal(low, high):
    """poly.2 between the two pads of a split column, each on its own stripe."""
    return poly_2_same_column(low.poly(), high.poly())


def poly_2_same_column(a, b):
    return rect_distance(a, b) >= rule("poly.2")


# ----------------------------------------------------------------------------
# Rule families. Each gives the least distance between the centres of two
# columns, the left one holding a and the right one b, or None where the two
# shapes never come within the rule at any x.
# ----------------------------------------------------------------------------

def gap_x(distance, gap_y):
    """The least x gap between two rectangles gap_y apart in y (Euclidean)."""
    if gap_y <= 0:
        return distance
    if gap_y >= distance:
        return None
    return math.isqrt(distance * distance - gap_y * gap_y - 1) + 1


def least(a, b, distance):
    need = None
    for ra in a.rects:
        for rb in b.rects:
            gap_y = max(rb[1] - ra[3], ra[1] - rb[3])
            gx = gap_x(distance, gap_y)
            if gx is None:
                continue
            value = ra[2] - rb[0] + gx
            need = value if need is None else max(need, value)
    return need


def li_3(a, b):
    """li.3: li1 spacing."""
    return least(a, b, rule("li.3"))


def m1_2(a, b):
    """m1.2: met1 spacing."""
    return least(a, b, rule("m1.2"))


def ct_2(a, b):
    """ct.2: mcon spacing."""
    return least(a, b, rule("ct.2"))


def poly_2(a, b):
    """poly.2: poly spacing."""
    return least(a, b, rule("poly.2"))


def poly_4(a, b):
    """poly.4: field poly to diffusion."""
    return least(a, b, rule("poly.4"))


def licon_14(a, b):
    """licon.14: poly contact to n diffusion."""
    return least(a, b, rule("licon.14"))


def licon_9_psdm_5a(a, b):
    """licon.9 with psdm.5a: poly contact to p diffusion."""
    return least(a, b, du(tech.PSD_POLY_CONTACT[0]))


def licon_2(a, b):
    """licon.2: licon spacing."""
    return least(a, b, rule("licon.2"))


def licon_11(a, b):
    """licon.11: diffusion contact to a standard-cell gate."""
    return least(a, b, rule("licon.11"))


def contacts_apart(a, b):
    """An mcon never overlaps a licon: Magic has no contact stacked on another."""
    return least(a, b, 0)


def difftap_3(a, b):
    """difftap.3: diffusion spacing."""
    return least(a, b, rule("difftap.3"))


FAMILIES = {
    ("li", "li"):       li_3,
    ("m1", "m1"):       m1_2,
    ("mcon", "mcon"):   ct_2,
    ("poly", "poly"):   poly_2,
    ("poly", "ndiff"):  poly_4,
    ("poly", "pdiff"):  poly_4,
    ("pcut", "ndiff"):  licon_14,
    ("pcut", "pdiff"):  licon_9_psdm_5a,
    ("pcut", "pcut"):   licon_2,
    ("pcut", "dcut"):   licon_2,
    ("dcut", "dcut"):   licon_2,
    ("dcut", "gate"):   licon_11,
    ("mcon", "pcut"):   contacts_apart,
    ("mcon", "dcut"):   contacts_apart,
    ("ndiff", "ndiff"): difftap_3,
    ("pdiff", "pdiff"): difftap_3,
}


def family(layer_a, layer_b):
    return FAMILIES.get((layer_a, layer_b)) or FAMILIES.get((layer_b, layer_a))


def least_distance(a, b):
    """The least centre distance of the columns holding a (left) and b
    (right), by the rule family of their layers, or None."""
    function = family(a.layer, b.layer)
    if function is None:
        return None
    return function(a, b)


# ----------------------------------------------------------------------------
# Drawn checks
# ----------------------------------------------------------------------------

def rect_distance(a, b):
    """Euclidean distance between two rectangles; 0 where they touch or overlap."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def placed(shape, x):
    return [(r[0] + x, r[1], r[2] + x, r[3]) for r in shape.rects]


def rule_distance(layer_a, layer_b):
    """The distance of the rule between two layers, in Magic units."""
    function = family(layer_a, layer_b)
    if function is None:
        return None
    return RULE_OF[function]


RULE_OF = {
    li_3: rule("li.3"), m1_2: rule("m1.2"), ct_2: rule("ct.2"), poly_2: rule("poly.2"),
    poly_4: rule("poly.4"), licon_14: rule("licon.14"),
    licon_9_psdm_5a: du(tech.PSD_POLY_CONTACT[0]), licon_2: rule("licon.2"),
    licon_11: rule("licon.11"), difftap_3: rule("difftap.3"), contacts_apart: 0,
}


def kept(a, xa, b, xb):
    """Whether shape a at column x xa and shape b at xb keep their rule, by
    the drawn rectangles alone (a check apart from least, for the tests)."""
    distance = rule_distance(a.layer, b.layer)
    if distance is None:
        return True
    return all(rect_distance(ra, rb) >= distance
               for ra in placed(a, xa) for rb in placed(b, xb))


# ----------------------------------------------------------------------------
# Area rules
# ----------------------------------------------------------------------------

def li_6(area_um2):
    """li.6: least area of one li1 piece."""
    return area_um2 >= tech.rule("li.6") - 1e-9


def m1_6(area_um2):
    """m1.6: least area of one met1 piece."""
    return area_um2 >= tech.rule("m1.6") - 1e-9


def m1_7(hole_um2):
    """m1.7: least area of a hole in met1."""
    return hole_um2 >= tech.rule("m1.7") - 1e-9


@lru_cache(maxsize=None)
def least_li_run():
    """The least centre distance of two li1 nodes joined on a row for the
    piece to meet li.6 alone."""
    d = 0
    while not li_6(LI_WIDTH * (LI_WIDTH + d) * tech.UNIT_UM ** 2):
        d += 1
    return d
