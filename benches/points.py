import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import timestep  # noqa: E402
from ardelt import points, spice  # noqa: E402

# Saved from before calibration starts (172 us at tt, 195 us at ss) to a clock past the 20th clock after it.
START = 150e-6
STOP = 360e-6
CLOCKS = 20
CLOCK = "clk"
RAW = "points.raw"
INTEGRATOR = "ardelt_integ1"


# MEASUREMENT

def integrator_nodes(netlist):
    """Node names in the run of the first integrator's own nets, read from the netlist that signoff wrote."""
    nets = points.subcircuit_nets(Path(netlist).read_text(errors="replace"), INTEGRATOR)
    nodes = [f"xadc.xinteg1.{net}".lower() for net in nets]
    unmapped = [node for node in nodes if points.classify(node)[0] == points.UNMAPPED]
    if unmapped:
        raise spice.SimulationError(f"no block for {', '.join(unmapped)}")
    return nodes


def analysed_edges(times, voltages, after):
    """The first 2 CLOCKS + 1 CLK edges from after, so that they bound CLOCKS whole clocks."""
    edges = points.clock_edges(times, voltages[CLOCK])
    if after < times[0]:
        raise spice.SimulationError(f"calibration started at {after:g} s, before the saved run")
    edges = edges[edges >= after][:2 * CLOCKS + 1]
    if len(edges) < 2 * CLOCKS + 1:
        raise spice.SimulationError(f"the run holds {(len(edges) - 1) // 2} clocks past calibration, "
                                    f"{CLOCKS} expected")
    return edges


def measure(folder, log, netlist):
    """Points a clock by block, by event and in all, over CLOCKS clocks from the start of calibration."""
    times, voltages = points.node_voltages(spice.read_binary_raw(Path(folder) / RAW))
    points.require(voltages, [CLOCK] + integrator_nodes(netlist))
    edges = analysed_edges(times, voltages, timestep.calibration_start(log))
    owners = points.step_owners(voltages)
    names = {owner: points.classify(owner) for owner in set(owners)}
    blocks = points.tally(times, [names[owner][0] for owner in owners], edges)
    events = points.tally(times, [" / ".join(names[owner]) for owner in owners], edges)
    return blocks, events


# RUN

def main():
    environment = spice.signoff_environment()
    folder = adc.run_folder(environment)
    deck = adc.write_deck(environment, folder, stop=STOP, start=START, raw=RAW, name="points")
    started = time.monotonic()
    log = spice.run_ngspice(deck, folder, timeout=3600)
    seconds = time.monotonic() - started

    blocks, events = measure(folder, log, environment["SIGNOFF_NETLIST"])
    report = "\n\n".join([points.table("block", blocks), points.table("block / event", events)])
    (folder / "points.md").write_text(report + "\n")
    print(report, flush=True)
    total = sum(row for row in blocks.values())
    for (name, _), value in zip(points.WINDOWS, total):
        print(f"points_{name.replace('-', '_to_').replace(' ', '_')} = {value:.1f}")
    print(f"points_per_clock = {total.sum():.1f}")
    print(f"clocks = {CLOCKS}")
    print(f"run_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
