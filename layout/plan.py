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
    "l_in": {"value": "l_in_value", "at": (-96.0, 164.5), "leads": "right"},
    "xfmr": {"primary": "l_p_value", "secondary": "l_s_value", "at": (-44.0, 153.0), "leads": "left",
             "mirror": True, "opposed": True},
    "l_c2": {"value": "l_c2_value", "at": (103.5, 150.0), "leads": "left"},
    "l_out": {"value": "l_out_value", "at": (80.0, 186.0), "leads": "down"},
}

# Pads: square probe pads of the kit's bondpad cell, TopMetal2 over TopMetal1, centres.
# The ground pads of an RF group belong to its ground plane's net.
PAD_UM = 40.0
PADS = {
    "rf_in": (-190.0, 130.85),
    "gnd_in_n": (-190.0, 230.85),
    "gnd_in_s": (-190.0, 30.85),
    "rf_out": (215.5, 215.0),
    "gnd_out_n": (215.5, 315.0),
    "gnd_out_s": (215.5, 115.0),
    "vcc": (-110.0, 305.0),
    "vdd_dig": (70.0, -45.0),
    "sub": (-2.0, -30.0),
    "test": (130.0, -45.0),
    "iref": (190.0, -45.0),
}
PAD_NET = {"gnd_in_n": "gnd", "gnd_in_s": "gnd", "gnd_out_n": "gnd_o", "gnd_out_s": "gnd_o"}

# Ground planes on Metal3, one net each: the pad ground of each RF group and the taps of the two
# stages. Each is a list of touching boxes; a box over 30 um both ways is drawn with slits.
PLATES = {
    "gnd": [(-240.0, 3.0, -215.0, 256.0), (-215.0, 3.0, -108.0, 108.0), (-215.0, 153.0, -153.0, 256.0),
            (-153.0, 193.0, -100.0, 256.0), (-100.0, 178.0, -52.0, 256.0), (-240.0, 256.0, -136.0, 350.0)],
    "gnd_s1": [(-103.0, 59.0, -62.0, 121.0), (-62.0, 59.0, 38.0, 100.0)],
    "gnd_s2": [(42.0, 59.0, 178.0, 121.0)],
    "gnd_o": [(182.0, 88.0, 252.0, 135.0), (252.0, 88.0, 272.0, 342.0), (182.0, 240.0, 252.0, 342.0)],
}
# TopMetal2 landings, each stacked down to its plane, where straps and ground pads meet a plane
LANDINGS = {
    "gnd": [(-172.0, 15.0, -150.0, 45.0), (-172.0, 215.0, -150.0, 245.0), (-124.0, 194.0, -116.0, 200.5)],
    "gnd_s1": [(-86.0, 104.0, -68.0, 114.0), (-6.0, 67.5, -1.0, 76.0)],
    "gnd_s2": [(72.0, 117.0, 80.0, 121.0), (108.0, 117.0, 114.0, 121.0)],
    "gnd_o": [(213.0, 88.0, 231.0, 97.0), (233.5, 300.0, 246.0, 330.0), (184.0, 245.0, 192.0, 255.0)],
}
TOP_PLATES = {}

UNIT_UM = 13.0
UNIT_PITCH_UM = 17.0
SITE_MARGIN_UM = 3.0
SITE_STRAP_UM = 8.0
SITE_TOP_UM = 2.0
SNUBBER_BAND_UM = 9.5
# The pad's decap is one MIM block behind 10 ohm, about the tank's sqrt(L/C): a bank of undamped
# units at the pad resonated with the 0.5 nH feed near 2.6 GHz (about 35 ohm at vcc), and every
# supply and bias node rang with it
PAD_DECAP = {"ohm": 10.0, "side": 66.0}

RESISTOR_MODEL = "rsil"
RESISTOR_UM = {10.0: (8.0, 10.15)}
# snubber resistors are all 1.58 um long, to fit the snubber band; at rsil's 7.0 ohm a square and
# 8.9 ohm um for its two contacts (from the 2 ohm and 10 ohm sizes), 10 ohm wants 2 um of width
SNUBBER_RESISTOR_UM = {2.0: (10.0, 1.58), 10.0: (2.0, 1.58)}

SITES = {
    "vb1": {"at": (-94.0, 212.0), "units": 2, "columns": 2, "snubber": None, "ground": "gnd", "pins": ("west", "south")},
    "vcc1": {"at": (-94.0, 180.0), "units": 2, "columns": 2, "snubber": None, "ground": "gnd", "pins": ("east", "south")},
    "vcas1": {"at": (-160.0, 60.0), "units": 0, "snubber": {"ohm": 10.0, "side": 14.0}, "ground": "gnd"},
    "vb3": {"at": (50.0, 86.0), "units": 2, "columns": 2, "snubber": None, "ground": "gnd_s2", "pins": ("west", "south")},
    "vcc2": {"at": (104.0, 86.0), "units": 2, "columns": 2, "snubber": None, "ground": "gnd_s2", "pins": ("west", "south")},
    "vcc_core": {"at": (-52.0, 62.0), "units": 2, "columns": 2, "snubber": None, "ground": "gnd_s1", "pins": ("east", "south")},
    "vcc_pad": {"at": (-238.0, 258.0), "units": 0, "snubber": PAD_DECAP, "ground": "gnd", "pins": ("east", "south")},
}

# Resistors of the supply feed: one rsil each, its ends as the nets NAME_a and NAME_b
RESISTORS = {
    "r_feed1": {"at": (-86.0, 262.0), "ohm": 10.0},
}


def site_grid(name):
    units = SITES[name]["units"]
    columns = SITES[name].get("columns") or (math.ceil(math.sqrt(units)) if units else 0)
    rows = math.ceil(units / columns) if units else 0
    return columns, rows


def resistor_size(ohm, snubber=False):
    """(width, length) in um of a feed resistor, or of a snubber's resistor."""
    table, name = (SNUBBER_RESISTOR_UM, "SNUBBER_RESISTOR_UM") if snubber else (RESISTOR_UM, "RESISTOR_UM")
    if ohm not in table:
        raise KeyError(f"no resistor size for {ohm} ohm in {name}")
    return table[ohm]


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
        width = max(width, resistor_size(site["snubber"]["ohm"], snubber=True)[0])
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
    """The top net's pin and, unless the site stands on a ground plane, the bottom net's pin, each
    at the edge that the site's "pins" names (top net north, west or east; bottom net south,
    west or east), north and south by default."""
    x1, y1, x2, y2 = site_box(name)
    top_side, bottom_side = SITES[name].get("pins", ("north", "south"))
    band, strip = site_bands(name)
    middle = (x1 + x2) / 2
    places = {"north": (middle, y2), "south": (middle, y1)}
    top = places.get(top_side) or ((x1 if top_side == "west" else x2), (strip[0] + strip[1]) / 2)
    if site_ground(name):
        return {f"{name}_top": top}
    bottom = places.get(bottom_side) or ((x1 if bottom_side == "west" else x2), (band[0] + band[1]) / 2)
    return {f"{name}_top": top, f"{name}_bot": bottom}


def site_ground(name):
    """The ground plane that a site stands on, whose net is its bottom net, or None."""
    return SITES[name].get("ground")


def site_bottom_net(name):
    return site_ground(name) or f"{name}_bot"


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


def plate_boxes(name):
    """The rectangles of a ground plane: one box, or a list of boxes that touch to form one piece."""
    value = PLATES[name]
    return [tuple(box) for box in value] if isinstance(value[0], (tuple, list)) else [tuple(value)]


def landing_boxes(name):
    """The TopMetal2 landings of a ground plane, each stacked down to the plane under it."""
    return [tuple(box) for box in LANDINGS.get(name, [])]


def top_boxes(name):
    """TopMetal2 plates of a ground net where its plane cannot go, over the core's blocks; they
    meet the plane through its landings."""
    return [tuple(box) for box in TOP_PLATES.get(name, [])]


def frame_pins():
    """Every pin of tap_frame and its place; a plane's pin is the centre of its first landing,
    or of its first box where it has none."""
    pins = dict(pad_pins())
    for name in PLATES:
        x1, y1, x2, y2 = (landing_boxes(name) or top_boxes(name) or plate_boxes(name))[0]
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
T2, T1, M5, M4, M3 = "TopMetal2", "TopMetal1", "Metal5", "Metal4", "Metal3"
STRAPS = [
    # input: the pad to C_in, b1 to the input coil, its cold end to the vb1 site, its ring to the plane
    ("rf_in", "signal", "frame.rf_in", "core.rf_in", T2, 8.0),
    ("b1", "signal", "core.b1@-91.1,131.9", "fp.l_in.s1", T2, 4.0, {"via": [(-91.1, 160.0)]}),
    ("l_in_cold", "signal", "fp.l_in.s2", "frame.vb1_top", T2, 4.0, {"via": [(-96.0, 236.5)]}),
    ("l_in_ring", "ground", "fp.l_in.g2", "frame.gnd@-120,197", T1, 2.0, {"via": [(-100.0, 197.0)]}),
    # vcas1: the snubbed site behind stage 1's own bypass, on Metal5 under the input strap
    ("vcas1", "bias", "core.vcas1", "frame.vcas1_top", M5, 1.5,
     {"via": [(-108.0, 140.67), (-108.0, 100.5), (-150.0, 100.5)]}),
    # the bases' DC bias from tap_bias to the sites that the input coil and the secondary stand on
    ("vb1_dc", "bias", "core.vb1", "frame.vb1_top", M4, 2.0,
     {"via": [(244.97, -7.0), (-146.0, -7.0), (-146.0, 50.0), (-165.0, 50.0), (-165.0, 204.5), (-100.0, 204.5), (-100.0, 236.5)]}),
    ("vb3_dc", "bias", "core.vb3", "frame.vb3_top", M4, 2.0,
     {"via": [(257.0, 34.5), (257.0, 56.0), (46.0, 56.0), (46.0, 110.5)]}),
    # stage-1 tap: the emitter strap, whose length is the stage's degeneration, the bridge to the
    # input pad ground, and the core's DC ground
    ("e1", "ground", "core.e1@-77,126.5", "frame.gnd_s1@-77,112", T2, 12.0),
    ("gs1", "ground", "frame.gnd@-110,80", "frame.gnd_s1@-101,80", M3, 38.0),
    ("gdc", "ground", "core.gnd_dc", "frame.gnd_s1@-3.5,72", T2, 3.0, {"via": [(-3.5, 64.3)]}),
    # the substrate tie: as wide as its pad and from the pad's edge, so that the core's substrate
    # capacitance resonates with it far above the band
    ("sub", "ground", "frame.sub@6.2,-10.5", "core.sub", T2, 40.0),
    ("test", "bias", "frame.test", "core.test", T2, 2.0, {"via": [(130.0, -20.0), (36.0, -20.0), (36.0, 24.5)]}),
    ("iref", "bias", "frame.iref", "core.iref", T2, 2.0, {"via": [(190.0, -10.0), (120.03, -10.0)]}),
    ("vdd_dig", "supply", "frame.vdd_dig", "core.vdd_dig", T1, 2.0, {"via": [(70.0, -1.0), (1.7, -1.0)]}),
    # primary: c1 to the transformer, its cold end to vcc_s1, and vcc_s1 on to the vcc1 site
    ("c1", "signal", "core.c1@-67,145.64", "fp.xfmr.p1", T2, 4.0, {"via": [(-46.5, 145.64), (-46.5, 148.5)]}),
    ("xfmr_p2", "signal", "fp.xfmr.p2", "core.vcc_s1@-67,169.69", T2, 4.0, {"via": [(-48.5, 157.5), (-48.5, 169.69)]}),
    ("vcc1", "supply", "core.vcc_s1@-67.5,170", "frame.vcc1_top@-67.5,193", T2, 5.0, {"via": [(-67.5, 182.0)]}),
    ("xfmr_ring", "ground", "fp.xfmr.g2", "frame.gnd@-55,181", M3, 2.0, {"via": [(-55.0, 165.5)]}),
    # secondary: s1 onto stage 2's base spine, s2 down to the vb3 site
    ("b3", "signal", "fp.xfmr.s1", "core.b3@65.9,150.84", T2, 4.0, {"via": [(65.9, 157.5)]}),
    ("xfmr_s2", "signal", "fp.xfmr.s2", "frame.vb3_top", T2, 4.0,
     {"via": [(50.0, 148.5), (50.0, 111.5)]}),
    # stage-2 tap: the strap from its spine, and the bridges to the stage-1 tap and the output ground
    ("gs2", "ground", "core.gnd_s2@70.1,124", "frame.gnd_s2@76,119", T2, 2.1, {"via": [(70.1, 119.0)]}),
    ("join", "ground", "frame.gnd_s1@34,80", "frame.gnd_s2@46,80", M3, 38.0),
    ("gs2_o", "ground", "frame.gnd_s2@176,104", "frame.gnd_o@184,104", M3, 30.0),
    # output: c2 to the shunt coil, its cold end to the vcc2 site, which vcc_s2 also reaches; out
    # to the series coil, on to the detector's input and from there to the rf_out pad
    ("c2", "signal", "core.c2@81,164", "fp.l_c2.s1", T2, 4.0, {"via": [(88.0, 164.0), (88.0, 155.5), (103.5, 155.5)]}),
    ("l_c2_cold", "signal", "fp.l_c2.s2", "frame.vcc2_top", T2, 6.0, {"via": [(102.0, 145.5), (102.0, 110.5)]}),
    ("l_c2_ring", "ground", "fp.l_c2.g2", "frame.gnd_s2@111,119", T2, 3.0, {"via": [(107.5, 124.0), (111.0, 124.0)]}),
    ("vcc_s2", "supply", "core.vcc_s2@81.83,181", "frame.vcc2_top@140,110.5", T1, 4.0,
     {"via": [(166.0, 181.0), (166.0, 110.5)]}),
    ("out", "signal", "core.out@68.05,176.2", "fp.l_out.s1", T2, 4.0, {"via": [(68.05, 180.0), (75.5, 180.0)]}),
    ("det_in", "signal", "fp.l_out.s2", "core.det_in@171.91,183.53", T2, 8.0, {"via": [(84.5, 183.53)]}),
    ("rf_out", "signal", "core.det_in@171.91,183.53", "frame.rf_out", T2, 8.0, {"via": [(171.91, 215.0)]}),
    ("l_out_ring", "ground", "fp.l_out.g2", "frame.gnd_o@188,250", T1, 2.0,
     {"via": [(92.5, 186.0), (130.0, 186.0), (130.0, 250.0)]}),
    # supply: the pad to its decap, the damped feed of stage 1, the feed of stage 2 and the core's
    ("vcc_pad", "supply", "frame.vcc", "frame.vcc_pad_top", T2, 10.0, {"via": [(-110.0, 341.0)]}),
    ("feed1_in", "supply", "frame.vcc_pad_top", "frame.r_feed1_a", T1, 4.0, {"via": [(-134.0, 341.0), (-134.0, 274.0)]}),
    ("feed1_out", "supply", "frame.r_feed1_b", "frame.vcc1_top", T1, 4.0, {"via": [(-54.0, 274.0), (-54.0, 204.5)]}),
    ("vfeed2", "supply", "frame.vcc_pad_top", "core.vfeed2@54.27,178.12", T1, 4.0,
     {"via": [(-138.0, 352.0), (10.0, 352.0), (10.0, 207.0), (38.5, 207.0), (38.5, 186.0), (54.27, 186.0)]}),
    ("vcc_core", "supply", "frame.vcc_pad_top", "frame.vcc_core_top", T1, 4.0,
     {"via": [(-138.0, 358.0), (-245.0, 358.0), (-245.0, -4.0), (-14.0, -4.0), (-14.0, 86.5)]}),
    ("vcc_core_site", "supply", "core.vcc", "frame.vcc_core_top", M5, 3.0, {"via": [(1.7, 86.5)]}),
]
