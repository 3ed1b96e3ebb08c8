# tap_frame layout: the pads, ground plates, decap sites and feed resistors of layout/plan.py
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -n sg13g2 -zz -r layout/tap_frame.py -rd out=build/layout
import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame  # noqa: E402
import plan  # noqa: E402

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_TEXT = (134, 25)
# cut layer above each metal: (name, side, space)
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22), "Metal2": ("Via2", 0.19, 0.22), "Metal3": ("Via3", 0.19, 0.22),
    "Metal4": ("Via4", 0.19, 0.22), "Metal5": ("TopVia1", 0.42, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.06),
}
# Vn.b1: the space of Via1 to Via4 in an array of more than 3 rows and 3 columns, in one direction
ARRAY_SPACE_UM = {"Metal1": 0.29, "Metal2": 0.29, "Metal3": 0.29, "Metal4": 0.29}
GRID = 0.005

# The probepad type draws no dfpad, and the kit's deck then wants slits in its 40 um of
# TopMetal2 (Slt.c.TM2). The bondpad type is the same pad with dfpad, which the pad rules check.
BONDPAD = {"shape": "square", "padType": "bondpad", "stack": "t", "topMetal": "TM2", "bottomMetal": "TM1"}
# TopMetal2 over a column of units: their TopVia2 arrays and 0.55 um around, 5.2 um apart (TM2.bR)
FINGER_UM = 11.8


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    """A length in um as database units of 1 nm, on the 5 nm grid."""
    return int(round(snap(value) * 1000))


def region_of(boxes):
    region = pya.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    return region.merged()


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tap_frame")
        self.made = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, metal, x1, y1, x2, y2):
        """An array of the cuts above a metal, centred in the box and as many as fit. An array of
        Via1 to Via4 more than 3 by 3 keeps the wider space of Vn.b1 along x."""
        layer, side, space = CUTS[metal]
        pitch_y = side + space
        up = int(math.floor((y2 - y1 + space) / pitch_y + 1e-9))
        across = int(math.floor((x2 - x1 + space) / pitch_y + 1e-9))
        space_x = space
        if metal in ARRAY_SPACE_UM and across > 3 and up > 3:
            space_x = ARRAY_SPACE_UM[metal]
            across = int(math.floor((x2 - x1 + space_x) / (side + space_x) + 1e-9))
        pitch_x = side + space_x
        if across < 1 or up < 1:
            raise SystemExit(f"tap_frame: no {layer} fits in ({x1:g}, {y1:g}, {x2:g}, {y2:g})")
        left = snap(x1 + (x2 - x1 - (across * pitch_x - space_x)) / 2)
        bottom = snap(y1 + (y2 - y1 - (up * pitch_y - space)) / 2)
        for i in range(across):
            for j in range(up):
                x, y = snap(left + i * pitch_x), snap(bottom + j * pitch_y)
                self.rect(layer, x, y, x + side, y + side)

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def cuts_in(self, metal, region, inset):
        """The cuts above a metal on a grid, each wholly inside the region shrunk by inset."""
        layer, side, space = CUTS[metal]
        space_x = ARRAY_SPACE_UM.get(metal, space)
        box = region.bbox()
        grid = pya.Region()
        pitch_x, pitch_y = um(side + space_x), um(side + space)
        x = box.left
        while x < box.right:
            y = box.bottom
            while y < box.top:
                grid.insert(pya.Box(x, y, x + um(side), y + um(side)))
                y += pitch_y
            x += pitch_x
        self.region(layer, grid.inside(region.sized(-um(inset))))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, pcell, parameters):
        """The kit's PCell as a plain cell of its own; each is made alone in a scratch layout."""
        if name not in self.made:
            scratch = pya.Layout()
            scratch.dbu = self.layout.dbu
            holder = scratch.create_cell(name)
            made = scratch.create_cell(pcell, "SG13_dev", parameters)
            if made is None:
                raise SystemExit(f"tap_frame: SG13_dev has no PCell {pcell}")
            holder.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
            holder.flatten(True)
            if holder.bbox().empty():
                raise SystemExit(f"tap_frame: {pcell} {parameters} drew nothing")
            cell = self.layout.create_cell(name)
            cell.copy_tree(holder)
            self.made[name] = cell
        return self.made[name]

    def place(self, cell, x, y, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer, trans):
        """Merged boxes of one layer of a placed cell, in um, west to east then south to north."""
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(((b.left, b.bottom, b.right, b.top) for b in boxes), key=lambda b: (b[0], b[1]))


def resistor_cell(drawing, ohm, snubber=False):
    width, length = plan.resistor_size(ohm, snubber)
    model = plan.RESISTOR_MODEL
    name = f"{model}_w{width:g}_l{length:g}".replace(".", "p")
    parameters = {"w": f"{width:g}u", "l": f"{length:g}u"}
    if model == "rppd":
        parameters["b"] = "0"
    return drawing.pcell(name, model, parameters), width, length


def cmim_cell(drawing, side):
    name = f"cmim_{side:g}".replace(".", "p")
    return drawing.pcell(name, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})


def strap_bar(drawing, bar, strip, cuts, horizontal):
    """Via1 to Via4 along a resistor's contact bar, under Metal2 to Metal4 strips."""
    x1, y1, x2, y2 = bar
    if horizontal:
        drawing.cuts("Metal1", x1 + 0.1, y1, x2 - 0.1, y2)
    else:
        drawing.cuts("Metal1", x1, y1 + 0.1, x2, y2 - 0.1)
    for metal in ("Metal2", "Metal3", "Metal4"):
        drawing.rect(metal, *strip)
        drawing.cuts(metal, *cuts)


def draw_pads(drawing):
    for name, (x, y) in plan.PADS.items():
        size = f"{plan.PAD_UM:g}u"
        cell = drawing.pcell(f"pad_{plan.PAD_UM:g}".replace(".", "p"), "bondpad", {**BONDPAD, "diameter": size})
        drawing.place(cell, x, y)


def draw_tie(drawing):
    """One ptap1 east of the sub pad, brought up to the pad's TopMetal1 ring."""
    x1, y1, x2, y2 = frame.tie_box()
    side = f"{frame.TIE_UM:g}u"
    cell = drawing.pcell(f"ptap1_{frame.TIE_UM:g}".replace(".", "p"), "ptap1", {"w": side, "l": side})
    drawing.place(cell, x1, y1)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    drawing.cuts("Metal1", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    for metal in ("Metal2", "Metal3", "Metal4"):
        drawing.rect(metal, cx - 0.7, cy - 0.7, cx + 0.7, cy + 0.7)
        drawing.cuts(metal, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    drawing.rect("Metal5", cx - 0.7, cy - 0.7, cx + 0.7, cy + 0.7)
    drawing.cuts("Metal5", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    pad_east = plan.pad_box("sub")[2]
    drawing.rect("TopMetal1", pad_east - 1.0, cy - 1.25, x2 + 0.5, cy + 1.25)


# A plane wider than 30 um both ways needs slits (Slt.c). Its slits lie in rows of SLIT_UM,
# SLIT_PITCH_UM apart, each SLIT_LENGTH_UM long with SLIT_GAP_UM of metal between, every other row
# set half a pitch along, on one grid for the whole frame; so every 30 um square of the plane
# meets a slit, and the plane stays one piece. They are cut only where the plane is over 30 um
# wide both ways. Metal3 that leaves a ground pad runs at least PAD_EXIT_UM (Pad.fR), and a
# landing's stack needs whole metal, so no slit comes near either. Where those bounds cut a slit
# short across, that part is left out: a sliver of a slit is a space between wide metal, which
# needs 0.6 um over a run of more than 10 um (Mn.f), and it would do nothing for the plane's width.
SLIT_UM = 3.0
SLIT_PITCH_UM = 25.0
SLIT_LENGTH_UM = 18.0
SLIT_GAP_UM = SLIT_PITCH_UM - SLIT_LENGTH_UM
SLOT_FREE_UM = 30.0


def slits(box):
    """The slit pattern over a box (x1, y1, x2, y2), as a region."""
    x1, y1, x2, y2 = box
    found = []
    row = math.floor(y1 / SLIT_PITCH_UM)
    while row * SLIT_PITCH_UM < y2:
        shift = SLIT_PITCH_UM / 2 if row % 2 else 0.0
        column = math.floor((x1 - shift) / SLIT_PITCH_UM) - 1
        while column * SLIT_PITCH_UM + shift < x2:
            left = column * SLIT_PITCH_UM + shift
            bottom = row * SLIT_PITCH_UM + SLIT_PITCH_UM / 2
            found.append((left, bottom, left + SLIT_LENGTH_UM, bottom + SLIT_UM))
            column += 1
        row += 1
    return region_of(found)


def opened(region, half):
    """The part of a region that a square of side 2 * half (um) can sweep."""
    return region.sized(-um(half)).sized(um(half)) & region


def wide_part(region):
    """The part of a region that is over SLOT_FREE_UM wide in every direction."""
    return opened(region, SLOT_FREE_UM / 2)


def slitted(region, keep=None):
    """A region with the slits cut where it is wide, sparing the region keep."""
    box = region.bbox()
    cut = slits((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)) & wide_part(region)
    if keep is not None:
        cut = cut - keep
    # an opening just under half a slit takes off each part of a cut less than a slit across
    return region - opened(cut, SLIT_UM / 2 - GRID)


def plane_cutouts(name):
    """Where the plane of a net is left out: under the snubber resistor of each site on it."""
    boxes = []
    for site in plan.SITES:
        if plan.site_ground(site) == name and plan.SITES[site]["snubber"]:
            x1, y1, x2, y2 = plan.site_box(site)
            ceiling = plan.site_bands(site)[1][1] - plan.SNUBBER_BAND_UM
            boxes.append((x1 - 1.0, ceiling + 3.0, x2 + 1.0, y2 + 1.0))
    return region_of(boxes)


def plane_metal(name):
    """The Metal3 of a net's plane as drawn: its boxes less the cutouts, with its slits."""
    return slitted(region_of(plan.plate_boxes(name)) - plane_cutouts(name), plane_keep(name))


def plane_keep(name):
    """Where the plane of a net has no slit: its ground pads and their exits, and its landings."""
    grow = frame.PAD_EXIT_UM + 1.0
    boxes = [(x1 - grow, y1 - grow, x2 + grow, y2 + grow)
             for x1, y1, x2, y2 in (plan.pad_box(pad) for pad, net in plan.PAD_NET.items() if net == name)]
    boxes += [(x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0) for x1, y1, x2, y2 in plan.landing_boxes(name)]
    return region_of(boxes)


# a landing's stack keeps this far from the ground pad that its TopMetal2 meets
STACK_GAP_UM = 2.5


def stack_down(drawing, x1, y1, x2, y2, low="Metal3"):
    """Metal from TopMetal2 down to a low metal over one box, with every cut level filled."""
    order = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for metal in order[order.index(low):]:
        drawing.rect(metal, x1, y1, x2, y2)
    for metal in order[order.index(low):-1]:
        inset = 0.5 if metal in ("Metal5", "TopMetal1") else 0.3
        drawing.cuts(metal, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def draw_plates(drawing):
    """Each ground plane on Metal3, and its TopMetal2 landings stacked down to it; a landing that
    meets a ground pad stops short of it, and the pad's TopMetal2 reaches it."""
    for name in plan.PLATES:
        pads = [plan.pad_box(pad) for pad, net in plan.PAD_NET.items() if net == name]
        drawing.region("Metal3", plane_metal(name))
        if plan.top_boxes(name):
            drawing.region("TopMetal2", slitted(region_of(plan.top_boxes(name))))
        for box in plan.landing_boxes(name):
            drawing.rect("TopMetal2", *box)
            x1, y1, x2, y2 = box
            for pad in pads:
                if frame.gap(box, pad) < 0:
                    # the stack sits beyond the pad's edge on the side where the landing reaches
                    # furthest, clear of the pad's TopMetal1 and TopVia2 (TM1.b, TV2.b)
                    beyond = {"west": pad[0] - x1, "east": x2 - pad[2], "south": pad[1] - y1, "north": y2 - pad[3]}
                    side = max(beyond, key=beyond.get)
                    if side == "west":
                        x2 = min(x2, pad[0] - STACK_GAP_UM)
                    elif side == "east":
                        x1 = max(x1, pad[2] + STACK_GAP_UM)
                    elif side == "south":
                        y2 = min(y2, pad[1] - STACK_GAP_UM)
                    else:
                        y1 = max(y1, pad[3] + STACK_GAP_UM)
            if x2 - x1 > 3.0 and y2 - y1 > 3.0:
                stack_down(drawing, x1, y1, x2, y2)


def draw_site(drawing, name):
    """Units and snubber cap on one Metal5 bottom plate, strapped up to a TopMetal2 band at the
    south; the unit top plates under TopMetal2 that reaches the north edge, and the snubber's
    resistor across the top between that metal and the snubber cap's top plate."""
    site = plan.SITES[name]
    x1, y1, x2, y2 = plan.site_box(name)
    margin = plan.SITE_MARGIN_UM
    left, bottom, right = x1 + margin, y1 + margin, x2 - margin
    middle = (x1 + x2) / 2
    columns, rows = plan.site_grid(name)
    caps_width, caps_height = plan.site_caps(name)
    pitch = plan.UNIT_PITCH_UM
    gap = pitch - plan.UNIT_UM
    floor = bottom + plan.SITE_STRAP_UM
    ceiling = floor + caps_height

    # bottom plates: the units' block, the snubber cap's own plate and the strip below both
    units_width = columns * pitch - gap if columns else 0.0
    units_height = rows * pitch - gap if rows else 0.0
    if columns:
        drawing.rect("Metal5", left - 0.6, bottom + 1.8, left + units_width + 0.6, floor + units_height + 0.6)
    drawing.rect("Metal5", left - 0.6, bottom + 1.8, left + caps_width + 0.6, floor)
    top_side, bottom_side = site.get("pins", ("north", "south"))
    if plan.site_ground(name):
        # the bottom plates go straight down to the ground plane under the site
        # the strip and the units' block overlap, so each stack takes its own part: the block,
        # and the strip beyond it under the snubber cap
        if columns:
            plates = [(left - 0.6, bottom + 1.8, left + units_width + 0.6, floor + units_height + 0.6)]
            if caps_width > units_width + 2.0:
                plates.append((left + units_width + 1.2, bottom + 1.8, left + caps_width + 0.6, floor))
        else:
            plates = [(left - 0.6, bottom + 1.8, left + caps_width + 0.6, floor)]
        # through Metal4 slit as the plane is, with Via4 wherever there is Metal4 and Via3 wherever
        # the plane is under it
        plane = plane_metal(plan.site_ground(name))
        for plate in plates:
            metal4 = slitted(region_of([plate]))
            drawing.region("Metal4", metal4)
            drawing.cuts_in("Metal4", metal4, 0.1)
            drawing.cuts_in("Metal3", metal4 & plane, 0.1)
    else:
        drawing.cuts("Metal5", left + 0.5, bottom + 1.9, left + caps_width - 0.5, bottom + 2.32)
        drawing.rect("TopMetal1", left, bottom, right, bottom + 3.0)
        drawing.cuts("TopMetal1", left + 0.5, bottom + 0.5, right - 0.5, bottom + 1.4)
        drawing.rect("TopMetal2", left, bottom, right, bottom + 3.0)
        if bottom_side == "south":
            drawing.rect("TopMetal2", middle - 2.0, y1, middle + 2.0, bottom + 3.0)
        else:
            edge, inner = (x1, left) if bottom_side == "west" else (right, x2)
            drawing.rect("TopMetal2", edge, bottom, inner, bottom + 3.0)

    # units; TopMetal2 fingers over the columns, joined by a strip across the top, keep every
    # plate under 30 um so that it needs no slits (Slt.c)
    unit = cmim_cell(drawing, plan.UNIT_UM)
    for index in range(site["units"]):
        column, row = index % columns, index // columns
        trans = drawing.place(unit, left + column * pitch, floor + row * pitch)
        for plate in drawing.shapes_of(unit, "TopMetal1", trans):
            drawing.cuts("TopMetal1", plate[0] + 0.5, plate[1] + 0.5, plate[2] - 0.5, plate[3] - 0.5)
    if site["snubber"]:
        strip = (ceiling + plan.SNUBBER_BAND_UM - 3.0, ceiling + plan.SNUBBER_BAND_UM)
    else:
        strip = (ceiling - 1.0, ceiling + plan.SITE_TOP_UM)
    for column in range(columns):
        centre = left + column * pitch + plan.UNIT_UM / 2
        drawing.rect("TopMetal2", centre - FINGER_UM / 2, floor, centre + FINGER_UM / 2, strip[1])
    drawing.rect("TopMetal2", left, strip[0], right, strip[1])
    if top_side == "north":
        drawing.rect("TopMetal2", middle - 2.0, strip[1] - 1.0, middle + 2.0, y2)
    else:
        edge, inner = (x1, left) if top_side == "west" else (right, x2)
        drawing.rect("TopMetal2", edge, strip[0], inner, strip[1])
    if not site["snubber"]:
        return

    # snubber cap, its top plate carried north to the resistor
    side = site["snubber"]["side"]
    cap_left = left + (columns * pitch if columns else 0.0)
    cap = cmim_cell(drawing, side)
    trans = drawing.place(cap, cap_left, floor)
    if columns:
        drawing.rect("Metal5", left + units_width, bottom + 1.8, cap_left, floor + side + 0.6)
    plate = drawing.shapes_of(cap, "TopMetal1", trans)[0]
    drawing.rect("TopMetal1", plate[0], plate[3] - 1.0, plate[2], ceiling + 2.5)
    drawing.rect("TopMetal1", left, ceiling + 2.0, right, ceiling + 4.0)

    # resistor: its south bar on the snubber node, its north bar on the top net
    resistor, width, _ = resistor_cell(drawing, site["snubber"]["ohm"], snubber=True)
    trans = drawing.place(resistor, middle - width / 2, ceiling + 4.4)
    south, north = sorted(drawing.shapes_of(resistor, "Metal1", trans), key=lambda b: b[1])
    start, end = south[0], south[2]
    centre = (south[1] + south[3]) / 2
    strap_bar(drawing, south, (start, centre - 0.2, end, centre + 0.2),
              (start + 0.1, south[1], end - 0.1, south[3]), True)
    drawing.rect("Metal5", start, ceiling + 1.4, end, centre + 0.2)
    drawing.cuts("Metal5", start + 0.5, ceiling + 2.6, end - 0.5, ceiling + 3.02)
    centre = (north[1] + north[3]) / 2
    strap_bar(drawing, north, (start, centre - 0.2, end, centre + 0.2),
              (start + 0.1, north[1], end - 0.1, north[3]), True)
    drawing.rect("Metal5", start, centre - 0.2, end, ceiling + 7.4)
    drawing.cuts("Metal5", start + 0.5, ceiling + 6.8, end - 0.5, ceiling + 7.22)
    drawing.rect("TopMetal1", left, ceiling + 5.7, right, ceiling + 9.0)
    drawing.cuts("TopMetal1", left + 0.5, ceiling + 7.6, right - 0.5, ceiling + 8.5)


def draw_resistor(drawing, name):
    """The resistor across the box, its bars running north and south, each strapped up to a
    TopMetal2 strip that reaches its own edge of the box."""
    x1, y1, x2, y2 = plan.resistor_box(name)
    resistor, width, length = resistor_cell(drawing, plan.RESISTORS[name]["ohm"])
    if width + 2.0 > y2 - y1:
        raise SystemExit(f"tap_frame: a {width:g} um resistor does not fit the {y2 - y1:g} um box of {name}")
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    # R270 turns the PCell's bars, south and north, to west and east
    trans = drawing.place(resistor, xc - length / 2, yc + width / 2, 270)
    west, east = drawing.shapes_of(resistor, "Metal1", trans)
    low, high = yc - width / 2, yc + width / 2
    for bar, outward in ((west, -1), (east, 1)):
        centre = (bar[0] + bar[2]) / 2
        strap_bar(drawing, bar, (centre - 0.2, low, centre + 0.2, high), (bar[0], low + 0.3, bar[2], high - 0.3), False)
        # outward from the bar's outer edge: Metal5 with TopVia1, TopMetal1 with TopVia2, then
        # TopMetal2 out to the box's edge
        rim = bar[2] if outward > 0 else bar[0]
        x_a, x_b = sorted((centre - 0.2 * outward, rim + 3.0 * outward))
        drawing.rect("Metal5", x_a, low, x_b, high)
        x_a, x_b = sorted((rim + 1.2 * outward, rim + 2.2 * outward))
        drawing.cuts("Metal5", x_a, low + 0.5, x_b, high - 0.5)
        x_a, x_b = sorted((rim + 0.7 * outward, rim + 5.5 * outward))
        drawing.rect("TopMetal1", x_a, low, x_b, high)
        x_a, x_b = sorted((rim + 3.4 * outward, rim + 4.8 * outward))
        drawing.cuts("TopMetal1", x_a, low + 0.5, x_b, high - 0.5)
        edge = x1 if outward < 0 else x2
        if abs(edge - rim) < 5.5:
            raise SystemExit(f"tap_frame: the box of {name} leaves no room for its straps")
        x_a, x_b = sorted((rim + 2.9 * outward, edge))
        drawing.rect("TopMetal2", x_a, low, x_b, high)


def main():
    out = Path(globals().get("out", "build/layout"))
    out.mkdir(parents=True, exist_ok=True)
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("tap_frame: KLayout has no SG13_dev library (KLAYOUT_PATH, technology sg13g2)")
    for conflict in frame.conflicts():
        print(f"tap_frame: warning: plan.py: {conflict}", file=sys.stderr)

    drawing = Drawing()
    draw_pads(drawing)
    draw_tie(drawing)
    draw_plates(drawing)
    for name in plan.SITES:
        draw_site(drawing, name)
    for name in plan.RESISTORS:
        draw_resistor(drawing, name)
    for net, (x, y) in plan.frame_pins().items():
        drawing.label(net, x, y)

    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(out / "tap_frame.gds"), options)
    print(f"tap_frame: {len(frame.devices())} devices, {len(plan.frame_pins())} pins")


try:
    main()
except SystemExit as error:
    print(error, file=sys.stderr)
    sys.exit(1)
