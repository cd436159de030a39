"""Bench runs under the sign-off tool"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines that void a run, as ngspice prints them
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open|no such vector|Too (few|many) parameters|could not find a valid modelname", re.M)


class BenchError(RuntimeError):
    """A run that failed or gave nothing to measure."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    """Print one figure the way the sign-off tool reads it."""
    print(f"{name} = {value:.{digits}g}", flush=True)


class Context:
    """Corner, folder, header and cell netlist of one run."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if name not in os.environ]
        if missing:
            raise BenchError(f"run this bench through signoff sim or signoff run; {', '.join(missing)} not set")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.ibias = float(os.environ.get("SIGNOFF_IBIAS", "10e-6"))
        self._cells = None

    def cells_text(self):
        if self._cells is None:
            self._cells = self.netlist.read_text()
        return self._cells

    def kit_cells(self, names):
        """A file with the kit cells that the bench drivers use, less those the cell netlist already defines."""
        defined = self.defined()
        wanted = [name for name in names if name.lower() not in defined]
        path = self.folder / "bench_cells.spice"
        parts = []
        if wanted:
            text = KIT_CELLS.read_text()
            for name in wanted:
                found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
                if not found:
                    raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
                parts.append(found[0])
        path.write_text("* Bench driver cells from the kit\n" + "\n".join(parts) + "\n")
        return path

    def defined(self):
        """Names of the subcircuits that the cell netlist defines, in lower case."""
        return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", self.cells_text())}

    def includes(self, *files):
        """Header, cell netlist and the project's hand-written levels, as .include lines.

        A hand-written level whose subcircuit the cell netlist already defines is
        a drawn cell, whose extraction the netlist holds, so it is left out.
        """
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        for name in files:
            path = Path(name) if Path(name).is_absolute() else ROOT / name
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            own = {found.lower() for found in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
            if own and own <= self.defined():
                say(f"{path.name}: its cells come from the cell netlist")
                continue
            lines.append(f'.include "{path}"')
        return "\n".join(lines)

    def simulate(self, name, deck):
        """Run one deck in batch mode; any ngspice failure ends the bench."""
        path = self.folder / f"{name}.spice"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        say(f"{self.corner}: running {name}")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        if done.returncode != 0 or FAILURE.search(text):
            bad = FAILURE.search(text)
            raise BenchError(f"ngspice failed on {name} ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}); see {log}")
        return text


def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(body):
    """Run a bench body and turn any failure into a non-zero exit with a reason."""
    try:
        body(Context())
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"bench CPU time {cpu_seconds():.0f} s")
