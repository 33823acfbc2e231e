# ----------------------------------------------------------------------------
# sky130.py  Rule values and cell template for sky130A
# ----------------------------------------------------------------------------

# Rule values in um, keyed by the kit's rule name. "deck" rules are read from
# the KLayout deck (sky130A_mr.drc), "magic" rules from the Magic tech file,
# where the deck leaves them to the front-end checks.

RULES = {
    # name          value     source   meaning
    "difftap.3":    (0.27,    "deck",  "diffusion spacing"),
    "poly.1a":      (0.15,    "deck",  "poly width"),
    "poly.2":       (0.21,    "deck",  "poly spacing"),
    "poly.4":       (0.075,   "magic", "poly spacing to diffusion"),
    "poly.7":       (0.25,    "magic", "diffusion overhang of gate"),
    "poly.8":       (0.13,    "magic", "poly overhang of gate"),
    "licon.2":      (0.17,    "deck",  "licon spacing"),
    "licon.3":      (0.17,    "deck",  "licon width"),
    "licon.5a":     (0.04,    "magic", "diffusion enclosure of licon"),
    "licon.5c":     (0.06,    "magic", "diffusion enclosure of licon, one direction"),
    "licon.8":      (0.05,    "magic", "poly enclosure of licon"),
    "licon.8a":     (0.08,    "magic", "poly enclosure of licon, one direction"),
    "licon.11":     (0.05,    "magic", "diffusion licon to standard-cell gate"),
    "licon.14":     (0.19,    "magic", "poly licon to diffusion"),
    "li.1":         (0.17,    "deck",  "li1 width"),
    "li.3":         (0.17,    "deck",  "li1 spacing"),
    "li.5":         (0.08,    "deck",  "li1 enclosure of licon, one direction"),
    "li.6":         (0.0561,  "deck",  "li1 area, um2"),
    "ct.1_a":       (0.17,    "deck",  "mcon width"),
    "ct.2":         (0.19,    "deck",  "mcon spacing"),
    "m1.1":         (0.14,    "deck",  "met1 width"),
    "m1.2":         (0.14,    "deck",  "met1 spacing"),
    "791_m1.4":     (0.03,    "deck",  "met1 enclosure of mcon"),
    "m1.5":         (0.06,    "deck",  "met1 enclosure of mcon, one direction"),
    "m1.6":         (0.083,   "deck",  "met1 area, um2"),
    "m1.7":         (0.14,    "deck",  "met1 hole area, um2"),
    "nwell.1":      (0.84,    "deck",  "n-well width"),
    "hvtp.1":       (0.38,    "deck",  "hvtp width"),
}

# kit rules that combine two rule values in one Magic statement
PSD_POLY_CONTACT = (0.235, "licon.9 + psdm.5a", "poly licon to p diffusion")


def rule(name):
    return RULES[name][0]


# ----------------------------------------------------------------------------
# Template, after sky130_fd_sc_hd
# ----------------------------------------------------------------------------

UNIT_UM = 0.005                # Magic internal unit at magscale 1 2

ROW_HEIGHT = 2.72
SITE_WIDTH = 0.46
SITE_NAME = "unithd"

RAIL_HALF_HEIGHT = 0.24        # met1 rails, 0.48 um tall, centred on the edges
RAIL_LI_HALF_HEIGHT = 0.085    # li1 under each rail
RAIL_MCON_PITCH = 0.46
RAIL_MCON_OFFSET = 0.23

NWELL_BOTTOM = 1.305
NWELL_TOP = 2.91
NWELL_OVERHANG = 0.19          # past each side of the cell, as the kit's VPB

GATE_LENGTH = 0.15
MIN_WIDTH = 0.42               # least device and finger width used here
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Diffusion bands. The n band starts 0.235 um above the row edge so that the
# gate's 0.13 um poly overhang stays 0.105 um (half of poly.2) from the row.
NDIFF_BOTTOM = 0.235
PDIFF_TOP = 2.485
NDIFF_MAX_W = 0.68
PDIFF_MAX_W = 0.97

# Edge margins: every shape but rails, wells and implants keeps half its
# layer's spacing from the left and right cell edges, the kit's own least
# margins included (measured on sky130_fd_sc_hd with klayout.db)
EDGE_MARGINS = {
    # layer     um      rule
    "diff":     (0.135, "difftap.3"),
    "poly":     (0.105, "poly.2"),
    "licon":    (0.085, "licon.2"),
    "li1":      (0.085, "li.3"),
    "mcon":     (0.095, "ct.2"),
    "met1":     (0.07,  "m1.2"),
}

# Contact rows. Signal contacts of each row have their cut centred on its
# contact row; a supply contact has its cut 0.04 um (licon.5a) from the
# rail-side edge of the diffusion, with li1 0.33 um wide (li.5 along x)
# that ends at the cut and runs to the rail.
N_CONTACT_Y = 0.51
P_CONTACT_Y = 2.21

# Routing rows of the architecture's Table 4b. li1 and met1 share the five
# main rows, so that a net can change layer wherever it runs; a pad row holds
# gate contacts, which join the li1 of the nearest li1 row.
ROWS = (
    # name            y (um)   layers          reason
    ("n_contact",     0.51,    "li1 met1",     "signal contacts of the n row, and nets that run over it"),
    ("low_pad",       0.93,    "li1 met1 pad", "pads above 0.42 um nfets (licon.14 exactly), and li1 runs joining them"),
    ("inverter_pad",  1.18,    "pad",          "pads of the 0.65/0.97 um output inverters, between licon.14 and psdm.5a"),
    ("middle",        1.27,    "li1 met1 pad", "pads of mid-sized pairs and the busiest crossings of the channel"),
    ("high_pad",      1.615,   "li1 met1 pad", "pads below 0.55 um pfets (licon.9 with psdm.5a exactly)"),
    ("p_contact",     2.21,    "li1 met1",     "signal contacts of the p row, and nets that run over it"),
)

# Rows that the kit's own cells use, kept for cells that need more than
# Table 4b (the flip-flops have eight to twelve pad heights)
ALTERNATIVE_ROWS = (
    ("n_edge",        0.70,    "li1",          "the kit's n edge track over the diffusion"),
    ("met1_085",      0.85,    "met1",         "the kit's lowest channel met1 row"),
    ("pad_104",       1.04,    "pad",          "the kit's low flush pad beside the n edge track"),
    ("met1_119",      1.19,    "met1",         "a kit channel met1 row"),
    ("met1_153",      1.53,    "met1",         "a kit channel met1 row"),
    ("pad_168",       1.68,    "pad",          "the kit's high flush pad beside the p edge track"),
    ("pad_174",       1.74,    "pad",          "the kit's highest pad"),
    ("met1_187",      1.87,    "met1",         "the kit's highest channel met1 row"),
    ("p_edge",        2.02,    "li1",          "the kit's p edge track over the diffusion"),
)

ROW_LAYERS = ("li1", "met1", "pad")

# Gate contacts: poly jogs of a pad from its gate, in um (0.06 um is the
# kit's common jog)
PAD_JOGS = (0.0, 0.06)

# Routing track grid of the sky130hd platform on li1
TRACK_X0 = 0.23
TRACK_X_PITCH = 0.46
TRACK_Y0 = 0.17
TRACK_Y_PITCH = 0.34

# Access pad: the least met1 around an mcon that m1.4 and m1.5 allow
PAD_SHORT = 0.23
PAD_LONG = 0.29
