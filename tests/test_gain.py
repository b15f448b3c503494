import pytest

from ardelt import gain


@pytest.mark.parametrize("difference, k", [(1920, 69905), (1921, 69869), (2047, 65568), (2048, 65536),
                                           (2049, 65504), (2176, 61681)])
def test_gain_word_known_answers(difference, k):
    assert gain.gain_word(-37, difference - 37) == k


@pytest.mark.parametrize("difference", [1919, 2177, 0, 1, -2048, 4096])
def test_gain_word_outside_the_window_is_unity(difference):
    assert gain.gain_word(25, difference + 25) == 65536
    assert not gain.accepted(25, difference + 25)


def test_window_uses_the_difference_not_q_gain():
    assert gain.accepted(100, 2148)
    assert not gain.accepted(-100, 2148)
    assert gain.gain_word(100, 2148) == 65536
    assert gain.gain_word(-100, 1948) == 65536


def test_gain_word_rounds_to_the_nearest():
    # 2^27 / 1921 = 69868.68, which the plain quotient would floor to 69868
    assert gain.gain_word(0, 1921) == 69869


def test_unity_code_is_the_offset_corrected_count():
    assert gain.gain_code(3251, 25, 65536) == 3226
    assert gain.gain_code(-3251, 25, 65536) == -3276


def test_gain_code_known_answers():
    assert gain.gain_code(3251, 0, 69905) == 3468
    assert gain.gain_code(-3251, 0, 69905) == -3468
    assert gain.gain_code(3251, 0, 61681) == 3060
    assert gain.gain_code(0, 3251, 61681) == -3060


def test_gain_code_rounds_halves_up():
    assert gain.gain_code(1, 0, 32768) == 1
    assert gain.gain_code(-1, 0, 32768) == 0
    assert gain.gain_code(-3, 0, 32768) == -1


@pytest.mark.parametrize("arguments", [(1.5, 0, 65536), (1, "x", 65536), (1, 0, None), (True, 0, 65536)])
def test_gain_code_needs_whole_numbers(arguments):
    with pytest.raises((ValueError, TypeError)):
        gain.gain_code(*arguments)


@pytest.mark.parametrize("arguments", [(0.5, 2048), (0, 2048.25), (None, 2048)])
def test_gain_word_needs_whole_numbers(arguments):
    with pytest.raises((ValueError, TypeError)):
        gain.gain_word(*arguments)
