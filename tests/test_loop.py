import numpy as np
import pytest

from ardelt import conversion, loop

VREF = 0.5


def decoding_errors(inputs):
    errors = []
    for u in inputs:
        bits, _, x2, _ = loop.modulate(u)
        error = u - loop.decode(conversion.signed_code(bits))
        assert error == pytest.approx(x2 / loop.RESOLUTION_SCALE, abs=1e-12)
        errors.append(error)
    return np.abs(errors)


def test_fine_grid_within_quantization_bound():
    errors = decoding_errors(np.linspace(-0.8, 0.8, 8001))
    bound = loop.quantization_bound()
    assert errors.max() <= bound
    assert errors.max() >= bound / 2


def test_first_decision_is_positive():
    bits, _, _, _ = loop.modulate(-0.5)
    assert bits[0] == 1


def test_code_sign_follows_input():
    positive, _, _, _ = loop.modulate(0.4 / VREF)
    negative, _, _, _ = loop.modulate(-0.4 / VREF)
    assert conversion.code_volts(conversion.signed_code(positive), VREF) == pytest.approx(0.4, abs=1e-3)
    assert conversion.code_volts(conversion.signed_code(negative), VREF) == pytest.approx(-0.4, abs=1e-3)
