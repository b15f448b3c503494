import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

specification = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)


def merged_case():
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines()
    return merge_fingers.merge(lines)


def device(lines, name):
    fields = next(line for line in lines if line.split()[0] == name).split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


# MERGING

def test_counts():
    _, fingers, devices = merged_case()
    assert (fingers, devices) == (6, 3)


def test_three_fingers_become_one_device():
    lines, _, _ = merged_case()
    nets, values = device(lines, "X0")
    assert nets == ["OUT", "BIAS", "VSS", "VSS", "sg13_lv_nmos"]
    assert values["ng"] == "3"
    assert values["w"] == "1.5u"
    assert values["l"] == "16u"
    assert float(values["ad"]) == pytest.approx(0.51e-12)
    assert float(values["pd"]) == pytest.approx(5.04e-6)


def test_finger_drawn_the_other_way_round_joins_with_its_junctions_swapped():
    lines, _, _ = merged_case()
    nets, values = device(lines, "X3")
    assert nets[:4] == ["IN", "VDD", "OUT", "VDD"]
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(0.68e-12)
    assert float(values["as"]) == pytest.approx(0.38e-12)
    assert float(values["pd"]) == pytest.approx(5.36e-6)
    assert float(values["ps"]) == pytest.approx(2.76e-6)
    assert not any(line.startswith("X4 ") for line in lines)


def test_other_finger_width_stays_apart():
    lines, _, _ = merged_case()
    _, values = device(lines, "X5")
    assert (values["ng"], values["w"]) == ("1", "1u")


def test_shorted_capacitor_dropped_and_wiring_kept():
    lines, _, _ = merged_case()
    assert not any(line.startswith("X6 ") for line in lines)
    assert "X7 OUT IN cap_cmim l=9.08u w=9.08u" in lines
    assert "Cw0 OUT VSS 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


# UNREADABLE INPUT

def test_transistor_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=1u"])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1q l=1u"])


def test_device_already_fingered_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u ng=2"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A B\nC0 A B 1f\n.ends cell\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_written_file(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "extracted_fingers.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* fingers merged by layout/merge_fingers.py: 6 transistors to 3")
    assert ".subckt cell OUT IN BIAS VDD VSS" in text
