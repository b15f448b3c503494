import re

import numpy as np

from ardelt.spice import SimulationError

# A node must move against at least this swing, so that quiet nodes do not win on noise.
SWING_FLOOR = 0.01
WINDOWS = [("0-5 ns", 0.0), ("5-10 ns", 5e-9), ("10-20 ns", 10e-9), ("20-30 ns", 20e-9),
           ("30-50 ns", 30e-9), ("50-100 ns", 50e-9), ("rest", 100e-9)]
UNMAPPED = "unmapped"
KIT_INTERNAL = re.compile(r"\.x[^.]*\.(1|dt)$")

BENCH_NODES = {"vdd", "vref_source", "vref", "clock_source", "clock_drive", "clk", "calibrated",
               "frames", "difference", "positive_source", "negative_source", "vinp", "vinn",
               "ready_monitor"}

# TOP-LEVEL NETS OF THE CONVERTER
TOP_NETS = {
    **{phase: ("phase buffers", phase.upper())
       for phase in ("ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "ph2d", "ph2db")},
    "strobe": ("strobe and logic clock", "STROBE"),
    "ckl": ("strobe and logic clock", "CKL"),
    "d": ("comparator latch", "D"),
    "db": ("comparator latch", "DB"),
    "o1p": ("first OTA", "outputs O1P O1N"),
    "o1n": ("first OTA", "outputs O1P O1N"),
    "cm1": ("first OTA", "common mode CM1"),
    "x2p": ("second OTA", "summing X2P X2N"),
    "x2n": ("second OTA", "summing X2P X2N"),
    "o2p": ("second OTA", "outputs O2P O2N"),
    "o2n": ("second OTA", "outputs O2P O2N"),
    "cm2": ("second OTA", "common mode CM2"),
    "ib1": ("bias", "IB1"),
    "ib2": ("bias", "IB2"),
    "bias_ok": ("bias", "BIAS_OK"),
    "rst": ("RST and CAL buffers", "RST"),
    "cal": ("RST and CAL buffers", "CAL"),
    "rst_level": ("logic bridges", "rst_level"),
    "cal_level": ("logic bridges", "cal_level"),
    "rstl": ("logic bridges", "RSTL"),
    "call": ("logic bridges", "CALL"),
}

# NETS INSIDE THE BLOCKS
COMPARATOR = [
    (r"(xp|xn|yp|yn|t)", "comparator regeneration"),
    (r"(ypb|ynb)", "comparator latch"),
    (r"(s|r)m?\d?", "comparator latch"),
    (r"(d)m", "comparator latch"),
    (r"em\d", "comparator latch", "DB"),
]
CLOCK_GENERATOR = [
    (r"(clkb|clki)", "clock input buffer"),
    (r"(n[12])m?", "clock delay stages"),
    (r"(s[12][a-d]?|t[12])[np]?", "clock delay stages"),
]
SWITCH_NETWORK = [
    (r"(cal|sig|sht|dp|dn|rs)[bm]?", "gates"),
    (r"(lsp|lsn|lrp|lrn|rpp|rpn)", "plates"),
]


def match(rules, net):
    """The first rule whose pattern takes the whole net, as (block, event), or None."""
    for pattern, block, *event in rules:
        found = re.fullmatch(pattern, net)
        if found:
            name = event[0] if event else (found.group(1) if found.groups() else net).upper()
            return block, name
    return None


def network(integrator, net):
    found = match(SWITCH_NETWORK, net)
    return (f"{integrator} integrator {found[0]}", found[1]) if found else None


def classify(node):
    """Block and event of a node of the whole-converter bench, by its hierarchical name.

    The first integrator may be the schematic (xinteg1.xnetwork.sig) or Magic's flat
    extraction (xinteg1.xnetwork_sig); both map alike. A node that no rule takes is
    returned as (UNMAPPED, node).
    """
    parts = node.lower().split(".")
    chain, net = parts[:-1], parts[-1]
    found = None
    if not chain:
        found = ("bench", net) if net in BENCH_NODES else None
    elif chain == ["xclockdriver"]:
        found = ("bench", "clock driver")
    elif chain[0] == "xadc":
        inner = chain[1:]
        if chain[1:2] == ["xinteg1"] and len(chain) == 2 and "_" in net:
            instance, rest = net.split("_", 1)
            inner, net = ["xinteg1", instance], rest
        if not inner:
            found = TOP_NETS.get(net)
        elif inner == ["xclocks"]:
            found = match(CLOCK_GENERATOR, net)
        elif inner == ["xcomparator"]:
            found = match(COMPARATOR, net)
        elif inner == ["xinteg1"]:
            found = ("first OTA", "summing XP XN") if net in ("xp", "xn") else None
        elif inner == ["xinteg1", "xnetwork"]:
            found = network("first", net)
        elif inner == ["xinteg1", "xamplifier"]:
            found = ("first OTA", net.upper())
        elif inner == ["xinteg1", "net"]:
            found = ("first integrator wiring", "unnamed nets")
        elif inner == ["xnetwork2"]:
            found = network("second", net)
        elif inner == ["xamplifier2"]:
            found = ("second OTA", net.upper())
        elif inner == ["xbias"]:
            found = ("bias", net.upper())
        elif inner == ["xrstbuffer"]:
            found = ("RST and CAL buffers", "RST")
        elif inner == ["xcalbuffer"]:
            found = ("RST and CAL buffers", "CAL")
    return found if found else (UNMAPPED, node)


# NETLISTS

def subcircuit_nets(text, name):
    """Nets of a subcircuit other than its ports, from a SPICE netlist's text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.split()[0].lower() == ".subckt" and line.split()[1] == name)
    except StopIteration:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    ports = set(word for word in lines[start].split()[2:] if "=" not in word)
    nets = set()
    for line in lines[start + 1:]:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if words[0].lower() == ".ends":
            return sorted(nets - ports - {"0"})
        if kind == "x":
            nets.update(words[1:-1])
        elif kind in "rcl":
            nets.update(words[1:3])
        elif kind == "m":
            nets.update(words[1:5])
        else:
            raise SimulationError(f"unknown element in {name}: {line!r}")
    raise SimulationError(f"subcircuit {name} has no .ends")


# RUNS

def node_voltages(vectors):
    """Time and the voltage of every circuit node of a raw file's vectors.

    Branch currents and the internal nodes of the kit's devices are left out: those of the
    compact models (names with '#'), the MIM capacitor's node behind its 55 mohm series
    resistor (NAME.1), which follows the plus terminal, and the resistors' temperature (NAME.dt).
    """
    if "time" not in vectors:
        raise SimulationError("the run holds no time vector")
    times = np.asarray(vectors["time"], dtype=float)
    voltages = {}
    for name, values in vectors.items():
        found = re.fullmatch(r"v\((.+)\)", name)
        if found and "#" not in found.group(1) and not KIT_INTERNAL.search(found.group(1)):
            voltages[found.group(1).lower()] = values
    if len(times) < 2:
        raise SimulationError(f"the run holds {len(times)} time points")
    if not voltages:
        raise SimulationError("the run holds no node voltages")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise SimulationError("the run's time points are not finite and rising")
    return times, voltages


def require(voltages, nodes):
    missing = [node for node in nodes if node.lower() not in voltages]
    if missing:
        raise SimulationError(f"the run lacks {len(missing)} nodes: {', '.join(missing[:5])}")


def step_owners(voltages, floor=SWING_FLOOR):
    """For each accepted step, the node that moved most in it against its swing over the run.

    The swing is the node's range over the run, at least floor. Returns one name a step,
    the step from point k-1 to point k at index k-1.
    """
    names = sorted(voltages)
    if not names:
        raise SimulationError("no nodes to attribute steps to")
    table = np.array([np.asarray(voltages[name], dtype=float) for name in names])
    if table.shape[1] < 2:
        raise SimulationError(f"the run holds {table.shape[1]} time points")
    if not np.all(np.isfinite(table)):
        bad = [name for name, row in zip(names, table) if not np.all(np.isfinite(row))]
        raise SimulationError(f"non-finite voltages on {', '.join(bad[:5])}")
    swing = np.maximum(table.max(axis=1) - table.min(axis=1), floor)
    moves = np.abs(np.diff(table, axis=1)) / swing[:, None]
    return np.array(names)[np.argmax(moves, axis=0)]


def clock_edges(times, values):
    """Times at which a clock crosses the middle of its range, rising or falling."""
    values = np.asarray(values, dtype=float)
    if len(values) != len(times) or len(values) < 2 or not np.all(np.isfinite(values)):
        raise SimulationError("the clock holds no finite waveform on the run's time points")
    middle = 0.5 * (values.max() + values.min())
    above = values > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[crossings], values[crossings + 1]
    fraction = (middle - before) / (after - before)
    return times[crossings] + fraction * (times[crossings + 1] - times[crossings])


# TALLY

def tally(times, labels, edges):
    """Steps a clock for each label and window after the latest edge, between the first and last edge.

    labels holds one label a step, as step_owners returns. The edges count both polarities,
    so two edges make a clock. Returns {label: array of points a clock, one a window}.
    """
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    labels = np.asarray(labels)
    if len(labels) != len(times) - 1:
        raise SimulationError(f"{len(labels)} labels for {len(times) - 1} steps")
    if len(edges) < 3:
        raise SimulationError(f"{len(edges)} clock edges, 3 at least expected")
    clocks = (len(edges) - 1) / 2
    ends = times[1:]
    inside = (ends > edges[0]) & (ends <= edges[-1])
    latest = edges[np.searchsorted(edges, ends[inside], side="left") - 1]
    window = np.searchsorted([start for _, start in WINDOWS], ends[inside] - latest, side="right") - 1
    counts = {}
    for label, index in zip(labels[inside], window):
        counts.setdefault(label, np.zeros(len(WINDOWS)))[index] += 1
    return {label: row / clocks for label, row in counts.items()}


def table(title, rows):
    """A Markdown table of points a clock, one row a label, largest total first, with a total row."""
    head = [title] + [name for name, _ in WINDOWS] + ["total"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    total = np.zeros(len(WINDOWS))
    for label, row in sorted(rows.items(), key=lambda item: -item[1].sum()):
        lines.append("| " + " | ".join([label] + [f"{value:.1f}" for value in row]
                                       + [f"{row.sum():.1f}"]) + " |")
        total += row
    lines.append("| total | " + " | ".join(f"{value:.1f}" for value in total) + f" | {total.sum():.1f} |")
    return "\n".join(lines)
