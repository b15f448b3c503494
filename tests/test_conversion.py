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


# GAIN CALIBRATION

@pytest.mark.parametrize("difference, word", [(2048, 65536), (1966, 68269), (2130, 63013), (1921, 69869),
                                              (2047, 65568), (2049, 65504)])
def test_gain_word_known_answers(difference, word):
    # 2048 * 65536 / 1966 = 68269.44, / 2130 = 63013.02 and / 1921 = 69868.68, which a floor would miss
    assert conversion.gain_word(difference) == (word, True)


@pytest.mark.parametrize("difference, word", [(1920, 69905), (2176, 61681)])
def test_window_edges_are_accepted(difference, word):
    assert conversion.gain_word(difference) == (word, True)


@pytest.mark.parametrize("difference", [1919, 2177, 0, -2048, 4096])
def test_outside_the_window_stays_unity(difference):
    # a stuck comparator gives a difference of 0, which the logic rejects without dividing
    assert conversion.gain_word(difference) == (65536, False)


def test_quotient_rounds_halves_up():
    assert conversion.rounded_quotient(7, 2) == 4
    assert conversion.rounded_quotient(9, 4) == 2
    assert conversion.rounded_quotient(11, 4) == 3


def test_unity_word_leaves_the_offset_corrected_code():
    for q in (-4192, -1, 0, 1, 3251, 4192):
        assert conversion.gain_corrected(q, 25, 65536) == q - 25


def test_corrected_code_known_answers():
    # 3330 * 64219 / 65536 = 3263.08 and -3322 * 64219 / 65536 = -3255.24
    assert conversion.gain_corrected(3355, 25, 64219) == 3263
    assert conversion.gain_corrected(-3297, 25, 64219) == -3255


def test_corrected_code_at_the_window_edges():
    assert conversion.gain_corrected(3251, 0, 69905) == 3468
    assert conversion.gain_corrected(-3251, 0, 69905) == -3468
    assert conversion.gain_corrected(3251, 0, 61681) == 3060
    assert conversion.gain_corrected(0, 3251, 61681) == -3060


def test_negative_product_rounds_as_the_shift_does():
    # -3125.84 is -3126, where truncation would give -3125
    assert conversion.gain_corrected(-3251, 0, 63013) == -3126
    # -25.5 rounds up to -25, where rounding half away from zero or to even gives -26
    assert conversion.gain_corrected(-24, 0, 69632) == -25
    assert conversion.gain_corrected(24, 0, 69632) == 26


@pytest.mark.parametrize("difference", [2048.0, 2048.5, "2048", None, True])
def test_gain_word_of_a_non_integer_fails(difference):
    with pytest.raises(ValueError):
        conversion.gain_word(difference)


@pytest.mark.parametrize("divisor", [0, -3, 2.0])
def test_quotient_of_a_bad_divisor_fails(divisor):
    with pytest.raises(ValueError):
        conversion.rounded_quotient(2048 << 16, divisor)


@pytest.mark.parametrize("q, q_cal, word", [(3355, 25, 0), (3355, 25, 61680), (3355, 25, 69906),
                                            (3355.0, 25, 64219), (3355, None, 64219), (3355, 25, 64219.0)])
def test_garbled_correction_fails(q, q_cal, word):
    with pytest.raises(ValueError):
        conversion.gain_corrected(q, q_cal, word)
