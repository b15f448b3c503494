import numpy as np
import pytest

from ardelt import conversion


# DECIMATION

def test_all_ones_count():
    assert conversion.raw_count(np.ones(128, dtype=int)) == 8384
    assert conversion.signed_code(np.ones(128, dtype=int)) == 4192


def test_first_decision_weighs_most():
    first = np.zeros(128, dtype=int)
    first[0] = 1
    last = np.zeros(128, dtype=int)
    last[-1] = 1
    assert conversion.raw_count(first) == 129
    assert conversion.raw_count(last) == 2


@pytest.mark.parametrize("bits", [np.ones(127, dtype=int), np.full(128, 2), []])
def test_bad_frame_fails(bits):
    with pytest.raises(ValueError):
        conversion.raw_count(bits)


def test_code_from_bits_signs():
    assert conversion.code_from_bits([1] + [0] * 15) == 1
    assert conversion.code_from_bits([1] * 16) == -1
    assert conversion.code_from_bits([0] * 12 + [1, 0, 0, 0]) == 4096


@pytest.mark.parametrize("levels", [[1] * 15, [0] * 15 + [2]])
def test_bad_code_fails(levels):
    with pytest.raises(ValueError):
        conversion.code_from_bits(levels)


def test_code_volts():
    assert conversion.code_volts(4064, 0.5) == pytest.approx(0.5)
    assert conversion.code_volts(-813, 0.5) == pytest.approx(-0.1, rel=1e-3)


# FIGURES

def test_worst_error_in_both_orders():
    applied = [0.0, 0.4, -0.4]
    assert conversion.worst_error([0.001, 0.403, -0.4], applied) == pytest.approx(0.003)
    assert conversion.worst_error([0.003, 0.401, -0.4], applied) == pytest.approx(0.003)
    assert conversion.worst_error([0.0, 0.4, -0.395], applied) == pytest.approx(0.005)


def test_worst_error_sign():
    assert conversion.worst_error([-0.4], [0.4]) == pytest.approx(0.8)


@pytest.mark.parametrize("measured", [[0.0, 0.4], [], [0.0, float("nan"), -0.4]])
def test_worst_error_bad_input(measured):
    applied = [0.0, 0.4, -0.4][:max(len(measured), 1)] if len(measured) != 2 else [0.0, 0.4, -0.4]
    with pytest.raises(ValueError):
        conversion.worst_error(measured, applied)


def test_conversions_within():
    applied = [0.0, 0.4, -0.4]
    assert conversion.conversions_within([0.01, 0.4, 0.4], applied, 0.05) == 2
    assert conversion.conversions_within([0.01, 0.449, -0.351], applied, 0.05) == 3


def test_average_power():
    assert conversion.average_power(1e-9, 11e-9, 1e-3, 2e-3) == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        conversion.average_power(1e-9, 11e-9, 2e-3, 1e-3)
