"""Icarus runs of the sequencer benches"""

import os
import re
import subprocess
from pathlib import Path

from . import netlist
from .bench import BenchError, say

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]

# Defines for the kit's cell models
DEFINES = [
    "FUNCTIONAL",      # picks the models without specify blocks, whose min:typ:max delays Icarus warns about by the thousand
    "UNIT_DELAY=#1",   # every flop model puts `UNIT_DELAY before its primitive, and a delay keeps flop-to-flop transfers free of races
]
# USE_POWER_PINS stays undefined, because the synthesized netlist has no supply pins.

# Lines that the benches print, besides figures
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
FATAL = re.compile(r"^(?:FATAL|ERROR)\b.*$", re.M)


def compile_bench(folder, top, sources, parameters=None, name=None, kit=True):
    """Compile a bench, with the kit's cell models unless kit is false; a compile error ends the bench."""
    name = name or top
    output = Path(folder) / f"{name}.vvp"
    models = KIT_MODELS if kit else []
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-D{define}" for define in DEFINES] if kit else []
    for key, value in (parameters or {}).items():
        command.append(f"-P{top}.{key}={value!r}" if isinstance(value, float) else f"-P{top}.{key}={value}")
    command += [str(source) for source in sources] + [str(model) for model in models]
    missing = [str(path) for path in list(sources) + models if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing source for {name}: {', '.join(missing)}")
    (Path(folder) / f"{name}.command").write_text(" ".join(command) + "\n")
    say(f"compiling {name}")
    done = subprocess.run(command, capture_output=True, text=True)
    log = Path(folder) / f"{name}.compile.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        first = next((line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()), "")
        raise BenchError(f"iverilog failed on {name} (exit {done.returncode}) {first}; see {log}")
    return output


def run_bench(folder, compiled, prefix, timeout_s):
    """Run a compiled bench; a fatal, a crash or a time-out ends the bench."""
    log = Path(folder) / f"{Path(compiled).stem}.log"
    say(f"running {Path(compiled).name}")
    try:
        done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as expired:
        partial = expired.stdout or ""
        log.write_text(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise BenchError(f"{prefix} ran past {timeout_s} s of wall time; see {log}")
    text = done.stdout + done.stderr
    log.write_text(text)
    if FATAL.search(text):
        raise BenchError(f"{prefix} stopped on a fatal error: {FATAL.search(text)[0]}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {prefix}; see {log}")
    return text


def read_output(text, prefix, figures, listed):
    """Figures of a bench's output, with every other line either progress or a listed item.

    Lines that start with one of the words in listed are returned apart.
    Anything else, a missing figure or a missing end line fails."""
    values = {}
    items = []
    ended = False
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if line == f"{prefix}: done":
            ended = True
            continue
        if line.startswith(f"{prefix}: "):
            say(line)
            continue
        if any(line.startswith(word + " ") for word in listed):
            items.append(line)
            say(line)
            continue
        found = FIGURE.match(line)
        if found and found[1] in figures:
            if found[1] in values:
                raise BenchError(f"{prefix} printed {found[1]} twice")
            values[found[1]] = found[2]
            continue
        raise BenchError(f"{prefix} printed a line that the bench can't read: {line!r}")
    if not ended:
        raise BenchError(f"{prefix} did not reach its end")
    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"{prefix} did not print {', '.join(missing)}")
    return values, items


def print_figures(values):
    """Print figures as the bench printed them, for the sign-off tool."""
    for name, value in values.items():
        print(f"{name} = {value}", flush=True)


def verilog_instances(text, source="netlist"):
    """Instance name and cell of every cell in a gate-level netlist, named as the SPICE conversion names them."""
    try:
        modules = netlist.Parser(netlist.tokenize(text, source), source).modules()
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from error
    if len(modules) != 1:
        raise BenchError(f"{source}: {len(modules)} modules, expected one")
    found = {}
    for instance in modules[0]["instances"]:
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])
        if name.lower() in found:
            raise BenchError(f"{source}: instance {name} appears twice")
        found[name.lower()] = (name, instance["cell"])
    return modules[0]["name"], found


def spice_instances(text, subcircuit, source="netlist"):
    """Instance name and cell of every X line inside one subcircuit of a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = {}
    inside = seen = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            if seen:
                raise BenchError(f"{source}: subcircuit {subcircuit} is defined twice")
            inside = seen = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            if keyword in found:
                raise BenchError(f"{source}: instance {words[0]} appears twice")
            found[keyword] = (words[0], cell)
    if not seen:
        raise BenchError(f"{source}: no subcircuit {subcircuit}")
    return found


def compare_instances(verilog_text, spice_text, verilog_source="verilog", spice_source="spice"):
    """Fail unless both netlists hold the same cell instances, each of the same cell."""
    module, verilog = verilog_instances(verilog_text, verilog_source)
    spice = spice_instances(spice_text, module, spice_source)
    problems = []
    for key in sorted(set(verilog) - set(spice)):
        problems.append(f"{verilog[key][0]} ({verilog[key][1]}) only in {verilog_source}")
    for key in sorted(set(spice) - set(verilog)):
        problems.append(f"{spice[key][0]} ({spice[key][1]}) only in {spice_source}")
    for key in sorted(set(verilog) & set(spice)):
        if verilog[key][1].lower() != spice[key][1].lower():
            problems.append(f"{verilog[key][0]} is {verilog[key][1]} in {verilog_source} and {spice[key][1]} in {spice_source}")
    if problems:
        raise BenchError(f"the simulated netlist differs from the SPICE netlist: {'; '.join(problems[:5])}"
                         + (f" and {len(problems) - 5} more" if len(problems) > 5 else ""))
    return len(verilog)
