"""The robust bench: Rollett K and |Delta| with every strap estimate and the supply feed varied."""

import argparse
import math
import re
import sys
from pathlib import Path

from prism_tap.ngspice import ROOT, RunError, corner_runner

DECK = ROOT / "benches" / "robust.sp"
STRAPS = ROOT / "spice" / "straps.inc"
ROUTES = ROOT / "spice" / "routes.inc"
NETWORK = ROOT / "spice" / "network.inc"

# Route estimates without an EM solver are good to about half either way, and the feed is
# anywhere from a short probe to a bondwire and the array's grid
SCALES = (0.5, 1.5)
FEEDS_H = (1e-15, 0.5e-9, 1e-9)
NOMINAL_FEED_H = 0.5e-9
# footprint inductances, held once at 0.9 and 1.1 times outside CI (make robust-footprints)
FOOTPRINT_SCALES = (0.9, 1.1)

PARAM = re.compile(r"^\.param\s+(strap|route)_(\w+?)=([0-9.eE+-]+)p\b", re.IGNORECASE)
STRAP_NOTE = re.compile(r"^\*\s*strap\s+(\w+):\s*(signal|ground|supply|bias)\b")
NETWORK_PARAM = re.compile(r"\b(l_\w+_value)=([0-9.eE+-]+)p")
# ngspice writes its notes (gmin stepping) unbuffered, so one can land inside a case's line
NOTE = re.compile(r"Note: [^\n]*\n")
CASE_LINE = re.compile(r"^\s*robust_case\s+(\S+)\s+k\s*=\s*(\S+)\s+delta\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_straps(straps_text, routes_text):
    """{parameter: (henry, kind)} of every strap of the floorplan and every route of tap_core."""
    found, kinds = {}, {}
    for line in straps_text.splitlines():
        note = STRAP_NOTE.match(line)
        if note:
            kinds[note.group(1)] = note.group(2)
    for text, source in ((straps_text, "straps"), (routes_text, "routes")):
        count = 0
        for line in text.splitlines():
            match = PARAM.match(line)
            if not match:
                if line.startswith(".param"):
                    raise BenchError(f"cannot read the {source} line '{line}'")
                continue
            family, name, value = match.groups()
            kind = kinds.get(name) if family == "strap" else "route"
            if kind is None:
                raise BenchError(f"strap {name} has no kind in its description")
            found[f"{family}_{name}"] = (float(value) * 1e-12, kind)
            count += 1
        if count == 0:
            raise BenchError(f"no {source} in the netlist")
    return found


def read_footprints(network_text):
    values = {name: float(value) * 1e-12 for name, value in NETWORK_PARAM.findall(network_text)}
    if not values:
        raise BenchError("no inductor values in the network")
    return values


def cases(straps, footprints=None):
    """[(case, {parameter: value})], the nominal case first."""
    every = list(straps)
    grounds = [name for name, (_, kind) in straps.items() if kind == "ground"]
    listed = [("nominal", {"feed_l": NOMINAL_FEED_H})]
    for feed in FEEDS_H:
        if feed != NOMINAL_FEED_H:
            listed.append((f"feed_{feed * 1e12:g}p", {"feed_l": feed}))
    for scale in SCALES:
        for feed in FEEDS_H:
            values = {name: straps[name][0] * scale for name in every}
            values["feed_l"] = feed
            listed.append((f"all_x{scale:g}_feed_{feed * 1e12:g}p", values))
    for name in grounds:
        for scale in SCALES:
            listed.append((f"{name}_x{scale:g}", {name: straps[name][0] * scale, "feed_l": NOMINAL_FEED_H}))
    for name, value in (footprints or {}).items():
        for scale in FOOTPRINT_SCALES:
            listed.append((f"{name}_x{scale:g}", {name: value * scale, "feed_l": NOMINAL_FEED_H}))
    return listed


def control(listed, nominal):
    """The deck's control section: each case set, run and reported, then put back."""
    lines = [".control", "set noaskquit"]
    for case, values in listed:
        lines.append(f"* {case}")
        for name, value in values.items():
            lines.append(f"alterparam {name}={value:.6g}")
        lines += ["reset", "sp lin 239 1e9 120e9",
                  "let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)",
                  "let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))",
                  "let k_case = vecmin(rollett)",
                  "let delta_case = vecmax(delta)",
                  f"echo robust_case {case} k = $&k_case delta = $&delta_case"]
        for name in values:
            lines.append(f"alterparam {name}={nominal[name]:.6g}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst(log, expected):
    """(least K, its case, largest |Delta|, its case) over the cases the log reports."""
    seen = {}
    for line in NOTE.sub("", log).splitlines():
        match = CASE_LINE.match(line)
        if not match:
            continue
        case, k_text, delta_text = match.groups()
        try:
            values = (float(k_text), float(delta_text))
        except ValueError:
            raise BenchError(f"case {case}: cannot read k = {k_text} delta = {delta_text}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"case {case}: k = {k_text} delta = {delta_text} is not finite")
        seen[case] = values
    missing = [case for case in expected if case not in seen]
    if missing:
        raise BenchError(f"no result for {len(missing)} cases, the first {missing[0]}")
    k_case = min(expected, key=lambda case: seen[case][0])
    delta_case = max(expected, key=lambda case: seen[case][1])
    return seen[k_case][0], k_case, seen[delta_case][1], delta_case


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--footprints", action="store_true",
                        help="hold each footprint inductance at 0.9 and 1.1 times too (outside CI)")
    args = parser.parse_args()
    try:
        straps = read_straps(STRAPS.read_text(), ROUTES.read_text())
        footprints = read_footprints(NETWORK.read_text()) if args.footprints else None
        listed = cases(straps, footprints)
        nominal = {name: value for name, (value, _) in straps.items()}
        nominal["feed_l"] = NOMINAL_FEED_H
        nominal.update(footprints or {})
        runner = corner_runner()
        body = runner.folder / "robust_body.sp"
        body.write_text(DECK.read_text().rstrip().removesuffix(".end") + "\n" + control(listed, nominal))
        log = runner.run("robust", body)
        k_min, k_case, delta_max, delta_case = worst(log, [case for case, _ in listed])
    except (RunError, BenchError, OSError) as error:
        print(f"robust: {error}", file=sys.stderr)
        return 1
    print(f"robust_k_min = {k_min:.6g}")
    print(f"robust_delta_max = {delta_max:.6g}")
    print(f"cases = {len(listed)}")
    print(f"cpu_s = {runner.cpu_s:.1f}")
    print(f"robust: least K in case {k_case}, largest |Delta| in case {delta_case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
