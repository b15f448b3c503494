import os
from pathlib import Path

import numpy as np
import pytest

from ardelt import points, spice

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

INVERTERS = """two kit inverters switching 10 ns apart
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vdd 0 1.2
Vfirst first_in 0 pulse(0 1.2 10n 0.5n 0.5n 100n 200n)
Vsecond second_in 0 pulse(0 1.2 20n 0.5n 0.5n 100n 200n)
Xfirst first_out first_in vdd 0 sg13g2_inv_1
Xsecond second_out second_in vdd 0 sg13g2_inv_1
Cfirst first_out 0 5f
Csecond second_out 0 5f
.tran 10p 40n 0 1n
.control
save all
run
set filetype=binary
write inverters.raw
.endc
.end
"""


# KNOWN ANSWER

@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverters")
    spice.write_spiceinit(folder)
    deck = folder / "inverters.sp"
    deck.write_text(INVERTERS.format(kit=KIT))
    spice.run_ngspice(deck, folder, timeout=60)
    return points.node_voltages(spice.read_binary_raw(folder / "inverters.raw"))


def test_each_edge_owns_its_points(inverters):
    times, voltages = inverters
    assert sorted(voltages) == ["first_in", "first_out", "second_in", "second_out", "vdd"]
    events = np.array([owner.split("_")[0] for owner in points.step_owners(voltages)])
    ends = times[1:]
    first = (ends > 10e-9) & (ends <= 15e-9)
    second = (ends > 20e-9) & (ends <= 25e-9)
    assert np.all(events[first] == "first") and np.sum(first) >= 8
    assert np.all(events[second] == "second") and np.sum(second) >= 8


def test_inverter_windows(inverters):
    times, voltages = inverters
    events = [owner.split("_")[0] for owner in points.step_owners(voltages)]
    edges = np.concatenate([points.clock_edges(times, voltages["first_in"]),
                            points.clock_edges(times, voltages["second_in"]), [30e-9]])
    assert edges[:2] == pytest.approx([10.25e-9, 20.25e-9], abs=0.05e-9)
    # two edges and the end make one clock; the first inverter settles within 10 ns of its edge
    counts = points.tally(times, events, edges)
    assert counts["first"][0] >= 8 and counts["second"][0] >= 8
    assert np.all(counts["first"][2:] == 0)


# ATTRIBUTION

def test_larger_relative_move_wins():
    steady = np.zeros(4)
    a = np.array([0.0, 0.2, 0.2, 1.0])
    b = np.array([0.0, 0.5, 1.0, 1.0])
    assert list(points.step_owners({"a": a, "b": b, "c": steady})) == ["b", "b", "a"]
    assert list(points.step_owners({"a": b, "b": a, "c": steady})) == ["a", "a", "b"]


def test_move_is_against_swing():
    small = np.array([0.0, 0.1, 0.1])
    large = np.array([0.0, 0.3, 1.0])
    assert list(points.step_owners({"small": small, "large": large})) == ["small", "large"]


def test_quiet_node_does_not_win_on_noise():
    quiet = np.array([0.0, 1e-6, 0.0])
    busy = np.array([0.0, 0.05, 1.0])
    assert list(points.step_owners({"quiet": quiet, "busy": busy})) == ["busy", "busy"]
    assert list(points.step_owners({"quiet": quiet, "busy": busy}, floor=0))[0] == "quiet"


def test_windows_after_latest_edge():
    edges = np.array([0.0, 100e-9, 200e-9, 300e-9, 400e-9])
    times = np.array([0, 2e-9, 7e-9, 60e-9, 100e-9, 103e-9, 125e-9, 180e-9, 390e-9, 401e-9])
    labels = ["x", "x", "y", "y", "x", "z", "z", "y", "x"]
    counts = points.tally(times, labels, edges)
    assert counts["x"] == pytest.approx([1.0, 0.5, 0, 0, 0, 0, 0])
    assert counts["y"] == pytest.approx([0, 0, 0, 0, 0, 1.0, 0.5])
    assert counts["z"] == pytest.approx([0, 0, 0, 0.5, 0, 0.5, 0])


def test_clock_edges_both_ways():
    times = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    clock = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert points.clock_edges(times, clock) == pytest.approx([1.5, 3.5])


def test_kit_internal_nodes_left_out():
    vectors = {name: np.arange(3.0) for name in
               ["time", "v(xadc.xclocks.t1)", "v(xadc.xclocks.xct11.1)", "v(xadc.xbias.xr1.dt)",
                "v(n.xadc.xclocks.xmst11n.nsg13_lv_nmos#gp)", "i(vsupply)"]}
    _, voltages = points.node_voltages(vectors)
    assert sorted(voltages) == ["xadc.xclocks.t1"]


# NAMES

@pytest.mark.parametrize("node, block, event", [
    ("xadc.xclocks.s1an", "clock delay stages", "S1A"),
    ("xadc.xclocks.s1n", "clock delay stages", "S1"),
    ("xadc.xclocks.t2p", "clock delay stages", "T2"),
    ("xadc.xclocks.clkb", "clock input buffer", "CLKB"),
    ("xadc.ph1db", "phase buffers", "PH1DB"),
    ("xadc.strobe", "strobe and logic clock", "STROBE"),
    ("xadc.xcomparator.yn", "comparator regeneration", "YN"),
    ("xadc.xcomparator.rm2", "comparator latch", "R"),
    ("xadc.xcomparator.em1", "comparator latch", "DB"),
    ("xadc.xinteg1.xnetwork_shtm", "first integrator gates", "SHT"),
    ("xadc.xinteg1.xnetwork.shtm", "first integrator gates", "SHT"),
    ("xadc.xinteg1.xnetwork_rpp", "first integrator plates", "RPP"),
    ("xadc.xinteg1.xamplifier_flyoutp", "first OTA", "FLYOUTP"),
    ("xadc.xinteg1.xn", "first OTA", "summing XP XN"),
    ("xadc.xnetwork2.dpb", "second integrator gates", "DP"),
    ("xadc.xcalbuffer.net1", "RST and CAL buffers", "CAL"),
    ("xadc.rstl", "logic bridges", "RSTL"),
    ("clock_drive", "bench", "clock_drive"),
    ("xadc.xclocks.unknown", points.UNMAPPED, "xadc.xclocks.unknown"),
])
def test_classify(node, block, event):
    assert points.classify(node) == (block, event)


def test_subcircuit_nets():
    text = (".subckt top A B\nX1 A mid\n+ B cell w=1u\n.ends\n"
            ".subckt cell P Q R\nX0 P inner Q sg13_lv_nmos w=1u l=1u\nC1 inner R 1f\n"
            "* X9 hidden P Q cell\n.ends cell\n")
    assert points.subcircuit_nets(text, "top") == ["mid"]
    assert points.subcircuit_nets(text, "cell") == ["inner"]
    with pytest.raises(spice.SimulationError):
        points.subcircuit_nets(text, "absent")


# FAULTS

def test_missing_node_fails():
    with pytest.raises(spice.SimulationError):
        points.require({"a": np.zeros(3)}, ["a", "clk"])


def test_empty_run_fails():
    with pytest.raises(spice.SimulationError):
        points.step_owners({})
    with pytest.raises(spice.SimulationError):
        points.step_owners({"a": np.zeros(1)})
    with pytest.raises(spice.SimulationError):
        points.node_voltages({"time": np.zeros(0), "v(a)": np.zeros(0)})
    with pytest.raises(spice.SimulationError):
        points.node_voltages({"time": np.arange(3.0), "i(vdd)": np.zeros(3)})


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_fails(bad):
    with pytest.raises(spice.SimulationError):
        points.step_owners({"a": np.array([0.0, bad, 1.0]), "b": np.zeros(3)})
    with pytest.raises(spice.SimulationError):
        points.node_voltages({"time": np.array([0.0, bad, 2.0]), "v(a)": np.zeros(3)})
    with pytest.raises(spice.SimulationError):
        points.clock_edges(np.arange(3.0), np.array([0.0, bad, 1.0]))


def test_too_few_edges_fail():
    with pytest.raises(spice.SimulationError):
        points.tally(np.arange(4.0), ["a"] * 3, [0.5, 1.5])


def test_truncated_raw_fails(tmp_path):
    times = np.linspace(0, 1e-9, 5)
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    values = np.column_stack([times, np.zeros(len(times))]).astype("<f8").tobytes()
    (tmp_path / "whole.raw").write_bytes(header.encode() + values)
    assert spice.read_binary_raw(tmp_path / "whole.raw")["time"] == pytest.approx(times)
    (tmp_path / "cut.raw").write_bytes(header.encode() + values[:-8])
    with pytest.raises(spice.SimulationError):
        spice.read_binary_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: t\nNo. Points: 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_binary_raw(tmp_path / "text.raw")
