import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_table  # noqa: E402

LIMITS = """
[[spec]]
name = "offset"
figure = "adc.offset_mv"
max = 1
unit = "mV"
corners = ["tt", "ss", "ff"]
about = "calibrated code at 0 V"

[[spec]]
name = "margin"
figure = "ota1.pm_deg"
min = 60
unit = "deg"
about = "phase margin"

[[spec]]
name = "gain"
figure = "ota1.dc_gain_db"
about = "gain, reported"

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
about = "setup slack"
"""

VALUES = """row,where,value,unit,netlist
offset,tt sample 1,0.2,mV,schematic
offset,tt sample 2,0.7,mV,schematic
offset,ss sample 1,0.9,mV,schematic
offset,ss sample 2,0.3,mV,schematic
margin,tt temp=-40,61.9,deg,schematic
margin,tt temp=85,71.6,deg,schematic
margin,ff temp=85,66.4,deg,schematic
margin,ff temp=-40,64.2,deg,schematic
gain,tt,86.4,dB,schematic
gain,ss,89.6,dB,schematic
slack,tt,7700.5,ns,schematic
"""


def lines():
    rows = datasheet_table.read_rows(LIMITS)
    values = datasheet_table.read_values(VALUES)
    return {line.split("|")[1].strip(): line for line in
            datasheet_table.table(rows, values, "test run").splitlines() if line.startswith("| ")}


def test_worst_of_a_max_is_the_largest_in_either_order():
    assert "0.7 (sample 2)" in lines()["offset"]
    assert "0.9 (sample 1)" in lines()["offset"]


def test_worst_of_a_min_is_the_smallest_in_either_order():
    row = lines()["margin"]
    assert "61.9 (temp=-40)" in row
    assert "64.2 (temp=-40)" in row


def test_reported_row_gives_its_value_and_no_limit():
    row = lines()["gain"]
    assert "reported" in row and "86.4" in row and "89.6" in row


def test_corner_not_run_and_corner_not_asked():
    assert "not run" in lines()["offset"]
    assert lines()["slack"].count("–") == 2


def test_sources_follow_the_bench():
    table = lines()
    assert "extracted integrator 1" in table["offset"]
    assert "routed logic" in table["slack"]
    assert datasheet_table.source("model.sndr_db") == "model"
    assert datasheet_table.source("adc.model_error_mv") == "model and extracted"
    assert datasheet_table.source("comp.decision_ns") == "extracted integrator 1, other blocks schematic"
    assert datasheet_table.source("ota2.pm_deg") == "schematic"


def test_fill_replaces_only_between_markers():
    document = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    filled = datasheet_table.fill(document, "new")
    assert filled == f"head\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\ntail\n"


@pytest.mark.parametrize("document", ["no markers", f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n"])
def test_fill_without_markers_raises(document):
    with pytest.raises(ValueError):
        datasheet_table.fill(document, "new")


@pytest.mark.parametrize("text", ["row,value\noffset,1\n", "row,where,value\noffset,xx sample 1,1\n",
                                  "row,where,value\noffset,tt,abc\n"])
def test_garbled_values_raise(text):
    with pytest.raises(ValueError):
        datasheet_table.read_values(text)


def test_limits_without_rows_raise():
    with pytest.raises(ValueError):
        datasheet_table.read_rows("kind = 'models'\n")


# PROJECT ROWS

LIMITS_WITH_TRANSFER = LIMITS + """
[[spec]]
name = "transfer_error"
figure = "adc.transfer_error_mv"
max = 10
unit = "mV"
about = "worst error"
"""

CONFIG = """
[[bench]]
name = "adc"
command = "python3 benches/adc.py"

[[spec]]
name = "decimator_in_loop"
figure = "adc.decimator_mismatches"
max = 0

[[spec]]
name = "gain_error"
figure = "adc.gain_error_pct"
min = -0.3
max = 0.3
unit = "%"
about = "signed gain error"

[[spec]]
name = "transfer_error_calibrated"
figure = "adc.transfer_error_calibrated_mv"
max = 2
unit = "mV"
about = "worst error after gain calibration"
"""

PROJECT_VALUES = VALUES + """gain_error,tt sample 1,-0.25,%,schematic
gain_error,tt sample 2,0.1,%,schematic
gain_error,ss sample 1,0.12,%,schematic
gain_error,ss sample 2,-0.28,%,schematic
gain_error,ff sample 1,0.28,%,schematic
gain_error,ff sample 2,-0.1,%,schematic
transfer_error_calibrated,tt sample 1,0.7,mV,schematic
transfer_error_calibrated,tt sample 2,1.1,mV,schematic
"""


def project_table():
    rows = datasheet_table.merge_rows(datasheet_table.read_rows(LIMITS_WITH_TRANSFER),
                                      datasheet_table.read_project_rows(CONFIG))
    return datasheet_table.table(rows, datasheet_table.read_values(PROJECT_VALUES), "test run")


def test_project_rows_follow_the_transfer_error():
    names = [line.split("|")[1].strip() for line in project_table().splitlines() if line.startswith("| ")]
    assert names[-3:] == ["transfer_error", "gain_error", "transfer_error_calibrated"]
    assert "decimator_in_loop" not in names


def test_project_rows_are_marked_and_filled():
    rows = {line.split("|")[1].strip(): line for line in project_table().splitlines() if line.startswith("| ")}
    assert "≥ -0.3 and ≤ 0.3 (project)" in rows["gain_error"]
    assert "≤ 2 (project)" in rows["transfer_error_calibrated"]
    assert "1.1 (sample 2)" in rows["transfer_error_calibrated"]
    assert "(project)" not in rows["transfer_error"]
    assert "extracted integrator 1" in rows["gain_error"]


def test_worst_of_a_two_sided_row_is_the_nearest_to_either_limit_in_either_order():
    cells = [cell.strip() for cell in
             next(line for line in project_table().splitlines() if line.startswith("| gain_error ")).split("|")]
    tt, ss, ff = cells[5:8]
    assert tt == "-0.25 (sample 1)"
    assert ss == "-0.28 (sample 2)"
    assert ff == "0.28 (sample 1)"


def test_missing_project_row_raises():
    with pytest.raises(ValueError):
        datasheet_table.read_project_rows(CONFIG.replace('name = "gain_error"', 'name = "gain"'))


def test_limits_without_the_transfer_error_raise():
    with pytest.raises(ValueError):
        datasheet_table.merge_rows(datasheet_table.read_rows(LIMITS), datasheet_table.read_project_rows(CONFIG))
