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


RAW = """Title: probe
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_a	voltage-density
	2	onoise_a	voltage-density
Values:
 0	1.0
	2e-6
	3e-6

 1	10.0
	4e-6
	5e-6
"""


def test_parse_ascii_raw():
    vectors = spice.parse_ascii_raw(RAW)
    assert list(vectors["frequency"]) == [1.0, 10.0]
    assert list(vectors["onoise_a"]) == [2e-6, 4e-6]
    assert list(vectors["onoise_a#2"]) == [3e-6, 5e-6]


@pytest.mark.parametrize("text", [RAW.replace("\t5e-6\n", ""), RAW.replace("4e-6", "x"), "Title: probe\n"])
def test_bad_raw_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.parse_ascii_raw(text)


# RUNS

def write_deck(folder, control):
    deck = folder / "probe.sp"
    deck.write_text(f"probe\nR1 a 0 1k\nV1 a 0 1\n.control\n{control}\n.endc\n.end\n")
    return deck


def test_run_returns_figures(tmp_path):
    text = spice.run_ngspice(write_deck(tmp_path, "op\necho \"current_ma = 1\""), tmp_path, timeout=60)
    assert spice.parse_figures(text) == {"current_ma": 1.0}


def test_stopped_run_is_told_apart(tmp_path):
    deck = write_deck(tmp_path, "op\necho \"doAnalyses: TRAN:  Timestep too small, time = 1e-06\"")
    with pytest.raises(spice.StepTooSmall):
        spice.run_ngspice(deck, tmp_path, timeout=60)


def test_aborted_run_fails(tmp_path):
    deck = write_deck(tmp_path, "op\necho \"run simulation(s) aborted\"")
    with pytest.raises(spice.SimulationError):
        spice.run_ngspice(deck, tmp_path, timeout=60)
