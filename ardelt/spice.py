import os
import re
import subprocess
from pathlib import Path

import numpy as np

LEVEL = {"0": 0, "1": 1}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) =(?: (.*))?$")


class SimulationError(RuntimeError):
    pass


class StepTooSmall(SimulationError):
    pass


# EPRINT TABLES

def parse_eprint(text, nodes):
    """Changes of digital nodes printed by eprint, as {node: (times, levels)}.

    Every node must appear in the table header and every row must carry a
    0 or 1 for each node, so an unknown state or a garbled row is an error.
    """
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise SimulationError("no eprint table in the log")

    header = []
    row = start + 1
    while row < len(lines) and lines[row].strip():
        header.append(lines[row].strip().lower())
        row += 1
    missing = [node for node in nodes if node.lower() not in header]
    if missing:
        raise SimulationError(f"eprint table lacks {', '.join(missing)}")

    while row < len(lines) and not lines[row].strip():
        row += 1

    times = []
    values = []
    while row < len(lines) and lines[row].strip():
        fields = lines[row].split()
        if len(fields) != len(header) + 1:
            raise SimulationError(f"garbled eprint row: {lines[row]!r}")
        try:
            time = float(fields[0])
            levels = [LEVEL[field[0]] for field in fields[1:]]
        except (ValueError, KeyError):
            raise SimulationError(f"unknown state or garbled row: {lines[row]!r}")
        times.append(time)
        values.append(levels)
        row += 1
    if not times:
        raise SimulationError("empty eprint table")

    times = np.array(times)
    values = np.array(values)
    return {node: (times, values[:, header.index(node.lower())]) for node in nodes}


def level_at(changes, time):
    times, levels = changes
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise SimulationError(f"no level known at {time:g} s")
    return int(levels[index])


def rising_edges(changes):
    times, levels = changes
    rises = np.flatnonzero((levels[1:] == 1) & (levels[:-1] == 0)) + 1
    return times[rises]


# FIGURES

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2) or "")
            except ValueError:
                raise SimulationError(f"garbled figure: {line.strip()!r}")
    return figures


# RUNS

def signoff_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines += ["set num_threads=1", "set ng_nomodcheck"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, timeout):
    """Runs a deck and returns its standard output; progress and messages go to a .err file."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    messages = folder / (Path(deck).stem + ".err")
    with open(log, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=err, timeout=timeout)
    text = log.read_text(errors="replace")
    everything = text + messages.read_text(errors="replace")
    if "Timestep too small" in everything:
        raise StepTooSmall(f"ngspice stopped with a time step too small, see {messages}")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    for marker in ("simulation(s) aborted", "could not be simulated"):
        if marker in everything:
            raise SimulationError(f"ngspice reported '{marker}', see {log}")
    return text


# RAW FILES

def _unique_names(listed):
    """Vector names with every repeat kept, the later copies as NAME#2, NAME#3 and so on."""
    names = []
    for name in listed:
        copies = sum(1 for known in names if known.split("#")[0] == name)
        names.append(name if copies == 0 else f"{name}#{copies + 1}")
    return names


def parse_ascii_raw(text):
    """Real vectors of the first plot of an ngspice ASCII raw file, as {name: array}.

    A name that recurs keeps every copy, the later ones as NAME#2, NAME#3 and so on.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError("not an ngspice ASCII raw file")

    names = _unique_names(line.split()[1] for line in lines[start:start + count])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise SimulationError(f"raw file holds {len(numbers)} fields, {points * (count + 1)} expected")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise SimulationError("garbled value in the raw file")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_binary_raw(path):
    """Real vectors of an ngspice binary raw file of one plot, as {name: array}.

    A name that recurs keeps every copy, the later ones as NAME#2, NAME#3 and so on.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not an ngspice binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        listed = [line.split()[1] for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"garbled header in {path}")
    if "complex" in flags:
        raise SimulationError(f"{path} holds complex vectors")
    if len(listed) != count:
        raise SimulationError(f"{path} names {len(listed)} vectors, {count} expected")
    names = _unique_names(listed)
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * points * count:
        raise SimulationError(f"{path} holds {len(body)} bytes of values, {8 * points * count} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
