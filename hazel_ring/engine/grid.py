# ----------------------------------------------------------------------------
# grid.py  Template geometry and routing grid in Magic units
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import cached_property

from tech import sky130 as tech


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
# Fixed template numbers
# ----------------------------------------------------------------------------

HEIGHT = du(tech.ROW_HEIGHT)                        # 544
SITE = du(tech.SITE_WIDTH)                          # 92
RAIL_HALF = du(tech.RAIL_HALF_HEIGHT)               # 48
RAIL_LI_HALF = du(tech.RAIL_LI_HALF_HEIGHT)         # 17
COLUMN = du(tech.COLUMN_STEP)                       # 42
EDGE_CONTACT = du(tech.EDGE_CONTACT)                # 84
BREAK = tech.BREAK_COLUMNS

CONTACT = rule("licon.3")                           # 34
HALF_CONTACT = CONTACT // 2                         # 17
GATE = du(tech.GATE_LENGTH)                         # 30
POLY_OVERHANG = rule("poly.8")                      # 26
NDIFF_BOTTOM = du(tech.NDIFF_BOTTOM)                # 47
PDIFF_TOP = du(tech.PDIFF_TOP)                      # 497
NDIFF_MAX = du(tech.NDIFF_MAX_W)
PDIFF_MAX = du(tech.PDIFF_MAX_W)

LI_SPACE = rule("li.3")                             # 34
LI_EXTEND = rule("li.5")                            # 16
M1_WIDTH = rule("m1.1")                             # 28
M1_SPACE = rule("m1.2")                             # 28
M1_AREA = tech.rule("m1.6")                         # um2
MCON_SPACE = rule("ct.2")                           # 38
PAD_SHORT = du(tech.PAD_SHORT)                      # 46
PAD_LONG = du(tech.PAD_LONG)                        # 58
POLY_SPACE_HALF = rule("poly.2") // 2               # 21
POLY_PAD_X = CONTACT + 2 * rule("licon.8")          # 54
POLY_PAD_Y = CONTACT + 2 * rule("licon.8a")         # 66

# Diffusion ends 0.125 um past an end contact's centre (licon.5a past the cut)
DIFF_END = HALF_CONTACT + rule("licon.5a")          # 25


# ----------------------------------------------------------------------------
# Routing rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    y: int
    metal: bool             # met1 runs here as well as li1


ROWS = (
    Row("n_edge", du(tech.N_EDGE_TRACK), False),
    Row("channel_1", du(tech.CHANNEL_ROWS[0]), True),
    Row("channel_2", du(tech.CHANNEL_ROWS[1]), True),
    Row("channel_3", du(tech.CHANNEL_ROWS[2]), True),
    Row("channel_4", du(tech.CHANNEL_ROWS[3]), True),
    Row("p_edge", du(tech.P_EDGE_TRACK), False),
)
EDGE_ROW = {"n": 0, "p": len(ROWS) - 1}
METAL_ROWS = tuple(i for i, row in enumerate(ROWS) if row.metal)

# Diffusion contact cuts. A supply cut sits 0.06 um inside the rail side of
# the diffusion at every width; a signal cut sits 0.125 um on the rail side
# of its edge track, so that one li1 shape holds both for every width.
SUPPLY_CUT = {"n": (NDIFF_BOTTOM + rule("licon.5c"), NDIFF_BOTTOM + rule("licon.5c") + CONTACT),
              "p": (PDIFF_TOP - rule("licon.5c") - CONTACT, PDIFF_TOP - rule("licon.5c"))}
SIGNAL_CUT = {"n": (ROWS[0].y - du(0.125) - CONTACT, ROWS[0].y - du(0.125)),
              "p": (ROWS[-1].y + du(0.125), ROWS[-1].y + du(0.125) + CONTACT)}


def rect_distance(a, b):
    """Euclidean distance between two rectangles (x0, y0, x1, y1); 0 if they touch."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def box(cx, cy, width, height):
    return (cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)


# ----------------------------------------------------------------------------
# Grid for one cell width
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    width: int              # cell width in Magic units, a whole number of sites

    @cached_property
    def columns(self):
        """x of every routing column, 0.21 um or more inside each edge."""
        xs = []
        x = COLUMN
        while x <= self.width - COLUMN:
            xs.append(x)
            x += COLUMN
        return xs

    @cached_property
    def contact_columns(self):
        return [k for k, x in enumerate(self.columns)
                if EDGE_CONTACT <= x <= self.width - EDGE_CONTACT]

    @cached_property
    def gate_columns(self):
        contacts = set(self.contact_columns)
        return [k for k in range(len(self.columns))
                if k - 1 in contacts and k + 1 in contacts]

    def x(self, k):
        return self.columns[k]

    @staticmethod
    def y(row):
        return ROWS[row].y

    @cached_property
    def tracks(self):
        """Points of the platform's li1 track grid inside the cell."""
        x0, px = du(tech.TRACK_X0), du(tech.TRACK_X_PITCH)
        y0, py = du(tech.TRACK_Y0), du(tech.TRACK_Y_PITCH)
        xs = [x0 + i * px for i in range(self.width // px + 1) if x0 + i * px < self.width]
        ys = [y0 + j * py for j in range(HEIGHT // py + 1) if y0 + j * py < HEIGHT]
        return [(x, y) for y in ys for x in xs]


def least_width_um(devices, strips):
    """0.84 + 0.42 N + 0.63 (T - 1): N devices in the wider row, T strips there."""
    return (2 * tech.EDGE_CONTACT + 2 * tech.COLUMN_STEP * devices
            + BREAK * tech.COLUMN_STEP * (strips - 1))


def sites_for(width_um):
    return math.ceil(round(width_um / tech.SITE_WIDTH, 6))
