import pytest

from ardelt import spice

TABLE = """
**** Results Data ****

Time or Step
ready
xadc.d_digital


0.000000000e+00    0s    1s
2.000000000e-06    1s    1s
3.000000000e-06    0s    0s
5.000000000e-06    1s    0s


**** Messages ****
"""


def test_parse_eprint():
    changes = spice.parse_eprint(TABLE, ["ready", "xadc.d_digital"])
    assert list(spice.rising_edges(changes["ready"])) == pytest.approx([2e-6, 5e-6])
    assert spice.level_at(changes["xadc.d_digital"], 2.5e-6) == 1
    assert spice.level_at(changes["xadc.d_digital"], 3e-6) == 0


def test_missing_node_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_eprint(TABLE, ["ready", "code_0"])


@pytest.mark.parametrize("row", ["2.0e-06    Us    1s", "2.0e-06    1s", "x    1s    1s"])
def test_garbled_row_fails(row):
    text = TABLE.replace("2.000000000e-06    1s    1s", row)
    with pytest.raises(spice.SimulationError):
        spice.parse_eprint(text, ["ready", "xadc.d_digital"])


def test_no_table_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_eprint("ngspice stopped\n", ["ready"])


def test_level_before_first_change_fails():
    changes = spice.parse_eprint(TABLE.replace("0.000000000e+00", "1.000000000e-06"), ["ready"])
    with pytest.raises(spice.SimulationError):
        spice.level_at(changes["ready"], 0.5e-6)


def test_parse_figures():
    figures = spice.parse_figures("pm_deg = 61.5\nnoise\nugf_mhz = 1.2e0\n")
    assert figures == {"pm_deg": 61.5, "ugf_mhz": 1.2}


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("ready2_s = \n")
