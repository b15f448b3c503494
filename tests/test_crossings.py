import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SLOW_COLD = {"name": "slow_cold", "process": "ss", "vdd": 1.32, "temp": -40}
PHASE = crossings.Row("ota1_phase_margin", "ota1.pm_deg", low=60, unit="deg", temps=(-40, 27, 85))
START = crossings.Row("bias_startup", "bias.start_us", high=200, unit="us", temps=(-40, 27, 85))
WIDTH = crossings.Row("clock_phase_width", "clkgen.phase_min_us", low=3.7, unit="us")
GAIN = crossings.Row("ota1_dc_gain", "ota1.dc_gain_db", unit="dB", stretch=True)

VALUES = """row,where,value,unit,netlist
ota1_phase_margin,slow_cold temp=-40.0,61.5,deg,schematic
bias_startup,slow_cold temp=-40.0,201,us,schematic
clock_phase_width,slow_cold,3.69,us,schematic
ota1_dc_gain,slow_cold temp=-40.0,,dB,schematic
"""


# JUDGING
@pytest.mark.parametrize("row, value, verdict", [
    (PHASE, 61.5, "met"),
    (PHASE, 60, "met"),
    (PHASE, 59.9, "missed"),
    (PHASE, -61.5, "missed"),
    (START, 199, "met"),
    (START, 200, "met"),
    (START, 201, "missed"),
    (START, -201, "met"),
    (GAIN, -3, "reported"),
    (PHASE, None, "missing"),
    (START, None, "missing"),
])
def test_judge(row, value, verdict):
    assert crossings.judge(row, value) == verdict


def test_zero_max_row():
    wrong = crossings.Row("comparator_wrong_decisions", "comp.wrong_decisions", high=0)
    assert crossings.judge(wrong, 0) == "met"
    assert crossings.judge(wrong, 1) == "missed"


def test_nan_is_never_met():
    assert crossings.judge(PHASE, float("nan")) == "missed"
    assert crossings.judge(START, float("nan")) == "missed"


def test_limit_words():
    assert PHASE.limit() == "at least 60 deg"
    assert START.limit() == "at most 200 us"
    assert GAIN.limit() == "reported"


# PARSING
def test_values_read():
    values = crossings.read_values(VALUES)
    assert values["ota1_phase_margin"] == ("slow_cold temp=-40.0", 61.5)
    assert crossings.value_at(values, PHASE, SLOW_COLD) == 61.5
    assert crossings.value_at(values, START, SLOW_COLD) == 201
    assert crossings.value_at(values, WIDTH, SLOW_COLD) == 3.69


def test_values_judged():
    values = crossings.read_values(VALUES)
    verdicts = {row.name: crossings.judge(row, crossings.value_at(values, row, SLOW_COLD))
                for row in (PHASE, START, WIDTH, GAIN)}
    assert verdicts == {
        "ota1_phase_margin": "met",
        "bias_startup": "missed",
        "clock_phase_width": "missed",
        "ota1_dc_gain": "missing",
    }


def test_missing_figure():
    values = crossings.read_values("row,where,value,unit,netlist\n")
    assert crossings.value_at(values, PHASE, SLOW_COLD) is None
    assert crossings.judge(PHASE, crossings.value_at(values, PHASE, SLOW_COLD)) == "missing"


def test_nan_value_is_missing():
    values = crossings.read_values("row,where,value,unit,netlist\nbias_startup,slow_cold temp=-40,nan,us,schematic\n")
    assert crossings.value_at(values, START, SLOW_COLD) is None


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    "row;where;value;unit;netlist\n",
    "row,where,value,unit,netlist\nbias_startup,slow_cold temp=-40.0,fifty,us,schematic\n",
    "row,where,value,unit,netlist\nbias_startup,slow_cold temp=-40.0\n",
    "row,where,value,unit,netlist\nbias_startup,slow_cold,50,us,schematic\nbias_startup,slow_cold,60,us,schematic\n",
])
def test_garbled_values_fail(text):
    with pytest.raises(crossings.GarbledValues):
        crossings.read_values(text)


@pytest.mark.parametrize("where", ["tt temp=-40.0", "slow_cold temp=85.0", "slow_cold", ""])
def test_value_from_elsewhere_fails(where):
    values = crossings.read_values(f"row,where,value,unit,netlist\nbias_startup,{where},50,us,schematic\n")
    with pytest.raises(crossings.GarbledValues):
        crossings.value_at(values, START, SLOW_COLD)


def test_stopped_run_is_never_a_pass():
    run = crossings.Run("bias", "slow_cold", [], returncode=1, trouble="no values.csv")
    assert crossings.outcomes(run, [START], SLOW_COLD) == {"bias_startup": (None, "stopped")}


def test_missing_causes():
    log = ("row bias_startup, not measured: 1 of 1 runs gave no value: at slow_cold, ngspice: Error\n"
           "row clock_phase_width, met: 3.9 us (at least 3.7) at slow_cold\n")
    assert crossings.missing_causes(log) == {"bias_startup": "1 of 1 runs gave no value: at slow_cold, ngspice: Error"}


# CONFIGURATION
def test_config_includes_add_up(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
        '[[spec]]\nname = "bias_startup"\nfigure = "bias.start_us"\nmax = 200\nunit = "us"\n'
        'at = {temp = [-40, 27, 85]}\n')
    (tmp_path / "main.toml").write_text(
        'include = "limits.toml"\n[[bench]]\nname = "bias"\ndeck = "bias.sp"\n'
        '[[spec]]\nname = "clock_phase_width"\nfigure = "clkgen.phase_min_us"\nmin = 3.7\n')
    (tmp_path / "cross.toml").write_text(
        'include = "main.toml"\n[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.32\ntemp = -40\n')
    corners, benches, rows = crossings.load_config("cross.toml", tmp_path)
    assert [corner["name"] for corner in corners] == ["slow_cold"]
    assert benches == ["bias"]
    start = crossings.rows_of(rows, "bias")
    assert start == [crossings.Row("bias_startup", "bias.start_us", high=200, unit="us", temps=(-40, 27, 85))]
    assert crossings.rows_of(rows, "clkgen")[0].low == 3.7


def test_swept_rows_run_at_own_temperature(tmp_path):
    command = crossings.sim_command("bias", SLOW_COLD, [START], tmp_path)
    assert command[-2:] == ["--at", "temp=-40"]
    assert "--at" not in crossings.sim_command("clkgen", SLOW_COLD, [WIDTH], tmp_path)
    assert command[:6] == ["signoff", "sim", "benches/crossings.toml", "bias", "--corner", "slow_cold"]
