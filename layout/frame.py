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
        top, bottom = f"{name}_top", f"{name}_bot"
        for unit in range(site["units"]):
            found.append((name, f"c_{name}_{unit + 1}", "cap_cmim", (top, bottom),
                          {"w": plan.UNIT_UM, "l": plan.UNIT_UM}))
        if site["snubber"]:
            width, length = plan.resistor_size(site["snubber"]["ohm"])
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


def pieces():
    """[(piece, net, box)]: the outline of each piece that the floorplan must keep apart."""
    found = []
    for name in plan.PADS:
        found.append((f"pad {name}", plan.PAD_NET.get(name, name), plan.pad_box(name)))
    x1, y1, x2, y2 = tie_box()
    found.append(("substrate tie", "sub", (plan.pad_box("sub")[2], y1 - 0.5, x2 + 0.5, y2 + 0.5)))
    for name, box in plan.PLATES.items():
        found.append((f"plate {name}", name, box))
    for name in plan.SITES:
        found.append((f"site {name}", f"site {name}", plan.site_box(name)))
    for name in plan.RESISTORS:
        found.append((f"resistor {name}", f"resistor {name}", plan.resistor_box(name)))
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
    for index, (first, net, box) in enumerate(listed):
        for second, other, other_box in listed[index + 1:]:
            if net == other:
                continue
            distance = gap(box, other_box)
            if distance < 0:
                found.append(f"{first} overlaps {second}")
            elif distance < clearance:
                found.append(f"{first} is {distance:.2f} um from {second}, under {clearance:g} um")
    for name, net in plan.PAD_NET.items():
        pad, plate = plan.pad_box(name), plan.PLATES[net]
        if gap(pad, plate) >= 0:
            found.append(f"pad {name} does not overlap its plate {net}")
            continue
        beyond = (pad[0] - plate[0], pad[1] - plate[1], plate[2] - pad[2], plate[3] - pad[3])
        for side, length in zip(("west", "south", "east", "north"), beyond):
            if 1e-6 < length < PAD_EXIT_UM:
                found.append(f"plate {net} runs {length:.2f} um past the {side} edge of pad {name}, "
                             f"under {PAD_EXIT_UM:g} um")
    return found
