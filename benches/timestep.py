import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
from ardelt import spice  # noqa: E402

# 20 clocks past the start of calibration at tt
STOP = 335e-6
CLOCKS = 20
BEFORE_EDGE = 20e-9

TIGHT = "method=gear reltol=1e-3 chgtol=1e-16"
VARIANTS = {
    "reference": adc.Solver(TIGHT, TIGHT, maxstep=40e-9),
    "gear_maxstep_200n": adc.Solver(TIGHT, TIGHT, maxstep=200e-9),
    "gear_maxstep_1u": adc.Solver(TIGHT, TIGHT),
    "gear_chgtol_1e15": adc.Solver(TIGHT, "method=gear reltol=1e-3 chgtol=1e-15"),
    "gear_reltol_2e3": adc.Solver(TIGHT, "method=gear reltol=2e-3 chgtol=1e-15"),
    "trap_chgtol_1e16": adc.Solver(TIGHT, "method=trap reltol=1e-3 chgtol=1e-16"),
    "trap_reltol_2e3": adc.Solver(TIGHT, "method=trap reltol=2e-3 chgtol=1e-15"),
    "trap_reltol_3e3": adc.Solver(TIGHT, "method=trap reltol=3e-3 chgtol=1e-15"),
    "trap_reltol_5e3": adc.Solver(TIGHT, "method=trap reltol=5e-3 chgtol=1e-15"),
}


# COMPARISON

def clock_states(folder, log, after):
    """Decisions and x1, x2 just before the first CLOCKS + 1 CKL edges from after."""
    changes = spice.parse_eprint(log, ["xadc.ckl_digital", "xadc.d_digital"])
    edges = spice.rising_edges(changes["xadc.ckl_digital"])
    edges = edges[edges > after][:CLOCKS + 1]
    if len(edges) < CLOCKS + 1:
        raise spice.SimulationError(f"{folder} holds {len(edges)} clocks, {CLOCKS + 1} expected")
    table = np.loadtxt(Path(folder) / "states.txt")
    times = edges - BEFORE_EDGE
    decisions = np.array([spice.level_at(changes["xadc.d_digital"], edge - 1e-12) for edge in edges])
    x1 = np.interp(times, table[:, 0], table[:, 1])
    x2 = np.interp(times, table[:, 0], table[:, 3])
    return edges, decisions, x1, x2


def differences(reference, other):
    edges, decisions, x1, x2 = reference
    other_edges, other_decisions, other_x1, other_x2 = other
    return {
        "decisions_differ": int(np.sum(decisions != other_decisions)),
        "x1_mv": 1e3 * float(np.max(np.abs(x1 - other_x1))),
        "x2_mv": 1e3 * float(np.max(np.abs(x2 - other_x2))),
        "edge_shift_ns": 1e9 * float(np.max(np.abs(edges - other_edges))),
    }


def calibration_start(log):
    changes = spice.parse_eprint(log, ["xadc.cal_digital"])
    starts = spice.rising_edges(changes["xadc.cal_digital"])
    if len(starts) != 1:
        raise spice.SimulationError("the calibration frame did not start exactly once")
    return starts[0] - adc.PERIOD / 2


# RUNS

def main():
    environment = spice.signoff_environment()
    base = Path(environment["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "ardelt_cosim.vvp"
    reference = None
    failed = []
    for name, solver in VARIANTS.items():
        folder = base / name
        folder.mkdir(exist_ok=True)
        (folder / vvp.name).write_bytes(vvp.read_bytes())
        spice.write_spiceinit(folder)
        deck = adc.write_deck(environment, folder, stop=STOP, solver=solver, states=True)
        started = time.monotonic()
        try:
            log = spice.run_ngspice(deck, folder, timeout=3600)
        except spice.SimulationError as error:
            print(f"{name}: {error}", file=sys.stderr)
            print(f"{name}_stopped = 1")
            failed.append(name)
            continue
        print(f"{name}_seconds = {time.monotonic() - started:.1f}")
        if reference is None:
            after = calibration_start(log)
            reference = clock_states(folder, log, after)
            continue
        for figure, value in differences(reference, clock_states(folder, log, after)).items():
            print(f"{name}_{figure} = {value:.4g}" if isinstance(value, float) else f"{name}_{figure} = {value}")
    if reference is None:
        raise spice.SimulationError("the reference run did not finish")
    print(f"stopped_runs = {len(failed)}")


if __name__ == "__main__":
    main()
