import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import characterise  # noqa: E402

# the whole converter's blocks up to the first integrator's load, in netlist order
LEADING = ["sg13g2_inv_1", "ardelt_clkgen", "ardelt_bias", "ardelt_integ1", "ardelt_sc2"]


def subcircuit_body(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return "\n".join(lines[start + 1:end])


def instance_models(text, subcircuits):
    """Models of the X instances in netlist order, the listed subcircuits expanded."""
    models = []
    for line in text.splitlines():
        if not line.startswith(("X", "x")):
            continue
        model = [field for field in line.split() if "=" not in field][-1]
        if model in subcircuits:
            models += instance_models(subcircuits[model], subcircuits)
        else:
            models.append(model)
    return models


def top_level():
    return {"ardelt": subcircuit_body((ROOT / "analog" / "ardelt.spice").read_text(), "ardelt")}


def adc_models(tmp_path):
    deck = adc.write_deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}, tmp_path)
    return instance_models(deck.read_text(), top_level())


def test_whole_converter_order(tmp_path):
    assert adc_models(tmp_path)[:len(LEADING)] == LEADING


def test_first_integrator_steps_take_the_same_draws(tmp_path):
    steps = characterise.PHASES + characterise.FIRST_CIRCUIT
    assert instance_models(steps, {})[:len(LEADING)] == adc_models(tmp_path)[:len(LEADING)]


def test_gain_deck_takes_the_same_draws(tmp_path):
    models = instance_models(characterise.GAIN_DECK, {})
    assert models[:len(LEADING)] == adc_models(tmp_path)[:len(LEADING)]


def test_a_missing_bias_changes_the_order(tmp_path):
    steps = characterise.PHASES + characterise.FIRST_CIRCUIT.replace(characterise.BIAS_DRAWS, "")
    assert instance_models(steps, {})[:len(LEADING)] != adc_models(tmp_path)[:len(LEADING)]


def test_a_swapped_block_changes_the_order():
    swapped = "Xa 1 2 ardelt_bias\nXb 3 4 ardelt_clkgen\n"
    assert instance_models(swapped, {}) == ["ardelt_bias", "ardelt_clkgen"]
    assert instance_models("Xtop 1 ardelt\n", top_level())[:3] == ["ardelt_clkgen", "ardelt_bias", "ardelt_integ1"]
