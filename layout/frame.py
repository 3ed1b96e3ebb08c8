"""tap_frame's kit devices and pieces, as layout/plan.py places them."""
import plan

# the substrate tie: a ptap1 of this side, east of the sub pad and clear of it by Pad.d1R
TIE_UM = 2.0
TIE_GAP_UM = 12.0
# TopMetal2 space (TM2.b) between pieces of different nets
CLEARANCE_UM = 2.0
# metal leaving a pad runs at least this far (Pad.fR)
PAD_EXIT_UM = 7.0


def snubber_net(name):
    return f"{name}_snub"


def devices():
    """[(piece, name, model, (first net, second net), {w, l in um})] of every device in tap_frame.

    A cap_cmim's first net is its top plate, a resistor's body is the net sub."""
    found = []
    for name, site in plan.SITES.items():
        top, bottom = f"{name}_top", plan.site_bottom_net(name)
        for unit in range(site["units"]):
            found.append((name, f"c_{name}_{unit + 1}", "cap_cmim", (top, bottom),
                          {"w": plan.UNIT_UM, "l": plan.UNIT_UM}))
        if site["snubber"]:
            width, length = plan.resistor_size(site["snubber"]["ohm"], snubber=True)
            side = site["snubber"]["side"]
            found.append((name, f"r_{name}_snub", plan.RESISTOR_MODEL, (top, snubber_net(name)), {"w": width, "l": length}))
            found.append((name, f"c_{name}_snub", "cap_cmim", (snubber_net(name), bottom), {"w": side, "l": side}))
    for name, resistor in plan.RESISTORS.items():
        width, length = plan.resistor_size(resistor["ohm"])
        found.append((name, name, plan.RESISTOR_MODEL, (f"{name}_a", f"{name}_b"), {"w": width, "l": length}))
    return found


def tie_box():
    """The ptap1's active area, east of the sub pad at its mid height."""
    _, y1, x2, y2 = plan.pad_box("sub")
    middle = (y1 + y2) / 2
    return (x2 + TIE_GAP_UM, middle - TIE_UM / 2, x2 + TIE_GAP_UM + TIE_UM, middle + TIE_UM / 2)


# layers that each kind of piece takes; two pieces of different nets may not share one
PAD_LAYERS = {"TopMetal1", "TopMetal2"}
PLANE_LAYERS = {"Metal3"}
STACK_LAYERS = {"Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
DEVICE_LAYERS = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


def pieces():
    """[(piece, net, box, layers)]: the outline of each piece that the floorplan must keep apart.
    A site standing on a ground plane counts as that plane's net on Metal3."""
    found = []
    for name in plan.PADS:
        found.append((f"pad {name}", plan.PAD_NET.get(name, name), plan.pad_box(name), PAD_LAYERS))
    x1, y1, x2, y2 = tie_box()
    found.append(("substrate tie", "sub", (plan.pad_box("sub")[2], y1 - 0.5, x2 + 0.5, y2 + 0.5), DEVICE_LAYERS))
    for name in plan.PLATES:
        for box in plan.plate_boxes(name):
            found.append((f"plane {name}", name, box, PLANE_LAYERS))
        for box in plan.landing_boxes(name):
            found.append((f"landing {name}", name, box, STACK_LAYERS))
        for box in plan.top_boxes(name):
            found.append((f"top plate {name}", name, box, {"TopMetal2"}))
    for name in plan.SITES:
        ground = plan.site_ground(name)
        if ground:
            found.append((f"site {name}", ground, plan.site_box(name), PLANE_LAYERS | {"Metal4"}))
            found.append((f"site {name}", f"site {name}", plan.site_box(name), STACK_LAYERS - PLANE_LAYERS - {"Metal4"}))
        else:
            found.append((f"site {name}", f"site {name}", plan.site_box(name), STACK_LAYERS))
    for name in plan.RESISTORS:
        found.append((f"resistor {name}", f"resistor {name}", plan.resistor_box(name), DEVICE_LAYERS))
    return found


def gap(first, second):
    """Distance between two boxes, negative when they overlap."""
    dx = max(first[0], second[0]) - min(first[2], second[2])
    dy = max(first[1], second[1]) - min(first[3], second[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return (max(dx, 0.0) ** 2 + max(dy, 0.0) ** 2) ** 0.5


def conflicts(clearance=CLEARANCE_UM):
    """Each place where plan.py's pieces would short or break the spacing rule, as a sentence."""
    found = []
    listed = pieces()
    for index, (first, net, box, layers) in enumerate(listed):
        for second, other, other_box, other_layers in listed[index + 1:]:
            if net == other or first == second or not (layers & other_layers):
                continue
            distance = gap(box, other_box)
            if distance < 0:
                found.append(f"{first} overlaps {second}")
            elif distance < clearance:
                found.append(f"{first} is {distance:.2f} um from {second}, under {clearance:g} um")
    # a ground plane keeps off the pads of other nets, whose capacitance it would raise
    for name in plan.PADS:
        net = plan.PAD_NET.get(name, name)
        for plane in plan.PLATES:
            if plane != net and any(gap(plan.pad_box(name), box) < clearance for box in plan.plate_boxes(plane)):
                found.append(f"plane {plane} runs under or beside pad {name}")
    for name in plan.SITES:
        ground = plan.site_ground(name)
        if ground and not inside(plan.site_box(name), plan.plate_boxes(ground)):
            found.append(f"site {name} is not wholly over its plane {ground}")
    for name in plan.PLATES:
        for box in plan.landing_boxes(name):
            if not inside(box, plan.plate_boxes(name)):
                found.append(f"a landing of {name} is not wholly over its plane")
    for name, net in plan.PAD_NET.items():
        pad = plan.pad_box(name)
        touching = [box for box in plan.landing_boxes(net) if gap(pad, box) < 0]
        if not touching:
            found.append(f"pad {name} meets no landing of its plane {net}")
            continue
        landing = touching[0]
        beyond = (pad[0] - landing[0], pad[1] - landing[1], landing[2] - pad[2], landing[3] - pad[3])
        for side, length in zip(("west", "south", "east", "north"), beyond):
            if 1e-6 < length < PAD_EXIT_UM:
                found.append(f"landing of {net} runs {length:.2f} um past the {side} edge of pad {name}, "
                             f"under {PAD_EXIT_UM:g} um")
    return found


def inside(box, boxes):
    """Whether a box is covered by the union of boxes, checked on a 1 um grid of its points."""
    x1, y1, x2, y2 = box
    steps_x = max(2, int(x2 - x1) + 1)
    steps_y = max(2, int(y2 - y1) + 1)
    for i in range(steps_x + 1):
        for j in range(steps_y + 1):
            x = x1 + (x2 - x1) * i / steps_x
            y = y1 + (y2 - y1) * j / steps_y
            if not any(bx1 - 1e-6 <= x <= bx2 + 1e-6 and by1 - 1e-6 <= y <= by2 + 1e-6 for bx1, by1, bx2, by2 in boxes):
                return False
    return True
