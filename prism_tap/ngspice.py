"""ngspice runs of the command benches, each a project deck completed with the corner."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# guard against a hung simulator only; a run that reaches it has failed
RUN_MINUTES = 30

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|is not a valid .* line|^\s*undefined parameter|unable to open|"
    r"too (few|many) parameters for subcircuit|singular matrix|can't find", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# ngspice runs in the run folder

class Runner:
    def __init__(self, folder, header, netlist, includes=()):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.includes = list(includes)
        self.cpu_s = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(self.spiceinit())

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in kit_osdi(self.header.read_text())]
        lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
        return "\n".join(lines) + "\n"

    def deck(self, body, extra, parameters):
        """The body's title line, then the corner, the core, the project's files and the parameters."""
        title, _, rest = Path(body).read_text().partition("\n")
        if not title.strip() or title.startswith(("*", ".")):
            raise RunError(f"{body}: the first line must be the deck's title")
        includes = [self.header, self.netlist, *self.includes, *extra]
        lines = [title] + [f'.include "{path}"' for path in includes]
        lines += [f".param {name} = {float(value):.10g}" for name, value in (parameters or {}).items()]
        return ("\n".join(lines) + "\n" + rest).replace("$ROOT", str(ROOT))

    def run(self, name, body, output=None, extra=(), parameters=None):
        """Run one deck; return its data file, renamed after the run, or else its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        written = self.folder / (output or f"{name}.none")
        data = self.folder / f"{name}.txt"
        for stale in (written, data):
            stale.unlink(missing_ok=True)
        deck.write_text(self.deck(body, extra, parameters))

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        before = cpu_of_children()
        with open(log, "w") as file:
            try:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                      stdout=file, stderr=subprocess.STDOUT, timeout=60 * RUN_MINUTES)
            except subprocess.TimeoutExpired:
                raise RunError(f"{name}: ngspice ran past {RUN_MINUTES} minutes; see {log}") from None
        self.cpu_s += cpu_of_children() - before

        found = log_errors(log.read_text(errors="replace"))
        if done.returncode != 0 or found:
            reason = "; ".join(found[:2]) if found else f"exit code {done.returncode}"
            raise RunError(f"{name}: ngspice failed: {reason}; see {log}")
        if output is None:
            return log.read_text(errors="replace")
        if not written.exists():
            raise RunError(f"{name}: ngspice wrote no {output}; see {log}")
        written.rename(data)
        return data


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kit_osdi(header):
    """The kit's compiled models, beside the model libraries that the corner header loads."""
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", header, re.MULTILINE)
    if not match:
        raise RunError("the corner header has no .lib line of the kit's models")
    paths = sorted(Path(match.group(1), "osdi").glob("*.osdi"))
    if not paths:
        raise RunError(f"no compiled models in {match.group(1)}/osdi")
    return paths


def corner_runner(includes=()):
    """A runner on the sign-off's run folder, corner header and cell netlist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")
    return Runner(*(os.environ[name] for name in names), includes=includes)
