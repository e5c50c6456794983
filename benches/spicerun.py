"""ngspice runs for the command benches, on the corner that signoff gives."""

import copy
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from edges import MeasurementError, read_table

ROOT = Path(__file__).resolve().parents[1]
UPPER_LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/pll_top.spice", "spice/oscillator.spice")
# signoff runs up to eight bench corners at once, so a bench takes an eighth of the machine
WORKERS = max(1, (os.cpu_count() or 1) // 8)
STARTED = time.monotonic()
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    pass


class Corner:
    """The corner's header, netlist and run folder, from signoff's environment."""

    def __init__(self, bench):
        self.bench = bench
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run through signoff") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "spice/spiceinit", self.folder / ".spiceinit")
        self.runs = 0
        # corrected restarts by deck, shared with the workers
        self.restarts = {}

    def worker(self, name):
        """The same corner, running in a folder of its own below this one."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "spice/spiceinit", other.folder / ".spiceinit")
        other.runs = 0
        return other

    def at(self, name, temperature, vdd):
        """The same process at another temperature and supply, with a header and folder of its own."""
        other = self.worker(name)
        other.vdd, other.temperature, other.name = vdd, temperature, f"{self.name}_{name}"
        text = self.header.read_text()
        text, found_temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", text)
        text, found_vdd = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if found_temp != 1 or found_vdd != 1:
            raise SimulationError(f"{self.header} does not set .temp and vdd once each")
        other.header = other.folder / "header.spice"
        other.header.write_text(text)
        return other

    def side_by_side(self, jobs, workers=WORKERS):
        """Each job(corner) in its own worker folder, at most workers at a time; results by name.

        Every job is waited for before the first failure is raised, so no ngspice run outlives the bench.
        """
        corners = {name: self.worker(name) for name in jobs}
        with ThreadPoolExecutor(max(1, workers)) as pool:
            futures = {name: pool.submit(job, corners[name]) for name, job in jobs.items()}
        self.runs += sum(corner.runs for corner in corners.values())
        return {name: future.result() for name, future in futures.items()}

    def deck(self, title, body, control, includes=UPPER_LEVELS, options=("method=trap", "klu")):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / include}" for include in includes]
        lines += ["", *body, ".control", "set num_threads=1"]
        lines += [f"option {option}" for option in options]
        lines += [*control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        """Run one deck in the corner's folder and return its log."""
        self.runs += 1
        started = time.monotonic()
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, PDK="ihp-sg13g2", VASPREL_ROOT=str(ROOT))
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment)
        report = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} in {name}, see {log}")
        for line in report.splitlines():
            lowered = line.lower().strip()
            if lowered.startswith("error") or "timestep too small" in lowered or "fatal" in lowered:
                raise SimulationError(f"ngspice reported '{line.strip()}' in {log}")
        print(f"{self.bench}: {name} took {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
        return log

    def transient(self, name, title, body, step, stop, vectors, saves=None, start=0.0, includes=UPPER_LEVELS):
        """One transient that writes only the vectors the bench reads back."""
        saves = saves or sorted({node for expression in vectors.values() for node in re.findall(r"[vi]\([^)]*\)", expression)})
        body = list(body) + [f".save {' '.join(saves)}"]
        control = [f"tran {step:.4g} {stop:.6e} {start:.6e}", f"wrdata {name}.dat {' '.join(vectors.values())}"]
        self.run(name, self.deck(title, body, control, includes))
        return read_table(self.folder / f"{name}.dat", list(vectors))


def figures(log, names):
    """The named figures a deck printed as 'name = number'; a missing one fails."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{log}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def band_sources(code, vdd, nodes=("b0", "b1", "b2", "b3")):
    """Band code as supply-level sources, bit 0 first."""
    if not 0 <= code < 2 ** len(nodes):
        raise ValueError(f"band code {code} out of range")
    return [f"v{node} {node} 0 {vdd * ((code >> index) & 1)}" for index, node in enumerate(nodes)]


def run_cost():
    """Wall seconds since the bench started and processor seconds of the bench and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - STARTED, own.ru_utime + children.ru_utime


def main_guard(bench, function):
    """Run a bench's main, turning a failed simulation or measurement into a non-zero exit.

    A bench that ends cleanly also prints its own cost, for the table of CI time.
    """
    try:
        function()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"{bench}: {error}")
    wall, processor = run_cost()
    print(f"bench_wall_s = {wall:.1f}")
    print(f"bench_cpu_s = {processor:.1f}")
