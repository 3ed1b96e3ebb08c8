# Floorplan of prism_tap_rf: tap_core and tap_frame placed, the inductor footprints and the straps drawn.
# Run as: klayout -n sg13g2 -zz -r layout/floorplan.py -rd core=CORE.gds -rd frame=FRAME.gds
#         -rd network=spice/network.inc -rd out=build/layout/floorplan.gds
import re
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import footprint  # noqa: E402
import frame as frame_plan  # noqa: E402
import plan  # noqa: E402
import router  # noqa: E402

METALS = {"Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
FRAME_METALS = {"Metal1": (8, 0), "Metal2": (10, 0), **METALS}
# The footprint's winding on TopMetal2 and its shield and return ring on TopMetal1, inside an
# outline on IND (27/0), the layer that marks an inductor's area in the kit's decks
WINDING_LAYER = (134, 0)
RING_LAYER = (126, 0)
OUTLINE_LAYER = (27, 0)
# labels of the footprints' ports and of the straps' names, for the picture
NOTE_LAYER = (63, 0)
PLANE_NOTE_LAYER = (63, 1)
PIN_TEXTS = [(126, 25), (134, 25), (67, 25), (50, 25), (30, 25), (10, 25), (8, 25)]

# property keys of a strap's path (name, kind and the two nets), which tools/straps.py reads back
STRAP_KEYS = (1, 2, 3, 4)

ROTATION = {"down": 0, "right": 1, "up": 2, "left": 3}


class FloorplanError(Exception):
    pass


def read_network(path):
    values = {}
    for name, number, prefix in re.findall(r"(\w+)=([0-9.eE+-]+)(p?)", Path(path).read_text()):
        values[name] = float(number) * (1e-12 if prefix else 1.0)
    return values


def pin_labels(layout, cell):
    """{label: (x, y) in um} of every pin text of a cell in its own frame."""
    found = {}
    for layer, datatype in PIN_TEXTS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (point.x * layout.dbu, point.y * layout.dbu)
    return found


def placement(spec):
    """The footprint's own frame (leads pointing down from the origin) into the floorplan."""
    mirror = pya.DCplxTrans(1.0, 180.0, True, 0.0, 0.0) if spec.get("mirror") else pya.DCplxTrans()
    turn = pya.DCplxTrans(1.0, 90.0 * ROTATION[spec["leads"]], False, *spec["at"])
    return turn * mirror


def insert_path(cell, layout, layer, width, points):
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width)
    return cell.shapes(layout.layer(*layer)).insert(path.to_itype(layout.dbu))


def draw_footprints(layout, cell, network):
    """Each winding, its ring and its outline; returns {FOOTPRINT.PORT: (x, y)} and the outlines."""
    ports, outlines = {}, {}
    for name, spec in plan.FOOTPRINTS.items():
        move = placement(spec)
        if "primary" in spec:
            kind = footprint.transformer_kind(spec)
            shape = kind(network[spec["primary"]], network[spec["secondary"]], plan.WINDING_UM, plan.LEAD_UM)
            lines = shape.centrelines()
        else:
            shape = footprint.Winding(network[spec["value"]], plan.WINDING_UM, plan.LEAD_UM)
            lines = [shape.centreline()]
        for line in lines:
            insert_path(cell, layout, WINDING_LAYER, plan.WINDING_UM,
                        [((move * pya.DPoint(x, y)).x, (move * pya.DPoint(x, y)).y) for x, y in line])

        # ring round the winding, open where the leads leave; an opposed transformer's is in two halves
        ring = shape.ring() if "primary" in spec else shape.ring(*(x for x, _ in (shape.ports()["s1"], shape.ports()["s2"])))
        for piece in (ring if isinstance(ring[0], list) else [ring]):
            insert_path(cell, layout, RING_LAYER, footprint.RING_WIDTH_UM,
                        [((move * pya.DPoint(x, y)).x, (move * pya.DPoint(x, y)).y) for x, y in piece])
        half, top = shape.extent()
        centre = shape.centre
        gap = shape.ports()
        outline = pya.DPolygon([move * pya.DPoint(x, y) for x, y in footprint.octagon(2 * half, centre)])
        cell.shapes(layout.layer(*OUTLINE_LAYER)).insert(outline.to_itype(layout.dbu))
        outlines[name] = outline
        for port, place in gap.items():
            point = move * pya.DPoint(*place)
            ports[f"{name}.{port}"] = (point.x, point.y)
            cell.shapes(layout.layer(*NOTE_LAYER)).insert(pya.DText(f"{name}.{port}", pya.DTrans(point)).to_itype(layout.dbu))
    return ports, outlines


def resolve(reference, core_pins, frame_pins, ports):
    """(netlist node, place) of a strap end: its pin (x, y), or for a ground plate named
    without a point the plate's box (x1, y1, x2, y2), which the strap may end anywhere in."""
    place = None
    if "@" in reference:
        reference, at = reference.split("@")
        place = tuple(float(v) for v in at.split(","))
    kind, _, rest = reference.partition(".")
    if kind == "core":
        table, node = core_pins, f"core_{rest}"
    elif kind == "frame":
        table, node = frame_pins, rest
    elif kind == "fp":
        table, node = ports, rest.replace(".", "_")
    else:
        raise FloorplanError(f"strap end '{reference}' is not core., frame. or fp.")
    if rest not in table:
        raise FloorplanError(f"strap end '{reference}': no such pin or port")
    if place is None and kind == "frame" and rest in plan.PLATES:
        place = (plan.landing_boxes(rest) or plan.top_boxes(rest) or plan.plate_boxes(rest))[0]
    return node, place or table[rest]


def router_for(layout, core_cell, outlines):
    """The maze router with the core's metal and the footprints as obstacles on every metal, and
    the frame's pieces: a pad or plate is open to its own net, a site or resistor only at its pins."""
    dbu = layout.dbu
    keep_out = pya.Region()
    for outline in outlines.values():
        keep_out.insert(outline.to_itype(dbu))
    static = {}
    for metal, layer in METALS.items():
        static[metal] = pya.Region(core_cell.begin_shapes_rec(layout.layer(*layer))).merged() + keep_out
    pieces = []
    for name in plan.PADS:
        net = plan.PAD_NET.get(name, name)
        pieces.append((net, pya.Region(pya.DBox(*plan.pad_box(name)).to_itype(dbu))))
    # the ground planes lie on Metal3, under every strap; their landings reach TopMetal2
    for name in plan.PLATES:
        for box in plan.landing_boxes(name) + plan.top_boxes(name):
            pieces.append((name, pya.Region(pya.DBox(*box).to_itype(dbu))))
    for box in [plan.site_box(name) for name in plan.SITES] + [plan.resistor_box(name) for name in plan.RESISTORS]:
        pieces.append((None, pya.Region(pya.DBox(*box).to_itype(dbu))))
    boxes = [shape.bbox() for _, shape in pieces] + [core_cell.bbox()] + [o.to_itype(dbu).bbox() for o in outlines.values()]
    x1 = min(b.left for b in boxes) * dbu - 40
    y1 = min(b.bottom for b in boxes) * dbu - 40
    x2 = max(b.right for b in boxes) * dbu + 40
    y2 = max(b.top for b in boxes) * dbu + 40
    return router.Router(dbu, (x1, y1, x2, y2), static, pieces)


def draw_straps(layout, cell, core_pins, frame_pins, ports, core_cell, outlines):
    """Each strap of the plan, routed where it lists no waypoints, drawn with its two nets."""
    listed = []
    for entry in plan.STRAPS:
        name, kind, start, end, metals, width = entry[:6]
        hints = entry[6] if len(entry) > 6 else {}
        if isinstance(hints, list):
            hints = {"lead": hints}
        hints = {"lead": hints.get("lead", []), "via": hints.get("via", [])}
        node_a, point_a = resolve(start, core_pins, frame_pins, ports)
        node_b, point_b = resolve(end, core_pins, frame_pins, ports)
        if len(point_a) == 4:
            if len(point_b) == 2:
                node_a, point_a, node_b, point_b = node_b, point_b, node_a, point_a
            else:
                point_a = nearest_inside(point_a, point_b, width)
        listed.append((name, kind, node_a, point_a, node_b, point_b,
                       (metals,) if isinstance(metals, str) else tuple(metals), width, hints))
    order = list(range(len(listed)))
    for attempt in range(ROUTE_PASSES):
        drawn, unrouted = route_all(layout, core_cell, outlines, [listed[i] for i in order])
        if not unrouted:
            break
        # the straps that found no path go first in the next pass, in their listed order
        failed = [i for i in order if listed[i][0] in unrouted]
        order = failed + [i for i in order if i not in failed]
    cell_shapes(layout, cell, drawn)
    return drawn, [f"strap {name}: {error}" for name, error in unrouted.items()]


def nearest_inside(box, other, width):
    """The point of a box, a half width inside its edges, nearest to the other box's centre."""
    x1, y1, x2, y2 = box
    cx, cy = (other[0] + other[2]) / 2, (other[1] + other[3]) / 2
    half = width / 2
    return (min(max(cx, x1 + half), x2 - half), min(max(cy, y1 + half), y2 - half))


# passes of the router; after each, the straps left without a path are routed first
ROUTE_PASSES = 2


def route_all(layout, core_cell, outlines, listed):
    maze = router_for(layout, core_cell, outlines)
    drawn, unrouted = {}, {}
    for name, kind, node_a, point_a, node_b, point_b, metals, width, hints in listed:
        if name in drawn or name in unrouted:
            raise FloorplanError(f"strap {name} is listed twice")
        # a lead leaves the pin along the listed points over the pin's own metal; the router goes
        # on through the listed via points in turn to the far end
        lead = router.square([point_a, *hints["lead"]]) if hints["lead"] else [point_a]
        stops = list(hints["via"]) + [point_b]
        ends = tuple(p for p in (point_a, point_b) if len(p) == 2)
        if hints["lead"] and not hints["via"] and tuple(lead[-1]) == tuple(point_b):
            metal, points = metals[0], lead
        elif hints["via"]:
            # a strap with listed via points is drawn through them as listed, on its first metal,
            # and only the check below decides whether it is clear
            last = hints["via"][-1]
            if len(point_b) == 4:
                point_b = nearest_inside(point_b, (*last, *last), width)
            metal = metals[0]
            points = router.corners(router.square([*lead, *hints["via"], point_b]))
        else:
            choices = metals[:1] if hints["lead"] else metals
            found, errors = [], []
            for metal in choices:
                points, here = list(lead), lead[-1]
                try:
                    for stop in stops:
                        _, leg = maze.route({node_a, node_b}, (metal,), width, here, stop, ends)
                        points += leg[1:]
                        here = leg[-1]
                except router.RouteError as error:
                    errors.append(f"{metal}: {error}")
                    continue
                points = router.corners(points)
                found.append((router.length(points) + router.BEND_UM * (len(points) - 2), metal, points))
            if not found:
                unrouted[name] = "; ".join(errors)
                continue
            cost, metal, points = found[0]
            for other_cost, other_metal, other_points in found[1:]:
                if other_cost < 0.9 * cost:
                    cost, metal, points = other_cost, other_metal, other_points
        maze.add({node_a, node_b}, metal, width, points)
        drawn[name] = (kind, node_a, node_b, metal, width, points, lead)
    return drawn, unrouted


def cell_shapes(layout, cell, drawn):
    """Each drawn strap as a path with its name, kind and nets, and its name as a note."""
    for name, (kind, node_a, node_b, metal, width, points, lead) in drawn.items():
        shape = insert_path(cell, layout, METALS[metal], width, points)
        for key, value in zip(STRAP_KEYS, (name, kind, node_a, node_b)):
            shape.set_property(key, value)
        middle = points[len(points) // 2]
        cell.shapes(layout.layer(*NOTE_LAYER)).insert(pya.DText(name, pya.DTrans(pya.DPoint(*middle))).to_itype(layout.dbu))


def preview_frame(layout, cell):
    """Outlines of the frame's pieces from the plan, before tap_frame is drawn; the planes on a
    note layer of their own."""
    boxes = [plan.pad_box(name) for name in plan.PADS] + [box for name in plan.PLATES for box in plan.landing_boxes(name)]
    boxes += [plan.site_box(name) for name in plan.SITES] + [plan.resistor_box(name) for name in plan.RESISTORS]
    for x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*NOTE_LAYER)).insert(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    for box in [box for name in plan.PLATES for box in plan.plate_boxes(name)]:
        cell.shapes(layout.layer(*PLANE_NOTE_LAYER)).insert(pya.DBox(*box).to_itype(layout.dbu))
    return plan.frame_pins()


# A strap may touch other metal only within this distance of its own two ends
END_CLEARANCE_UM = 4.0


def region_of(shapes_or_box, layout):
    region = pya.Region()
    for item in shapes_or_box:
        region.insert(item)
    return region


def end_windows(points, layout, width=0.0):
    windows = pya.Region()
    reach = int(round((END_CLEARANCE_UM + width / 2) / layout.dbu))
    for x, y in (points[0], points[-1]):
        px, py = int(round(x / layout.dbu)), int(round(y / layout.dbu))
        windows.insert(pya.Box(px - reach, py - reach, px + reach, py + reach))
    return windows


def piece_boxes():
    """{net: [(x1, y1, x2, y2)]} of the frame's pieces that reach the straps' metals, as the plan
    places them; the ground planes lie below every strap and are left out, their landings not."""
    boxes = {}
    for name in plan.PADS:
        boxes.setdefault(plan.PAD_NET.get(name, name), []).append(plan.pad_box(name))
    for name in plan.PLATES:
        boxes.setdefault(name, []).extend(plan.landing_boxes(name) + plan.top_boxes(name))
    for name in plan.SITES:
        box = plan.site_box(name)
        if plan.site_ground(name):
            # a site on a plane holds its ground below Metal5 and in the Metal5 strip along its
            # south edge; its top net starts at the units, north of that strip
            x1, y1, x2, y2 = box
            floor = y1 + plan.SITE_MARGIN_UM + plan.SITE_STRAP_UM
            boxes.setdefault(f"{name}_top", []).append((x1, floor, x2, y2))
            boxes.setdefault(plan.site_ground(name), []).append((*box, LOW_METALS))
            continue
        boxes.setdefault(f"{name}_top", []).append(box)
        boxes.setdefault(plan.site_bottom_net(name), []).append(box)
    for name in plan.RESISTORS:
        box = plan.resistor_box(name)
        boxes.setdefault(f"{name}_a", []).append(box)
        boxes.setdefault(f"{name}_b", []).append(box)
    return boxes


# the metals that a site standing on a plane takes for its ground
LOW_METALS = ("Metal3", "Metal4", "Metal5")


def where(region, dbu):
    """The box of an overlap in um, for the message."""
    box = region.bbox()
    return f"({box.left * dbu:.1f}, {box.bottom * dbu:.1f})-({box.right * dbu:.1f}, {box.top * dbu:.1f})"


def check(layout, top, core_cell, drawn, outlines):
    """Straps that would short to other metal, to each other, or cross a footprint or a piece."""
    problems = []
    dbu = layout.dbu
    strap_regions = {}
    for name, (kind, node_a, node_b, metal, width, points, lead) in drawn.items():
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width).to_itype(dbu)
        strap_regions[name] = (pya.Region(path.polygon()), metal, {node_a, node_b}, points, lead, width)
    core_metal = {metal: pya.Region(core_cell.begin_shapes_rec(layout.layer(*layer))).merged()
                  for metal, layer in METALS.items()}
    core_any = pya.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 0 and (info.layer, info.datatype) not in (OUTLINE_LAYER, NOTE_LAYER):
            core_any += pya.Region(core_cell.begin_shapes_rec(index))
    core_any.merge()
    boxes = piece_boxes()
    # nets of sites and resistors, whose pieces hold two nets and are entered only at the pins
    multiple = {f"{n}_top" for n in plan.SITES} | {plan.site_bottom_net(n) for n in plan.SITES}
    multiple |= {f"{n}_{end}" for n in plan.RESISTORS for end in ("a", "b")}
    names = sorted(strap_regions)
    for index, name in enumerate(names):
        region, metal, nets, points, lead, width = strap_regions[name]
        windows = end_windows(points, layout, width)
        if len(lead) > 1:
            # a listed lead-out runs over its own pin's metal in the core
            windows += pya.Region(pya.DPath([pya.DPoint(x, y) for x, y in lead], width).to_itype(dbu).polygon())
        over = region & core_metal[metal] - windows
        if not over.is_empty():
            problems.append(f"{name} runs over tap_core's {metal} away from its ends, at {where(over, dbu)}")
        for other in names[index + 1:]:
            other_region, other_metal, other_nets = strap_regions[other][:3]
            if other_metal == metal and not (nets & other_nets) and not (region & other_region).is_empty():
                problems.append(f"{name} and {other} overlap on {metal}")
        for footprint_name, outline in outlines.items():
            area = pya.Region(outline.to_itype(dbu))
            over = region & area - windows
            if not over.is_empty():
                problems.append(f"{name} crosses the footprint of {footprint_name} at {where(over, dbu)}")
        for net, net_boxes in boxes.items():
            if net in nets and net not in multiple:
                continue
            for x1, y1, x2, y2, *only in net_boxes:
                if only and metal not in only[0]:
                    continue
                overlap = region & pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
                if net in multiple:
                    overlap -= windows
                if not overlap.is_empty():
                    problems.append(f"{name} crosses the frame piece of {net} at {where(overlap, dbu)}")
                    break
        # a strap on Metal3 bridges ground planes, and may not touch a plane of a third net
        if metal == "Metal3":
            for plane in plan.PLATES:
                if plane in nets:
                    continue
                for box in plan.plate_boxes(plane):
                    if not (region & pya.Region(pya.DBox(*box).to_itype(dbu))).is_empty():
                        problems.append(f"{name} touches the plane {plane} on Metal3")
                        break
    for first, second in [(a, b) for i, a in enumerate(outlines) for b in list(outlines)[i + 1:]]:
        if not (pya.Region(outlines[first].to_itype(dbu)) & pya.Region(outlines[second].to_itype(dbu))).is_empty():
            problems.append(f"footprints {first} and {second} overlap")
    for piece, net, box, layers in frame_plan.pieces():
        if piece == "substrate tie":
            continue
        area = pya.Region(pya.DBox(*box).to_itype(dbu))
        for metal in sorted(layers):
            layer = FRAME_METALS[metal]
            if not (area & pya.Region(core_cell.begin_shapes_rec(layout.layer(*layer)))).is_empty():
                problems.append(f"{piece} ({net}) lies on tap_core's {metal}")
                break
    for footprint_name, outline in outlines.items():
        area = pya.Region(outline.to_itype(dbu))
        if not (area & core_any).is_empty():
            problems.append(f"footprint {footprint_name} covers tap_core's metal")
        for name in plan.PLATES:
            for x1, y1, x2, y2 in plan.plate_boxes(name):
                if not (area & pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(dbu))).is_empty():
                    problems.append(f"footprint {footprint_name} lies over the plane {name}")
        for net, net_boxes in boxes.items():
            for x1, y1, x2, y2, *_ in net_boxes:
                if not (area & pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(dbu))).is_empty():
                    problems.append(f"footprint {footprint_name} covers the frame piece of {net}")
    return problems


def main():
    core_path = globals().get("core", "build/layout/tap_core.gds")
    frame_path = globals().get("frame", "build/layout/tap_frame.gds")
    network_path = globals().get("network", "spice/network.inc")
    out = Path(globals().get("out", "build/layout/floorplan.gds"))
    network = read_network(network_path)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("prism_tap_floorplan")
    core_pins = {}
    frame_labels = {}
    for cell_name, path in (("tap_core", core_path), ("tap_frame", frame_path)):
        if cell_name == "tap_frame" and path == "plan":
            frame_labels = preview_frame(layout, top)
            continue
        if not Path(path).is_file():
            raise FloorplanError(f"no {path}")
        source = pya.Layout()
        source.read(path)
        if source.top_cell().name != cell_name:
            raise FloorplanError(f"{path} holds {source.top_cell().name}, not {cell_name}")
        placed = layout.create_cell(cell_name)
        placed.copy_tree(source.top_cell())
        top.insert(pya.CellInstArray(placed.cell_index(), pya.Trans()))
        if cell_name == "tap_core":
            core_pins = pin_labels(source, source.top_cell())
        else:
            frame_labels = pin_labels(source, source.top_cell())

    frame_pins = plan.frame_pins()
    missing = sorted(set(frame_pins) - set(frame_labels))
    if missing:
        raise FloorplanError(f"tap_frame has no pin {', '.join(missing)}")
    ports, outlines = draw_footprints(layout, top, network)
    drawn, problems = draw_straps(layout, top, core_pins, frame_pins, ports, layout.cell("tap_core"), outlines)
    problems += check(layout, top, layout.cell("tap_core"), drawn, outlines)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    if problems:
        raise FloorplanError("\n  ".join(["the drawing is not buildable:"] + problems))
    print(f"floorplan: wrote {out} with {len(plan.STRAPS)} straps")


try:
    main()
except FloorplanError as error:
    print(f"floorplan: {error}", file=sys.stderr)
    sys.exit(1)
