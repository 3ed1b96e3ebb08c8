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
    "l_in": {"value": "l_in_value", "at": (-45.0, 114.5), "leads": "up"},
    "xfmr": {"primary": "l_p_value", "secondary": "l_s_value", "at": (31.5, 200.0), "leads": "down"},
    "l_c2": {"value": "l_c2_value", "at": (190.0, 154.0), "leads": "left"},
    "l_out": {"value": "l_out_value", "at": (165.0, 200.0), "leads": "down"},
}

# Pads: square probe pads of the kit's bondpad cell, TopMetal2 over TopMetal1, centres.
# The ground pads of an RF group belong to its ground plate's net.
PAD_UM = 40.0
PADS = {
    "rf_in": (-120.0, 130.85),
    "gnd_in_n": (-130.0, 280.85),
    "gnd_in_s": (-130.0, -19.15),
    "rf_out": (320.0, 196.0),
    "gnd_out_n": (330.0, 346.0),
    "gnd_out_s": (330.0, 46.0),
    "vcc": (150.0, 360.0),
    "vdd_dig": (0.0, -80.0),
    "sub": (100.0, -80.0),
    "test": (200.0, -80.0),
    "iref": (300.0, -80.0),
}
PAD_NET = {"gnd_in_n": "gnd", "gnd_in_s": "gnd", "gnd_out_n": "gnd_o", "gnd_out_s": "gnd_o"}

# Ground plates, TopMetal2 rectangles (x1, y1, x2, y2): the pad ground of each RF pad group
# (joining its two ground pads) and the taps where a stage's returns meet
PLATES = {
    "gnd": (-170.0, -39.15, -149.0, 300.85),
    "gnd_o": (349.0, 26.0, 370.0, 366.0),
    "gnd_s1": (40.3, 122.0, 62.8, 153.0),
    "gnd_s2": (72.2, 122.0, 170.0, 150.0),
}

# Decap sites. Each is a block of cap_cmim units of UNIT_UM square between a top and a bottom
# net, and optionally a snubber beside it: one rsil of about snubber ohm in series with one
# cap_cmim of snubber side, between the same two nets. at is the site's lower left corner.
# Inside the margin, a site holds its bottom strap band, the caps above it and, with a snubber,
# the snubber's rsil in a band across the top.
UNIT_UM = 13.0
UNIT_PITCH_UM = 17.0
SITE_MARGIN_UM = 3.0
SITE_STRAP_UM = 8.0
SITE_TOP_UM = 2.0
SNUBBER_BAND_UM = 9.5
SNUBBER = {"ohm": 2.0, "side": 26.0}

# The small resistors are the kit's salicided poly rsil, about 7 ohm per square plus 9 ohm um of
# contacts (an rppd of 2 ohm would be 100 um wide). (w, l) in um for each resistance drawn, from
# the kit's model at tt and 27 C; r_feed1's 4.5 mA is 0.56 mA per um of width.
RESISTOR_MODEL = "rsil"
RESISTOR_UM = {2.0: (10.0, 1.58), 10.0: (8.0, 10.15)}

SITES = {
    "vb1": {"at": (-135.0, 50.0), "units": 4, "snubber": None, "pins": ("east", "west")},
    "vcas1": {"at": (-80.0, 136.5), "units": 4, "columns": 4, "snubber": None, "pins": ("east", "west")},
    "vcc1": {"at": (-60.0, 178.0), "units": 4, "snubber": None, "pins": ("east", "east")},
    "vb3": {"at": (92.0, 196.0), "units": 0, "snubber": {"ohm": 2.0, "side": 14.0}, "pins": ("west", "south")},
    "vcas2": {"at": (190.0, -20.0), "units": 6, "snubber": None},
    "vcc2": {"at": (190.0, 40.0), "units": 4, "snubber": SNUBBER, "pins": ("west", "east")},
    "vcc_core": {"at": (-60.0, -30.0), "units": 4, "snubber": None, "pins": ("north", "east")},
    "vcc_pad": {"at": (-30.0, 320.0), "units": 16, "snubber": SNUBBER, "pins": ("east", "south")},
}

# Resistors of the supply feed: one rsil each, its ends as the nets NAME_a and NAME_b
RESISTORS = {
    "r_feed1": {"at": (96.0, 330.0), "ohm": 10.0},
}


def site_grid(name):
    units = SITES[name]["units"]
    columns = SITES[name].get("columns") or (math.ceil(math.sqrt(units)) if units else 0)
    rows = math.ceil(units / columns) if units else 0
    return columns, rows


def resistor_size(ohm):
    if ohm not in RESISTOR_UM:
        raise KeyError(f"no resistor size for {ohm} ohm in RESISTOR_UM")
    return RESISTOR_UM[ohm]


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
        width = max(width, resistor_size(site["snubber"]["ohm"])[0])
        top = SNUBBER_BAND_UM
    x, y = site["at"]
    return (x, y, x + width + 2 * SITE_MARGIN_UM, y + SITE_STRAP_UM + height + top + 2 * SITE_MARGIN_UM)


def site_bands(name):
    """(y1, y2) of a site's bottom band and of its top strip, both TopMetal2 across the site."""
    x1, y1, x2, y2 = site_box(name)
    bottom = y1 + SITE_MARGIN_UM
    ceiling = bottom + SITE_STRAP_UM + site_caps(name)[1]
    if SITES[name]["snubber"]:
        strip = (ceiling + SNUBBER_BAND_UM - 3.0, ceiling + SNUBBER_BAND_UM)
    else:
        strip = (ceiling - 1.0, ceiling + SITE_TOP_UM)
    return (bottom, bottom + 3.0), strip


def site_pins(name):
    """The top net's pin and the bottom net's pin, each at the edge that the site's "pins" names
    (top net north, west or east; bottom net south, west or east), north and south by default."""
    x1, y1, x2, y2 = site_box(name)
    top_side, bottom_side = SITES[name].get("pins", ("north", "south"))
    band, strip = site_bands(name)
    middle = (x1 + x2) / 2
    places = {"north": (middle, y2), "south": (middle, y1)}
    top = places.get(top_side) or ((x1 if top_side == "west" else x2), (strip[0] + strip[1]) / 2)
    bottom = places.get(bottom_side) or ((x1 if bottom_side == "west" else x2), (band[0] + band[1]) / 2)
    return {f"{name}_top": top, f"{name}_bot": bottom}


def pad_box(name):
    x, y = PADS[name]
    half = PAD_UM / 2
    return (x - half, y - half, x + half, y + half)


def pad_pins():
    return {PAD_NET.get(name, name): (x, y) for name, (x, y) in PADS.items() if name not in PAD_NET}


# the resistor lies across the box, its width along y
RESISTOR_BOX_UM = (24.0, 24.0)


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
T2, T1, M5, M4 = "TopMetal2", "TopMetal1", "Metal5", "Metal4"
STRAPS = [
    # interstage: the primary's hot end at c1, its cold end at vcc_s1 and the vcc1 decap, the
    # secondary at b3 and the vb3 snubber, the ring to the vb3 site and from there to gnd_s2
    ("c1", "signal", "core.c1@27,146", "fp.xfmr.p1", T2, 5.0, {"via": [(27.0, 180.0)]}),
    ("xfmr_p2", "signal", "fp.xfmr.p2", "core.vcc_s1@36,156", T2, 5.0),
    ("vcc1", "supply", "fp.xfmr.p2", "frame.vcc1_top", T1, 5.0, {"via": [(36.0, 196.0), (-20.0, 196.0), (-20.0, 219.5)]}),
    ("b3", "signal", "fp.xfmr.s1", "core.b3@65.9,150", T2, 5.0, {"via": [(45.0, 157.5), (65.9, 157.5)]}),
    ("xfmr_s2", "signal", "fp.xfmr.s2", "frame.vb3_top", T2, 5.0, {"via": [(54.0, 197.0), (88.0, 197.0), (88.0, 229.0)]}),
    ("xfmr_ring", "ground", "fp.xfmr.g2", "frame.vb3_bot@100,196", T1, 4.0, {"via": [(62.0, 192.0), (100.0, 192.0)]}),
    ("vb3_ret", "ground", "frame.vb3_bot@104.5,196", "frame.gnd_s2", M5, 4.0),
    # output: c2 to the shunt coil, its cold end and vcc_s2 to the vcc2 decap, out through the
    # series coil to the rf_out pad, the detector fed at the pad side of the series coil
    ("c2", "signal", "core.c2@80,164", "fp.l_c2.s1", T2, 5.0, {"via": [(186.0, 164.0), (186.0, 158.5)]}),
    ("l_c2_cold", "signal", "fp.l_c2.s2", "frame.vcc2_top", T1, 5.0, {"via": [(185.0, 149.5), (185.0, 89.0)]}),
    ("vcc_s2", "supply", "core.vcc_s2", "frame.vcc2_top", T1, 5.0, {"via": [(81.83, 186.5), (183.0, 186.5), (183.0, 89.0)]}),
    ("out", "signal", "core.out@68,177", "fp.l_out.s1", T2, 5.0, {"via": [(68.0, 191.0), (160.5, 191.0)]}),
    ("rf_out", "signal", "fp.l_out.s2", "frame.rf_out", T2, 8.0, {"via": [(169.5, 196.0), (300.0, 196.0)]}),
    ("det_in", "signal", "core.det_in", "fp.l_out.s2", T2, 2.0, {"via": [(91.815, 185.0), (166.0, 185.0), (166.0, 196.0)]}),
    # stage-2 tap to the output pad ground, the rings and decap returns of the output side
    ("gs2", "ground", "core.gnd_s2@70.1,135", "frame.gnd_s2@74,135", T2, 20.0, [(74.0, 135.0)]),
    ("gs2_o", "ground", "frame.gnd_s2@160,130", "frame.gnd_o", T2, 14.0, {"via": [(160.0, 105.0), (340.0, 105.0)]}),
    ("l_c2_ring", "ground", "fp.l_c2.g2", "frame.vcc2_bot@190,44.5", M5, 4.0, {"via": [(187.0, 141.5), (187.0, 44.5)]}),
    ("l_out_ring", "ground", "fp.l_out.g2", "frame.gnd_o", T1, 5.0, {"via": [(177.5, 199.0), (290.0, 199.0), (290.0, 170.0)]}),
    ("vcc2_ret", "ground", "frame.vcc2_bot", "frame.gnd_o", T2, 8.0),
    ("vcas2", "bias", "core.vcas2@152,154.82", "frame.vcas2_top", M5, 3.0, {"via": [(175.0, 154.82), (175.0, 30.0), (216.5, 30.0)]}),
    ("vcas2_ret", "ground", "frame.vcas2_bot", "frame.gnd_s2", T1, 5.0, {"via": [(216.5, -26.0), (177.0, -26.0), (177.0, 118.0), (167.5, 118.0)]}),
    # input: the pad to rf_in, b1 through the input coil to the vb1 decap, the input side's returns
    ("rf_in", "signal", "frame.rf_in", "core.rf_in", T2, 8.0),
    ("b1", "signal", "core.b1@13.5,130.85", "fp.l_in.s1", T1, 6.0, {"via": [(13.5, 117.0), (-40.5, 117.0)]}),
    ("l_in_cold", "signal", "fp.l_in.s2", "frame.vb1_top", T2, 5.0, {"via": [(-49.5, 119.0), (-88.0, 119.0), (-88.0, 91.5)]}),
    ("l_in_ring", "ground", "fp.l_in.g2", "frame.gnd", T1, 5.0, {"via": [(-57.5, 124.0), (-95.0, 124.0), (-95.0, 103.5)]}),
    ("vb1_ret", "ground", "frame.vb1_bot", "frame.gnd", T2, 8.0),
    ("e1", "ground", "core.e1@38,130.85", "frame.gnd_s1@42,130.85", T2, 8.0, [(42.0, 130.85)]),
    ("gs1", "ground", "frame.gnd_s1@49,141", "frame.gnd", T1, 8.0, {"via": [(49.0, 171.0), (-140.0, 171.0)]}),
    ("vcc1_ret", "ground", "frame.vcc1_bot", "frame.gnd_s1@49,146", T1, 5.0, {"via": [(49.0, 182.5)]}),
    ("vcas1", "bias", "core.vcas1", "frame.vcas1_top", T2, 3.0, {"lead": [(5.0, 140.67), (5.0, 154.0)], "via": [(5.0, 161.0)]}),
    ("vcas1_ret", "ground", "frame.vcas1_bot", "frame.gnd", T2, 8.0, {"via": [(-94.0, 141.0), (-94.0, 156.0), (-140.0, 156.0)]}),
    # bias and test pins, DC only
    ("vb1_dc", "bias", "frame.vb1_top", "core.vb1", M4, 2.0, {"via": [(-97.0, 91.5), (-97.0, -50.0), (178.0, -50.0), (178.0, 92.54)]}),
    ("vb3_dc", "bias", "frame.vb3_top", "core.vb3", M4, 2.0, {"via": [(90.0, 229.0), (90.0, 310.0), (280.0, 310.0), (280.0, 96.0), (171.94, 96.0)]}),
    ("iref", "bias", "frame.iref", "core.iref", T2, 2.0, {"via": [(300.0, -50.0), (163.0, -50.0), (163.0, 80.0), (42.0, 80.0)]}),
    ("test", "bias", "frame.test", "core.test", T2, 2.0, {"via": [(200.0, -56.0), (27.36, -56.0)]}),
    ("vdd_dig", "supply", "frame.vdd_dig", "core.vdd_dig", T2, 2.0),
    ("sub", "ground", "frame.sub", "core.sub", T1, 2.0, {"via": [(100.0, -52.0), (6.2, -52.0)]}),
    ("gdc", "ground", "core.gnd_dc@-2.5,35.5", "frame.gnd", T1, 8.0),
    ("vcc_core_ret", "ground", "frame.vcc_core_bot", "core.gnd_dc@-2.5,8", T1, 5.0, {"via": [(-2.5, -25.5)]}),
    # supply: the pad to its decap, the damped feed of stage 1, the feeds of stage 2 and the core
    ("vcc_pad", "supply", "frame.vcc", "frame.vcc_pad_top", T2, 10.0, {"via": [(150.0, 403.0)]}),
    ("vcc_pad_ret", "ground", "frame.vcc_pad_bot", "frame.gnd", T1, 10.0, {"via": [(20.0, 314.0), (-159.0, 314.0)]}),
    ("feed1_in", "supply", "frame.vcc_pad_top@70,403", "frame.r_feed1_a", T2, 8.0, {"via": [(90.0, 403.0), (90.0, 342.0)]}),
    ("feed1_out", "supply", "frame.r_feed1_b", "frame.vcc1_top", T1, 8.0, {"via": [(125.0, 342.0), (125.0, 303.0), (-20.0, 303.0), (-20.0, 219.5)]}),
    ("vfeed2", "supply", "frame.vcc_pad_top", "core.vfeed2@54.3,178.7", M5, 8.0, {"via": [(84.0, 403.0), (84.0, 198.0), (54.3, 198.0)]}),
    ("vcc_core", "supply", "frame.vcc_pad_top@-30,403", "core.vcc@-0.5,56", M5, 6.0, {"via": [(-93.0, 403.0), (-93.0, 24.0), (-0.5, 24.0)]}),
    ("vcc_core_site", "supply", "core.vcc@-0.5,56", "frame.vcc_core_top", M5, 5.0, {"via": [(-0.5, 24.0), (-42.0, 24.0)]}),
    # the two pad grounds joined below the pad row
    ("join", "ground", "frame.gnd@-159.5,-30", "frame.gnd_o", T1, 20.0, {"via": [(-159.5, -125.0), (359.5, -125.0)]}),
]
