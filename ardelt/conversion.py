import numpy as np

CYCLES = 128
MIDSCALE = CYCLES * (CYCLES + 3) // 4      # half of the all-ones count, 4192
CODES_PER_REFERENCE = CYCLES * (CYCLES - 1) // 4   # u = q / 4064
CODE_BITS = 16


# DECIMATION

def raw_count(bits):
    """r = c2 + 2 c1 of the counter cascade, for one frame of decisions."""
    bits = np.asarray(bits)
    if bits.shape != (CYCLES,) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"a frame is {CYCLES} decisions of 0 or 1")
    weights = (CYCLES - 1 - np.arange(CYCLES)) + 2
    return int(np.dot(bits, weights))


def signed_code(bits):
    return raw_count(bits) - MIDSCALE


def code_from_bits(levels):
    """Two's-complement word from its bits, least significant first."""
    if len(levels) != CODE_BITS or any(level not in (0, 1) for level in levels):
        raise ValueError(f"a code is {CODE_BITS} bits of 0 or 1")
    value = sum(level << index for index, level in enumerate(levels))
    return value - (1 << CODE_BITS) if levels[-1] else value


def code_volts(code, vref):
    return code * vref / CODES_PER_REFERENCE


# CONVERSION FIGURES

def worst_error(measured, applied):
    measured = np.asarray(measured, dtype=float)
    applied = np.asarray(applied, dtype=float)
    if measured.shape != applied.shape or measured.size == 0:
        raise ValueError("measured and applied inputs differ in number")
    if not np.isfinite(measured).all() or not np.isfinite(applied).all():
        raise ValueError("a conversion is not a number")
    return float(np.max(np.abs(measured - applied)))


def conversions_within(measured, applied, tolerance):
    """Number of conversions that read within tolerance of their input."""
    measured = np.asarray(measured, dtype=float)
    applied = np.asarray(applied, dtype=float)
    worst_error(measured, applied)
    return int(np.sum(np.abs(measured - applied) <= tolerance))


def average_power(energy_start, energy_end, time_start, time_end):
    if not time_end > time_start:
        raise ValueError("the power window is empty or reversed")
    return (energy_end - energy_start) / (time_end - time_start)


# GAIN CALIBRATION
# The logic's integer arithmetic, bit for bit: K = round(2048 2^16 / (q_gain - q_cal)) within the
# window, and CODE = ((q - q_cal) K + 2^15) >> 16.

GAIN_TARGET = 2048          # q_gain - q_cal of the ideal loop for the gain frame's pattern
GAIN_WINDOW = 128
GAIN_SHIFT = 16
UNITY_GAIN = 1 << GAIN_SHIFT


def _integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} is not an integer: {value!r}")
    return int(value)


def rounded_quotient(numerator, divisor):
    """numerator / divisor to the nearest integer, halves up."""
    numerator = _integer(numerator, "the numerator")
    divisor = _integer(divisor, "the divisor")
    if divisor <= 0:
        raise ValueError(f"the divisor is {divisor}, not positive")
    return (numerator + divisor // 2) // divisor


def gain_accepted(difference):
    return abs(_integer(difference, "q_gain - q_cal") - GAIN_TARGET) <= GAIN_WINDOW


def gain_word(difference):
    """K and whether it was accepted, from q_gain - q_cal; outside the window K stays unity."""
    if not gain_accepted(difference):
        return UNITY_GAIN, False
    return rounded_quotient(GAIN_TARGET << GAIN_SHIFT, difference), True


# the words at the window's edges, 2176 and 1920
WORD_RANGE = (gain_word(GAIN_TARGET + GAIN_WINDOW)[0], gain_word(GAIN_TARGET - GAIN_WINDOW)[0])


def gain_corrected(q, q_cal, word):
    """CODE from a frame's q; the shift is arithmetic, so halves round up for either sign."""
    q = _integer(q, "q")
    q_cal = _integer(q_cal, "q_cal")
    word = _integer(word, "K")
    if word != UNITY_GAIN and not WORD_RANGE[0] <= word <= WORD_RANGE[1]:
        raise ValueError(f"K = {word} is not a word that the gain frame can give")
    return ((q - q_cal) * word + (1 << (GAIN_SHIFT - 1))) >> GAIN_SHIFT
