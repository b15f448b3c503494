import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adc  # noqa: E402


def test_trtol_follows_the_solver(tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    control = adc.write_deck(environment, tmp_path).read_text().split(".control")[1].splitlines()
    assert control.index("set xtrtol=1") < control.index("run") < control.index("resume")
    solver = adc.Solver(adc.SOLVER.ramp, adc.SOLVER.run, trtol=3)
    deck = adc.write_deck(environment, tmp_path, solver=solver).read_text()
    assert "set xtrtol=3" in deck and "set xtrtol=1" not in deck
