GAIN_TARGET = 2048          # q_gain - q_cal of the ideal loop
GAIN_WINDOW = 128
GAIN_SHIFT = 16
UNITY = 1 << GAIN_SHIFT


def _whole(value, name):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    return int(value)


def accepted(q_cal, q_gain):
    """Whether the gain frame's difference lies in the window that the logic accepts."""
    difference = _whole(q_gain, "q_gain") - _whole(q_cal, "q_cal")
    return abs(difference - GAIN_TARGET) <= GAIN_WINDOW


def gain_word(q_cal, q_gain):
    """K as the logic's divider leaves it: 2048 * 2^16 / (q_gain - q_cal) to the nearest, or 65536."""
    if not accepted(q_cal, q_gain):
        return UNITY
    difference = int(q_gain) - int(q_cal)
    return (GAIN_TARGET * UNITY + difference // 2) // difference


def gain_code(q, q_cal, k):
    """CODE = (q - q_cal) K / 2^16 to the nearest, halves rounded up, as the logic forms it."""
    return ((_whole(q, "q") - _whole(q_cal, "q_cal")) * _whole(k, "K") + (1 << (GAIN_SHIFT - 1))) >> GAIN_SHIFT
