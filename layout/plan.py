"""Floorplan of prism_tap_rf: where tap_frame's pieces, the footprints and the straps sit.

Coordinates are um in tap_core's own frame, which the floorplan places at the origin, so a
core pin's label position is also its place in the floorplan. layout/tap_frame.py draws the
frame pieces in the boxes given here, with their pins at the points given here, and
layout/floorplan.py draws the footprints and the straps between the pins.
"""
import math

# Footprints
# value: the network.inc parameter that sizes the winding; at: where the lead ends sit, the
# middle between s1 and s2 (the transformer: between p1 and p2); leads: the way they point
WINDING_UM = 5.0
LEAD_UM = 14.0
FOOTPRINTS = {
    "l_in": {"value": "l_in_value", "at": (-45.0, 118.0), "leads": "up"},
    "xfmr": {"primary": "l_p_value", "secondary": "l_s_value", "at": (7.0, 172.0), "leads": "down"},
    "l_c2": {"value": "l_c2_value", "at": (138.0, 215.0), "leads": "down"},
    "l_out": {"value": "l_out_value", "at": (245.0, 230.0), "leads": "down"},
}

# Pads: square probe pads of the kit's bondpad cell, TopMetal2 over TopMetal1, centres.
# The ground pads of an RF group belong to its ground plate's net.
PAD_UM = 40.0
PADS = {
    "rf_in": (-110.0, 130.85),
    "gnd_in_n": (-110.0, 280.85),
    "gnd_in_s": (-110.0, -19.15),
    "rf_out": (260.0, 175.0),
    "gnd_out_n": (260.0, 325.0),
    "gnd_out_s": (260.0, 25.0),
    "vcc": (30.0, 360.0),
    "vdd_dig": (-20.0, -80.0),
    "sub": (80.0, -80.0),
    "test": (180.0, -80.0),
    "iref": (280.0, -80.0),
}
PAD_NET = {"gnd_in_n": "gnd", "gnd_in_s": "gnd", "gnd_out_n": "gnd_o", "gnd_out_s": "gnd_o"}

# Ground plates, TopMetal2 rectangles (x1, y1, x2, y2): the pad ground of each RF pad group
# (joining its two ground pads) and the taps where a stage's returns meet
PLATES = {
    "gnd": (-140.0, -40.0, -125.0, 302.0),
    "gnd_o": (285.0, 4.0, 300.0, 346.0),
    "gnd_s1": (42.0, 123.0, 54.0, 156.0),
    "gnd_s2": (86.0, 124.0, 150.0, 148.0),
}

# Decap sites. Each is a block of cap_cmim units of UNIT_UM square between a top and a bottom
# net, and optionally a snubber beside it: one rppd of about snubber ohm in series with one
# cap_cmim of snubber side, between the same two nets. at is the site's lower left corner.
# Inside the margin, a site holds its bottom strap band, the caps above it and, with a snubber,
# the snubber's rppd in a band across the top.
UNIT_UM = 13.0
UNIT_PITCH_UM = 17.0
SITE_MARGIN_UM = 3.0
SITE_STRAP_UM = 8.0
SITE_TOP_UM = 2.0
SNUBBER_BAND_UM = 9.5
SNUBBER = {"ohm": 2.0, "side": 26.0}

# rppd (w, l) in um for each resistance drawn, from the kit's model at tt and 27 C
# (2.000 and 9.996 ohm); a 2 ohm rppd is 100 um wide even at the least length
RPPD_UM = {2.0: (100.0, 0.5), 10.0: (20.0, 0.5)}

SITES = {
    "vb1": {"at": (-75.0, 140.0), "units": 4, "snubber": SNUBBER},
    "vcas1": {"at": (-40.0, 100.0), "units": 4, "snubber": SNUBBER},
    "vcc1": {"at": (40.0, 190.0), "units": 4, "snubber": SNUBBER},
    "vb3": {"at": (60.0, 230.0), "units": 0, "snubber": SNUBBER},
    "vcas2": {"at": (115.0, 160.0), "units": 4, "snubber": SNUBBER},
    "vcas2b": {"at": (150.0, 160.0), "units": 4, "snubber": SNUBBER},
    "vcc2": {"at": (80.0, 200.0), "units": 4, "snubber": SNUBBER},
    "vcc_core": {"at": (-40.0, 40.0), "units": 4, "snubber": SNUBBER},
    "vcc_pad": {"at": (0.0, 300.0), "units": 16, "snubber": SNUBBER},
}

# Resistors of the supply feed: one rppd each, its ends as the nets NAME_a and NAME_b
RESISTORS = {
    "r_feed1": {"at": (20.0, 280.0), "ohm": 10.0},
}


def site_grid(name):
    units = SITES[name]["units"]
    columns = math.ceil(math.sqrt(units)) if units else 0
    rows = math.ceil(units / columns) if units else 0
    return columns, rows


def rppd_size(ohm):
    if ohm not in RPPD_UM:
        raise KeyError(f"no rppd size for {ohm} ohm in RPPD_UM")
    return RPPD_UM[ohm]


def site_caps(name):
    """(width, height) of a site's MIM area: its units, then its snubber's cap to their right."""
    site = SITES[name]
    columns, rows = site_grid(name)
    gap = UNIT_PITCH_UM - UNIT_UM
    width = columns * UNIT_PITCH_UM - gap if columns else 0.0
    height = rows * UNIT_PITCH_UM - gap if rows else 0.0
    if site["snubber"]:
        side = site["snubber"]["side"]
        width += side + (gap if columns else 0.0)
        height = max(height, side)
    return width, height


def site_box(name):
    """(x1, y1, x2, y2) of a site: the strap band, the caps and the snubber's band, in the margin."""
    site = SITES[name]
    width, height = site_caps(name)
    top = SITE_TOP_UM
    if site["snubber"]:
        width = max(width, rppd_size(site["snubber"]["ohm"])[0])
        top = SNUBBER_BAND_UM
    x, y = site["at"]
    return (x, y, x + width + 2 * SITE_MARGIN_UM, y + SITE_STRAP_UM + height + top + 2 * SITE_MARGIN_UM)


def site_pins(name):
    """The top net's pin at the middle of the site's north edge, the bottom net's at its south edge."""
    x1, y1, x2, y2 = site_box(name)
    middle = (x1 + x2) / 2
    return {f"{name}_top": (middle, y2), f"{name}_bot": (middle, y1)}


def pad_box(name):
    x, y = PADS[name]
    half = PAD_UM / 2
    return (x - half, y - half, x + half, y + half)


def pad_pins():
    return {PAD_NET.get(name, name): (x, y) for name, (x, y) in PADS.items() if name not in PAD_NET}


# the rppd lies across the box, its width along y
RESISTOR_BOX_UM = (12.0, 24.0)


def resistor_box(name):
    x, y = RESISTORS[name]["at"]
    width, height = RESISTOR_BOX_UM
    return (x, y, x + width, y + height)


def resistor_pins(name):
    """End a at the box's west edge, end b at its east edge, both at mid height."""
    x1, y1, x2, y2 = resistor_box(name)
    return {f"{name}_a": (x1, (y1 + y2) / 2), f"{name}_b": (x2, (y1 + y2) / 2)}


def frame_pins():
    """Every pin of tap_frame and its place; a plate's pin is its centre."""
    pins = dict(pad_pins())
    for name, (x1, y1, x2, y2) in PLATES.items():
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    for name in SITES:
        pins.update(site_pins(name))
    for name in RESISTORS:
        pins.update(resistor_pins(name))
    return pins

# Straps: every connection between the pieces, drawn as one path on one metal.
# (name, kind, from, to, metal, width, waypoints). from and to are "core.PIN", "frame.PIN" or
# "fp.FOOTPRINT.PORT", optionally "@x,y" to start or end at that point on the piece instead of
# at its pin. kind is signal, ground, supply or bias; the robust bench varies ground straps one
# at a time.
STRAPS = [
    # interstage
    ("c1", "signal", "core.c1@20,147.5", "fp.xfmr.p1", "TopMetal2", 5.0, [(20.0, 152.0), (2.5, 152.0)]),
    ("vcc_s1", "signal", "core.vcc_s1@36.4,157", "fp.xfmr.p2", "TopMetal2", 5.0, [(36.4, 160.0), (11.5, 160.0)]),
    ("b3", "signal", "core.b3@64.5,150", "fp.xfmr.s1", "TopMetal2", 5.0, [(48.0, 150.0), (48.0, 166.0), (20.5, 166.0)]),
    # input
    ("rf_in", "signal", "frame.rf_in@-105,130.85", "core.rf_in", "TopMetal2", 8.0, []),
    ("b1", "signal", "core.b1@14,128", "fp.l_in.s1", "TopMetal1", 6.0, [(14.0, 121.0), (-40.5, 121.0)]),
    ("e1", "ground", "core.e1", "frame.gnd_s1@44,133.5", "TopMetal2", 3.0, [(24.7, 133.5)]),
    # output
    ("out", "signal", "core.out@68,178", "fp.l_out.s1", "TopMetal1", 5.0, [(68.0, 188.0), (240.5, 188.0)]),
    ("det_in", "signal", "fp.l_out.s2", "core.det_in", "TopMetal2", 2.0, [(249.5, 192.0), (91.6, 192.0)]),
    ("c2", "signal", "core.c2@76,166", "fp.l_c2.s1", "TopMetal2", 5.0, [(76.0, 186.0), (133.5, 186.0)]),
]
