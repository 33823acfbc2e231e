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

# Grid. Columns alternate gate and contact on the contacted pitch of 0.42 um.
COLUMN_STEP = 0.21
EDGE_CONTACT = 0.42            # first contact column from the cell edge
BREAK_COLUMNS = 3              # contact to contact across a diffusion break

# Routing rows: li1 edge tracks over each row's diffusion, and four channel
# rows for li1 and met1 on the platform's track heights
N_EDGE_TRACK = 0.72
CHANNEL_ROWS = (0.85, 1.19, 1.53, 1.87)
P_EDGE_TRACK = 2.00

# Routing track grid of the sky130hd platform on li1
TRACK_X0 = 0.23
TRACK_X_PITCH = 0.46
TRACK_Y0 = 0.17
TRACK_Y_PITCH = 0.34

# Access pad: the least met1 around an mcon that m1.4 and m1.5 allow
PAD_SHORT = 0.23
PAD_LONG = 0.29
