#!/usr/bin/env python3
"""Search for the passive network values of prism_tap over the corners (make size)."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
NETWORK = ROOT / "spice/network.inc"
WORK = Path(os.environ.get("SIZE_WORK", ROOT / "build/size"))

# name, kind, lower and upper bound; "param" values live in spice/network.inc, "side" and
# "length" values are cap_cmim sides and rppd lengths of one instance in a stage schematic
PARAMETERS = [
    ("l_in_value", "param", 15e-12, 160e-12),
    ("l_p_value", "param", 60e-12, 300e-12),
    ("l_s_value", "param", 30e-12, 200e-12),
    ("k_is_value", "param", 0.30, 0.50),
    ("l_c2_value", "param", 15e-12, 160e-12),
    ("l_out_value", "param", 15e-12, 400e-12),
    ("tap_stage1.C1", "side", 4e-6, 14e-6),
    ("tap_stage1.R1", "length", 1e-6, 40e-6),
    ("tap_stage2.C1", "side", 6e-6, 20e-6),
]

SEARCHED = {name for name, _, _, _ in PARAMETERS}

# targets over the sign-off corners, with the margin the schematic keeps for extraction
TARGETS = {
    "s21_min_db": 16.3,       # slow_hot, the corner of least gain
    "s21_max_db": 22.0,       # fast_cold, so the input P1dB stays above -22 dBm
    "ripple_db": 2.0,
    "s11_db": -10.5,
    "k_min": 1.3,
    "nf_db": 5.6,             # slow_hot
    "c1_gain": 8.5,           # |v(c1)| over the source amplitude at fast_cold
    "c2_ratio": 1.15,         # |v(c2)| over |v(rf_out)|, so Q4 sees nearly the 50 ohm load
}

# targets of the search over the inductor models around the drawn core and frame: the limits of
# the specification with the margin kept for the strap estimates, the supply feed and mismatch
DRAWN_TARGETS = dict(TARGETS, s21_min_db=14.0, ripple_db=2.5, s11_db=-8.0, nf_db=6.5)

# models, supplies, reference, enables and the test pin, as the benches have them
COMMON = """{header}
{cells}
.include {root}/spice/ind4t.spice
.include {root}/spice/xfmr4t.spice
{network}
{prism_tap}
.param feed_l = 0.5n
vsup sup 0 {{vdd}}
rsup sup feed 0.2
lfeed feed vcc {{feed_l}}
vdig dig 0 {{vdd_dig}}
rdig dig vdd_dig 1
iref sup iref 100u
riref sup iref 10meg
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include {root}/benches/testpin.inc
"""

SP_DECK = """prism-tap network search: S-parameters, then node gains at 60 GHz
{common}xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out gnd_o dc 0 ac 0 portnum 2 z0 50
.control
sp lin 120 1e9 120e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(S_1_1*S_2_2 - S_1_2*S_2_1)^2)/(2*mag(S_1_2*S_2_1))
meas sp k_min min rollett from=1e9 to=120e9
{scaled}
sp lin 15 57e9 64e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp s21_60 find s21db at=60e9
meas sp s21_hi max s21db from=57e9 to=64e9
meas sp s21_lo min s21db from=57e9 to=64e9
meas sp s11_max max s11db from=57e9 to=64e9
* v1 is a port of 50 ohm driven with 1 V, so the node gains are over the source amplitude
ac lin 1 60e9 60e9
let c1_gain = mag(v(xdut.xamp.core_c1))
let c2_ratio = mag(v(xdut.xamp.core_c2) - v(gnd_o))/mag(v(rf_out) - v(gnd_o))
print c1_gain c2_ratio
.endc
.end
"""

NOISE_DECK = """prism-tap network search: noise figure at 60 GHz
{common}xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 temp=16.85
rload rf_out gnd_o 50 noisy=0
.noise v(rf_out,gnd_o) vsrc lin 1 60e9 60e9
.control
run
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
"""


def corners():
    with open(ROOT / "signoff/prism_tap.limits.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def header(corner):
    process = corner.get("process", "tt")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    return "\n".join(lines)


def read_values():
    """Start point: the values now in spice/network.inc and the stage schematics."""
    values = {}
    text = NETWORK.read_text()
    for name, kind, _, _ in PARAMETERS:
        if kind == "param":
            m = re.search(rf"\b{name}=([0-9.eE+-]+)(p?)", text)
            if not m:
                sys.exit(f"size_network: {name} not found in {NETWORK}")
            values[name] = float(m.group(1)) * (1e-12 if m.group(2) else 1)
        else:
            cell, inst = name.split(".")
            sch = (ROOT / f"xschem/{cell}.sch").read_text()
            key = "w" if kind == "side" else "l"
            m = re.search(rf"name={inst} [^}}]*?\b{key}=([0-9.eE+-]+)(u?)", sch)
            if not m:
                sys.exit(f"size_network: {inst} {key} not found in xschem/{cell}.sch")
            values[name] = float(m.group(1)) * (1e-6 if m.group(2) else 1)
    return values


def network_text(values):
    lines = ["* Inductor values of prism_tap. Generated by tools/size_network.py (make size); do not edit."]
    parts = []
    for name, kind, _, _ in PARAMETERS:
        if kind == "param":
            v = values[name]
            parts.append(f"{name}={v * 1e12:.1f}p" if name.startswith("l_") else f"{name}={v:.3f}")
    lines.append(".param " + " ".join(parts))
    return "\n".join(lines) + "\n"


CORE = ROOT / "build/xschem/tap_core.spice"
DRAWN = False
FRAME = ROOT / "build/xschem/tap_frame.spice"

sys.path.insert(0, str(ROOT))
from prism_tap.robust_bench import read_straps  # noqa: E402


def scaled_k():
    """Control lines that measure K with every strap estimate at half and at one and a half times."""
    straps = read_straps((ROOT / "spice/straps.inc").read_text(), (ROOT / "spice/routes.inc").read_text())
    lines = []
    for scale, name in ((0.5, "k_low"), (1.5, "k_high")):
        lines += [f"alterparam {p}={v * scale:.6g}" for p, (v, _) in straps.items()]
        lines += ["reset", "sp lin 120 1e9 120e9",
                  "let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(S_1_1*S_2_2 - S_1_2*S_2_1)^2)"
                  "/(2*mag(S_1_2*S_2_1))", f"meas sp {name} min rollett from=1e9 to=120e9"]
    lines += [f"alterparam {p}={v:.6g}" for p, (v, _) in straps.items()]
    return "\n".join(lines + ["reset"])


def cells_text(values):
    """The built netlists with the searched cap sides and resistor lengths put in."""
    text = ""
    for path in (CORE, FRAME):
        if not path.exists():
            sys.exit(f"size_network: {path} missing, run make netlist")
        text += path.read_text()
    for name, kind, _, _ in PARAMETERS:
        if kind == "param" or name not in SEARCHED:
            continue
        cell, inst = name.split(".")
        block = re.search(rf"(\.subckt {cell} .*?\.ends)", text, re.S)
        v = values[name]
        if kind == "side":
            new = re.sub(rf"(X{inst} .*?)w=\S+ l=\S+", rf"\1w={v:.3e} l={v:.3e}", block.group(1))
        else:
            new = re.sub(rf"(X{inst} .*? w=\S+) l=\S+", rf"\1 l={v:.3e}", block.group(1))
        if new == block.group(1):
            sys.exit(f"size_network: {inst} not found in {cell}")
        text = text.replace(block.group(1), new)
    return text


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    out = run.stdout + run.stderr
    errors = [line for line in out.splitlines() if line.startswith("Error")]
    figures = {}
    for line in run.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    if run.returncode or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {' / '.join(errors)[:400]}")
    return figures


def evaluate(values, tag, jobs):
    """Figures at every corner, and noise at slow_hot."""
    table = corners()
    cells = cells_text(values)
    prism = (ROOT / "spice/tap_amp.spice").read_text().replace(".include spice/network.inc", "")
    for name in ("routes.inc", "straps.inc", "strap_net.inc"):
        prism = prism.replace(f".include spice/{name}", f".include {ROOT}/spice/{name}")
    prism += (ROOT / "spice/prism_tap_rf.spice").read_text()
    parts = dict(cells=cells, root=ROOT, network=network_text(values), prism_tap=prism)

    scaled = scaled_k()

    def deck(template, corner):
        return template.format(common=COMMON.format(header=header(corner), **parts), scaled=scaled)

    work = [(name, deck(SP_DECK, corner), WORK / tag / name) for name, corner in table.items()]
    work.append(("noise", deck(NOISE_DECK, table["slow_hot"]), WORK / tag / "noise"))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(zip([w[0] for w in work], pool.map(lambda w: simulate(w[1], w[2]), work)))
    for name in table:
        results[name]["ripple"] = results[name]["s21_hi"] - results[name]["s21_lo"]
    results["fit"] = transformer_misfit(values)
    return results


def transformer_misfit(values):
    """0 when the transformer fits the footprint that the floorplan draws for it, else 1."""
    sys.path.insert(0, str(ROOT / "layout"))
    import footprint
    import plan
    shape = footprint.transformer_kind(plan.FOOTPRINTS["xfmr"])
    try:
        # as network.inc writes them, to 0.1 pH, which is what the floorplan draws
        shape(round(values["l_p_value"], 13), round(values["l_s_value"], 13), plan.WINDING_UM, plan.LEAD_UM)
    except ValueError:
        return 1.0
    return 0.0


def cost(results):
    """Sum of squared shortfalls against the targets, plus a small reward for slow_hot gain."""
    t = DRAWN_TARGETS if DRAWN else TARGETS
    short = []
    corner_names = [n for n in results if n not in ("noise", "fit")]
    short.append(t["s21_min_db"] - min(results[n]["s21_60"] for n in corner_names))
    short.append(max(results[n]["s21_60"] for n in corner_names) - t["s21_max_db"])
    for n in corner_names:
        short.append(results[n]["ripple"] - t["ripple_db"])
        short.append(results[n]["s11_max"] - t["s11_db"])
        short.append(4 * (t["k_min"] - results[n]["k_min"]))
        short.append(4 * (t["k_min"] - results[n]["k_low"]))
        short.append(4 * (t["k_min"] - results[n]["k_high"]))
    short.append(2 * (results["noise"]["nf_db"] - t["nf_db"]))
    short.append(results["fast_cold"]["c1_gain"] - t["c1_gain"])
    short.append(4 * (max(results[n]["c2_ratio"] for n in corner_names) - t["c2_ratio"]))
    # a transformer that its footprint cannot hold is out of bounds
    return sum(max(0.0, s) ** 2 for s in short) - 0.05 * results["slow_hot"]["s21_60"] + 50.0 * results["fit"]


def to_unit(values):
    return [math.log(values[n] / lo) / math.log(hi / lo) for n, _, lo, hi in PARAMETERS if n in SEARCHED]


def from_unit(x, fixed):
    """Values from the unit cube; drawn sizes go on a 10 nm grid."""
    out = dict(fixed)
    for xi, (n, kind, lo, hi) in zip(x, [p for p in PARAMETERS if p[0] in SEARCHED]):
        xi = min(1.0, max(0.0, xi))
        out[n] = lo * (hi / lo) ** xi
        if kind != "param":
            out[n] = round(out[n] / 10e-9) * 10e-9
    return out


def nelder_mead(f, x0, step, iterations):
    simplex = [list(x0)]
    for i in range(len(x0)):
        x = list(x0)
        x[i] += step
        simplex.append(x)
    scores = [f(x) for x in simplex]
    for _ in range(iterations):
        order = sorted(range(len(simplex)), key=lambda i: scores[i])
        simplex = [simplex[i] for i in order]
        scores = [scores[i] for i in order]
        centre = [sum(x[j] for x in simplex[:-1]) / (len(simplex) - 1) for j in range(len(x0))]
        worst = simplex[-1]
        reflect = [c + (c - w) for c, w in zip(centre, worst)]
        fr = f(reflect)
        if fr < scores[0]:
            expand = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            fe = f(expand)
            simplex[-1], scores[-1] = (expand, fe) if fe < fr else (reflect, fr)
        elif fr < scores[-2]:
            simplex[-1], scores[-1] = reflect, fr
        else:
            contract = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            fc = f(contract)
            if fc < scores[-1]:
                simplex[-1], scores[-1] = contract, fc
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (x - b) for b, x in zip(best, s)] for s in simplex[1:]]
                scores = [scores[0]] + [f(x) for x in simplex[1:]]
        print(f"best {scores[0]:.4f}", flush=True)
    return simplex[0], scores[0]


def write_values(values):
    NETWORK.write_text(network_text(values))
    for name, kind, _, _ in PARAMETERS:
        if kind == "param":
            continue
        cell, inst = name.split(".")
        path = ROOT / f"xschem/{cell}.sch"
        sch = path.read_text()
        v = values[name]
        if kind == "side":
            sch, n = re.subn(rf"(name={inst} [^}}]*?)w=\S+ l=\S+", rf"\g<1>w={v * 1e6:.2f}u l={v * 1e6:.2f}u", sch)
        else:
            sch, n = re.subn(rf"(name={inst} [^}}]*?w=\S+) l=\S+", rf"\g<1> l={v * 1e6:.2f}u", sch)
        if n != 1:
            sys.exit(f"size_network: {inst} not found once in {path}")
        path.write_text(sch)


def report(values, results):
    for name, _, _, _ in PARAMETERS:
        print(f"{name:16s} {values[name]:.4g}")
    for n, r in results.items():
        if isinstance(r, dict):
            print(n, " ".join(f"{k}={v:.3f}" for k, v in r.items()))
        else:
            print(n, r)


def main():
    global CORE, FRAME, DRAWN
    parser = argparse.ArgumentParser()
    parser.add_argument("--iterations", type=int, default=150, help="Nelder-Mead steps")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--check", action="store_true", help="evaluate the present values only")
    parser.add_argument("--core", type=Path, default=CORE, help="tap_core netlist, schematic or extracted")
    parser.add_argument("--frame", type=Path, default=FRAME, help="tap_frame netlist, schematic or extracted")
    parser.add_argument("--inductors-only", action="store_true",
                        help="search the inductor models alone, with the drawn core as it is, against the drawn targets")
    parser.add_argument("--no-write", action="store_true", help="print the result only")
    args = parser.parse_args()
    CORE = args.core
    FRAME = args.frame
    if args.inductors_only:
        DRAWN = True
        SEARCHED.difference_update(n for n, kind, _, _ in PARAMETERS if kind != "param")

    start = read_values()
    results = evaluate(start, "start", args.jobs)
    print(f"start cost {cost(results):.4f}")
    report(start, results)
    if args.check:
        return

    count = [0]

    def f(x):
        count[0] += 1
        try:
            return cost(evaluate(from_unit(x, start), f"step{count[0] % 2}", args.jobs))
        except RuntimeError as failure:
            print(failure)
            return 1e6

    best, score = nelder_mead(f, to_unit(start), 0.08, args.iterations)
    values = from_unit(best, start)
    results = evaluate(values, "final", args.jobs)
    print(f"final cost {cost(results):.4f} after {count[0]} evaluations")
    report(values, results)
    if not args.no_write:
        write_values(values)


if __name__ == "__main__":
    main()
