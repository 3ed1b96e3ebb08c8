"""ngspice runs of the command benches: a project deck completed with the sign-off's corner."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# guard against a hung simulator only; a run that hits it has failed
TIME_LIMIT_S = 3600

FATAL = re.compile(r"simulation interrupted|no simulations run|incomplete or empty netlist|"
                   r"timestep too small|singular matrix|could not find|unknown subckt",
                   re.IGNORECASE)


class SimulationError(Exception):
    pass


def corner_files():
    """The sign-off's header and cell netlist for this corner, and the run folder."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run under signoff)")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def complete(deck, header, netlist, params=None):
    """Deck text with the corner's includes after its title line, and $ROOT resolved."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise SimulationError(f"{deck}: the first line must be the title")
    added = [f'.include "{header}"', f'.include "{netlist}"']
    added += [f".param {name}={value}" for name, value in (params or {}).items()]
    text = "\n".join([lines[0], *added, *lines[1:]]) + "\n"
    return text.replace("$ROOT", str(ROOT))


def run(deck, name, params=None):
    """Runs DECK in the run folder as NAME.sp and returns its log; raises if the run failed."""
    folder, header, netlist = corner_files()
    path = folder / f"{name}.sp"
    path.write_text(complete(ROOT / deck, header, netlist, params))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, errors="replace", timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {TIME_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = FATAL.search(log)
    if result.returncode or fatal:
        reason = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {folder / (name + '.log')}")
    return log
