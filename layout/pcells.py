# Kit devices of tap_core as GDS cells, one file each, and their terminals for the layout script.
# Run as: klayout -n sg13g2 -zz -r layout/pcells.py -rd netlist=build/xschem/tap_core.spice -rd out=build/layout
import re
import sys
from pathlib import Path

import pya

# netlist model: (PCell, parameters that the PCell takes)
MODELS = {
    "npn13g2": ("npn13G2", ["Nx"]),
    "rppd": ("rppd", ["w", "l", "b"]),
    "cap_cmim": ("cmim", ["w", "l"]),
    "sg13_hv_pmos": ("pmosHV", ["w", "l", "ng"]),
    "sg13_hv_nmos": ("nmosHV", ["w", "l", "ng"]),
    "sg13_lv_pmos": ("pmos", ["w", "l", "ng"]),
    "sg13_lv_nmos": ("nmos", ["w", "l", "ng"]),
}
SKIPPED = {"cparasitic"}

# cells that the layout script places beyond the netlist's: a one-emitter npn13G2 for its sizes, and the well and substrate taps, (PCell, w, l) in um; an ntap1 is kept 1 um wide for NBL.a
TAPS = {
    "npn13G2_nx1": ("npn13G2", 1, 0),
    "ptap1_w1_l1": ("ptap1", 1.0, 1.0),
    "ntap1_w1_l1": ("ntap1", 1.0, 1.0),
    "ntap1_w1_l2": ("ntap1", 1.0, 2.0),
    "ntap1_w1_l4": ("ntap1", 1.0, 4.0),
    "ntap1_w4_l1": ("ntap1", 4.0, 1.0),
    "ptap1_w4_l1": ("ptap1", 4.0, 1.0),
    "ptap1_w1_l4": ("ptap1", 1.0, 4.0),
}

MIM_AREA = 1.30

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "GatPoly": (5, 0),
          "Activ": (1, 0), "NWell": (31, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2)}


def number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"cannot read the number '{text}'")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def microns(text):
    value = number(text)
    return value * 1e6 if value < 1e-3 else value


def token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def read_netlist(path):
    """{subcircuit: (ports, [(name, model, nets, {parameter: text})])}"""
    lines, found, inside = [], {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1]
            found[inside] = ([w for w in words[2:] if "=" not in w], [])
        elif first == ".ends":
            inside = None
        elif inside and first[0] == "x":
            plain = [w for w in words[1:] if "=" not in w]
            values = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            found[inside][1].append((words[0], plain[-1], plain[:-1], values))
        elif inside and not first.startswith("."):
            raise SystemExit(f"pcells: unexpected element '{line}' in {inside}")
    return found


def variant(model, values):
    """(cell name, PCell, {parameter: string}) of one netlist device."""
    pcell, keys = MODELS[model.lower()]
    if "m" in values and number(values["m"]) != 1:
        raise SystemExit(f"pcells: {model} with m={values['m']} is not drawn; repeat the instance")
    if pcell == "npn13G2":
        nx = int(number(values.get("nx", "1")))
        if not 1 <= nx <= 10:
            raise SystemExit(f"pcells: the npn13G2 PCell takes Nx from 1 to 10, not {nx}")
        return f"npn13G2_nx{nx}", pcell, {"Nx": nx}
    if pcell == "rppd":
        w, l, b = microns(values["w"]), microns(values["l"]), int(number(values.get("b", "0")))
        return f"rppd_w{token(w)}_l{token(l)}_b{b}", pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(b)}
    if pcell == "cmim":
        w, l = microns(values["w"]), microns(values["l"])
        if w * l < MIM_AREA:
            # MIM.f wants 1.30 um2 per device, which the kit's least size of 1.14 um misses; the sides
            # grow by a grid step or two, well inside LVS's 1%
            while w * l < MIM_AREA:
                w, l = round(w + 0.005, 3), round(l + 0.005, 3)
        return f"cmim_w{token(w)}_l{token(l)}", pcell, {"w": f"{w:g}u", "l": f"{l:g}u"}
    w, l, ng = microns(values["w"]), microns(values["l"]), int(number(values.get("ng", "1")))
    return f"{pcell}_w{token(w)}_l{token(l)}_ng{ng}", pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def make(library, name, pcell, parameters, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    made = layout.create_cell(pcell, "SG13_dev", parameters)
    if made is None:
        raise SystemExit(f"pcells: SG13_dev has no PCell {pcell}")
    top.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"pcells: {pcell} {parameters} drew nothing")
    layout.write(str(folder / f"{name}.gds"))
    return layout, top


def boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box for box in region.merged().each()), key=lambda p: (p.bbox().left, p.bbox().bottom))


def rect(box):
    b = box.bbox()
    return "{" + " ".join(f"{v / 1000:g}" for v in (b.left, b.bottom, b.right, b.top)) + "}"


def terminals(layout, cell, pcell):
    """{terminal: [boxes in um]} read from the drawn cell."""
    found = {"bbox": [cell.bbox()]}
    if pcell.startswith("npn"):
        texts = {}
        it = cell.begin_shapes_rec(layout.layer(63, 0))
        while not it.at_end():
            if it.shape().is_text() and it.shape().text_string in ("C", "B", "E"):
                texts[it.shape().text_string] = it.trans() * it.shape().text_pos
            it.next()
        for name, layer in (("C", "Metal1.pin"), ("B", "Metal1.pin"), ("E", "Metal2.pin")):
            found[name] = [p for p in boxes(layout, cell, layer) if p.bbox().contains(texts[name])]
        found["activ"] = [p for p in boxes(layout, cell, "Activ")][-1:]
    elif pcell == "rppd":
        found["ends"] = sorted(boxes(layout, cell, "Metal1"), key=lambda p: p.bbox().bottom)
    elif pcell == "cmim":
        found["top"] = boxes(layout, cell, "TopMetal1")
        found["bottom"] = boxes(layout, cell, "Metal5")
    elif pcell.endswith("tap1"):
        found["metal"] = boxes(layout, cell, "Metal1")
        found["activ"] = boxes(layout, cell, "Activ")
    else:
        found["sd"] = boxes(layout, cell, "Metal1")
        found["gate"] = boxes(layout, cell, "GatPoly")
        found["activ"] = boxes(layout, cell, "Activ")
        if pcell.startswith("pmos"):
            found["well"] = boxes(layout, cell, "NWell")
    return found


def main():
    netlist = globals().get("netlist", "build/xschem/tap_core.spice")
    out = Path(globals().get("out", "build/layout"))
    folder = out / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("pcells: KLayout has no SG13_dev library (KLAYOUT_PATH, technology sg13g2)")

    circuits = read_netlist(netlist)
    if "tap_core" not in circuits:
        raise SystemExit(f"pcells: {netlist} holds no tap_core")
    wanted, lines = {}, ["# written by layout/pcells.py from " + netlist, "array unset cell", "array unset term",
                         "array unset devices", "array unset ports"]
    for circuit, (ports, elements) in circuits.items():
        listed = []
        for name, model, nets, values in elements:
            if model.lower() in SKIPPED:
                continue
            if model in circuits:
                listed.append(f"{{{name} {model} {{{' '.join(nets)}}} {{}}}}")
                continue
            if model.lower() not in MODELS:
                raise SystemExit(f"pcells: no PCell for {model} ({circuit} {name})")
            cell, pcell, parameters = variant(model, values)
            wanted[cell] = (pcell, parameters)
            sizes = " ".join(f"{key} {microns(values[key]):g}" for key in ("w", "l") if key in values)
            listed.append(f"{{{name} {cell} {{{' '.join(nets)}}} {{{sizes}}}}}")
        lines.append(f"set ports({circuit}) {{{' '.join(ports)}}}")
        lines.append(f"set devices({circuit}) {{\n  " + "\n  ".join(listed) + "\n}")
    for cell, (pcell, w, l) in TAPS.items():
        wanted[cell] = (pcell, {"Nx": w} if pcell == "npn13G2" else {"w": f"{w:g}u", "l": f"{l:g}u"})

    for cell, (pcell, parameters) in sorted(wanted.items()):
        layout, top = make(library, cell, pcell, parameters, folder)
        lines.append(f"set cell({cell}) {{{pcell}}}")
        for key, found in terminals(layout, top, pcell).items():
            if not found:
                raise SystemExit(f"pcells: no {key} terminal found in {cell}")
            lines.append(f"set term({cell},{key}) {{{' '.join(rect(box) for box in found)}}}")
        print(f"pcells: {cell}")
    (out / "devices.tcl").write_text("\n".join(lines) + "\n")


try:
    main()
except SystemExit as error:
    print(error, file=sys.stderr)
    sys.exit(1)
