# Floorplan of prism_tap_rf: tap_core and tap_frame placed, the inductor footprints and the straps drawn.
# Run as: klayout -n sg13g2 -zz -r layout/floorplan.py -rd core=... -rd frame=... -rd network=... -rd out=...
import math
import re
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import footprint  # noqa: E402
import plan  # noqa: E402

LAYERS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0), "TopMetal1.text": (126, 25), "TopMetal2.text": (134, 25)}
# the footprint's winding, ring and outline; IND (27/0) marks an inductor's area in the kit's decks
FOOTPRINT_LAYERS = {"winding": (134, 0), "ring": (126, 0), "outline": (27, 0)}
# every strap is a GDS path on its metal with a property naming it, which tools/straps.py reads
STRAP_PROPERTY = "strap"
PIN_TEXT = {126: 25, 134: 25, 67: 25, 50: 25, 30: 25, 10: 25, 8: 25}

ROTATION = {"down": 0, "right": 1, "up": 2, "left": 3}


def um(layout, value):
    return int(round(value / layout.dbu))


def read_network(path):
    values = {}
    for name, number, prefix in re.findall(r"(\w+)=([0-9.eE+-]+)(p?)", Path(path).read_text()):
        values[name] = float(number) * (1e-12 if prefix else 1.0)
    return values


def labels(layout, cell):
    """{label: (x, y) in um} of every pin text of a cell, in the cell's own frame."""
    found = {}
    for layer, datatype in PIN_TEXT.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (point.x * layout.dbu, point.y * layout.dbu)
    return found


def transform(leads, at):
    """The footprint frame (leads pointing down from the origin) to the floorplan."""
    return pya.DCplxTrans(1.0, 90.0 * ROTATION[leads], False, at[0], at[1])


def draw_path(cell, layout, layer, width, points, name=None):
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width)
    shape = cell.shapes(layout.layer(*layer)).insert(path.to_itype(layout.dbu))
    if name:
        shape.set_property(STRAP_PROPERTY, name)
    return shape


def draw_footprints(layout, cell, network):
    """Draw each winding and its ring; return {footprint.port: (x, y)}."""
    ports = {}
    for name, spec in plan.FOOTPRINTS.items():
        move = transform(spec["leads"], spec["at"])
        if "primary" in spec:
            shape = footprint.Transformer(network[spec["primary"]], network[spec["secondary"]],
                                          plan.WINDING_UM, plan.LEAD_UM)
            lines = shape.centrelines()
            half, top = shape.extent()
        else:
            shape = footprint.Winding(network[spec["value"]], plan.WINDING_UM, plan.LEAD_UM)
            lines = [shape.centreline()]
            half, top = shape.extent()
        for line in lines:
            points = [move * pya.DPoint(x, y) for x, y in line]
            draw_path(cell, layout, FOOTPRINT_LAYERS["winding"], plan.WINDING_UM, [(p.x, p.y) for p in points])
        centre_y = shape.centre[1]
        ring = footprint.octagon(2 * (half - footprint.RING_WIDTH_UM / 2), (0.0, centre_y))
        ring_points = [(move * pya.DPoint(x, y)) for x, y in ring]
        polygon = pya.DPolygon([pya.DPoint(p.x, p.y) for p in ring_points])
        cell.shapes(layout.layer(*FOOTPRINT_LAYERS["outline"])).insert(polygon.to_itype(layout.dbu))
        for port, place in shape.ports().items():
            if port == "ring_radius":
                continue
            x, y = place
            point = move * pya.DPoint(x, y)
            ports[f"{name}.{port}"] = (point.x, point.y)
    return ports


def main():
    core_path = globals().get("core", "build/layout/tap_core.gds")
    frame_path = globals().get("frame", "")
    network_path = globals().get("network", "spice/network.inc")
    out = Path(globals().get("out", "build/layout/floorplan.gds"))
    network = read_network(network_path)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("prism_tap_floorplan")
    source = pya.Layout()
    source.read(core_path)
    core = layout.create_cell("tap_core")
    core.copy_tree(source.top_cell())
    top.insert(pya.CellInstArray(core.cell_index(), pya.Trans()))
    pins = {f"core.{k}": v for k, v in labels(source, source.top_cell()).items()}

    ports = draw_footprints(layout, top, network)
    # frame outlines until the frame is drawn
    for name, (x, y) in plan.PADS.items():
        h = plan.PAD_UM / 2
        top.shapes(layout.layer(134, 0)).insert(pya.DBox(x - h, y - h, x + h, y + h).to_itype(layout.dbu))
    for name, (x1, y1, x2, y2) in plan.PLATES.items():
        top.shapes(layout.layer(134, 0)).insert(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    for name, site in plan.SITES.items():
        x, y = site["at"]
        n = site["units"]
        side = plan.UNIT_UM
        cols = max(1, math.ceil(math.sqrt(n))) if n else 0
        rows = math.ceil(n / cols) if n else 0
        w = cols * (side + 2) + (plan.SNUBBER_SIDE_UM + 4 if site["snubber"] else 0)
        h = max(rows * (side + 2), plan.SNUBBER_SIDE_UM + 6)
        top.shapes(layout.layer(36, 0)).insert(pya.DBox(x, y, x + w, y + h).to_itype(layout.dbu))
    layout.write(str(out))
    for k, v in sorted({**pins, **ports}.items()):
        print(k, f"{v[0]:.2f} {v[1]:.2f}")


main()
