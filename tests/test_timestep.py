import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import timestep  # noqa: E402
from ardelt import spice  # noqa: E402

PERIOD = 7.8125e-6


def eprint_log(decisions, start=1e-6):
    """An eprint table with a CKL edge every period and D changing half a period before each."""
    rows = []
    for index, decision in enumerate(decisions):
        edge = start + index * PERIOD
        rows.append((edge - PERIOD / 2, "0s", f"{decision}s"))
        rows.append((edge, "1s", f"{decision}s"))
    lines = ["Time or Step", "xadc.ckl_digital", "xadc.d_digital", "", ""]
    lines += [f"{time:.9e}    {ckl}    {d}" for time, ckl, d in rows]
    return "\n".join(lines) + "\n\n"


def write_states(folder, x1, x2, start=1e-6):
    times = np.arange(0, start + (len(x1) + 1) * PERIOD, 10e-9)
    edges = start + np.arange(len(x1)) * PERIOD
    table = np.column_stack([times, np.interp(times, edges, x1), times, np.interp(times, edges, x2)])
    np.savetxt(Path(folder) / "states.txt", table)


def states(folder, decisions, x1, x2):
    write_states(folder, x1, x2)
    return timestep.clock_states(folder, eprint_log(decisions), 0.0)


@pytest.fixture
def clocks(monkeypatch):
    monkeypatch.setattr(timestep, "CLOCKS", 4)


def test_known_differences(tmp_path, clocks):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    reference = states(tmp_path / "a", [1, 0, 1, 1, 0], [0.1] * 5, [0.2] * 5)
    other = states(tmp_path / "b", [1, 1, 1, 1, 0], [0.1] * 5, [0.2, 0.2, 0.2035, 0.2, 0.2])
    found = timestep.differences(reference, other)
    assert found["decisions_differ"] == 1
    assert found["x2_mv"] == pytest.approx(3.5, abs=0.05)
    assert found["x1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert timestep.differences(other, reference) == found


def test_worst_of_unequal_differences(tmp_path, clocks):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    reference = states(tmp_path / "a", [1] * 5, [0.1] * 5, [0.0] * 5)
    other = states(tmp_path / "b", [1] * 5, [0.1] * 5, [0.0, -0.002, 0.0, 0.0007, 0.0])
    assert timestep.differences(reference, other)["x2_mv"] == pytest.approx(2.0, abs=0.05)


def test_short_run_fails(tmp_path, clocks):
    write_states(tmp_path, [0.0] * 3, [0.0] * 3)
    with pytest.raises(spice.SimulationError):
        timestep.clock_states(tmp_path, eprint_log([1, 0, 1]), 0.0)


def test_garbled_states_fail(tmp_path, clocks):
    (tmp_path / "states.txt").write_text("0 1 x\n")
    with pytest.raises(ValueError):
        timestep.clock_states(tmp_path, eprint_log([1] * 5), 0.0)
