import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adc  # noqa: E402
from ardelt import spice  # noqa: E402

PERIOD = adc.PERIOD
FRAME = 129 * PERIOD
START = 0.2e-3
# offset frame, first conversion, gain frame, second and third conversions
APPLIED = [0.4, 0.0, -0.4, 0.4, -0.4]


def pulses(intervals):
    points = [(0, 0)]
    for rise, fall in intervals:
        points += [(rise, 0), (rise + 2e-9, 1.2), (fall, 1.2), (fall + 2e-9, 0)]
    return "pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in points) + ")"


def sequence_deck(folder):
    """The adc deck's input sources, driven by a stand-in for the logic's RST, CAL and GCAL.

    RST is high from reset through the offset frame's reset clock, and for the first clock of
    every later frame, as the sequencer drives it.
    """
    deck = adc.write_deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}, folder).read_text()
    sources = deck[deck.index("* INPUT SEQUENCE"):deck.index("* CONVERTER")]
    resets = [(1e-6, START + PERIOD)] + [(START + k * FRAME, START + k * FRAME + PERIOD) for k in range(1, 5)]
    measures = []
    for frame in range(len(APPLIED)):
        for cycle in (0.5, 64, 128.5):
            name = f"frame{frame}_{int(2 * cycle)}"
            measures += [f"meas tran {name} find v(difference) at={START + frame * FRAME + cycle * PERIOD:.9g}",
                         f'echo "{name} = $&{name}"']
    text = "\n".join([
        "adc deck input sequence",
        ".subckt standin",
        f"Vcal cal 0 {pulses([(START, START + FRAME)])}",
        f"Vrst rst 0 {pulses(resets)}",
        f"Vgcal gcal 0 {pulses([(START + 2 * FRAME, START + 3 * FRAME)])}",
        ".ends",
        "Xadc standin",
        sources,
        f".tran 0.1u {START + 5 * FRAME + 10 * PERIOD:.9g} 0 0.5u",
        ".control", "run", *measures, ".endc", ".end", ""])
    path = folder / "sequence.sp"
    path.write_text(text)
    return path


def test_input_follows_the_five_frames(tmp_path):
    figures = spice.parse_figures(spice.run_ngspice(sequence_deck(tmp_path), tmp_path, timeout=120))
    for frame, applied in enumerate(APPLIED):
        # from the middle of the reset clock, where its PH1 starts, to the frame's last cycle
        for cycle in (0.5, 64, 128.5):
            assert figures[f"frame{frame}_{int(2 * cycle)}"] == pytest.approx(applied, abs=1e-6)



def test_trtol_follows_the_solver(tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    control = adc.write_deck(environment, tmp_path).read_text().split(".control")[1].splitlines()
    assert control.index("set xtrtol=1") < control.index("run") < control.index("resume")
    solver = adc.Solver(adc.SOLVER.ramp, adc.SOLVER.run, trtol=3)
    deck = adc.write_deck(environment, tmp_path, solver=solver).read_text()
    assert "set xtrtol=3" in deck and "set xtrtol=1" not in deck
