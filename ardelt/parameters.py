import numpy as np


def _finite_vector(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"{name} needs {least} values or more in one row")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds a value that is not finite")
    return values


# ONE-CYCLE STEPS

def cycle_step(samples):
    """Per-cycle step of an integrator's output sampled once a clock, by least squares."""
    samples = _finite_vector(samples, "samples", least=2)
    cycles = np.arange(len(samples))
    slope, _ = np.polyfit(cycles, samples, 1)
    return float(slope)


def solve_cases(inputs, decisions, steps, vref):
    """a_input, a_reference and offset from the steps of several cases, by least squares.

    Each case obeys step = a_input (u + offset) - a_reference v vref, with v = +1 for d = 1
    and -1 for d = 0.
    """
    inputs = _finite_vector(inputs, "inputs", least=3)
    steps = _finite_vector(steps, "steps", least=3)
    decisions = np.asarray(decisions)
    if len(decisions) != len(inputs) or len(steps) != len(inputs):
        raise ValueError("inputs, decisions and steps differ in length")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if not (np.isfinite(vref) and vref > 0):
        raise ValueError("vref must be positive")

    signs = np.where(decisions == 1, 1.0, -1.0)
    matrix = np.column_stack([inputs, np.ones_like(inputs), -signs * vref])
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("the cases do not separate input, reference and offset")
    (a_input, constant, a_reference), *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    if a_input == 0:
        raise ValueError("no input gain in the cases")
    return {"a_input": float(a_input), "a_reference": float(a_reference),
            "offset": float(constant / a_input)}


# LEAKAGE

def leak(gain_db, recharged, integrating):
    """Charge lost a cycle: capacitors recharged at the summing node over Ci times the gain."""
    if not np.isfinite(gain_db):
        raise ValueError("gain is not finite")
    if not (np.isfinite(recharged) and np.isfinite(integrating) and recharged > 0 and integrating > 0):
        raise ValueError("capacitors must be positive")
    return float(recharged / (integrating * 10 ** (gain_db / 20)))


# RAILS

def saturation_limit(rising, falling, flat=0.5):
    """The smaller rail reached by two runs driven past it, one each way.

    A run counts as saturated when its last step is under flat times its largest step.
    """
    rails = []
    for samples, sign in ((rising, 1), (falling, -1)):
        samples = sign * _finite_vector(samples, "samples", least=3)
        steps = np.diff(samples)
        if steps.max() <= 0:
            raise ValueError("a run moves the wrong way")
        if abs(steps[-1]) >= flat * steps.max():
            raise ValueError("a run did not reach its rail")
        rails.append(samples.max())
    if min(rails) <= 0:
        raise ValueError("a rail lies on the wrong side of zero")
    return float(min(rails))


# DECISION SWEEPS

def _band(inputs, decisions):
    """Inputs of a sweep with the smallest input decided 1 and the largest decided 0."""
    inputs = _finite_vector(inputs, "inputs", least=2)
    decisions = np.asarray(decisions)
    if decisions.shape != inputs.shape:
        raise ValueError("inputs and decisions differ in length")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if decisions.all() or not decisions.any():
        raise ValueError("no flip in the sweep")
    lowest_one = inputs[decisions == 1].min()
    highest_zero = inputs[decisions == 0].max()
    if not (inputs.min() < lowest_one and inputs.max() > highest_zero):
        raise ValueError("the sweep does not start decided 0 and end decided 1")
    return inputs, lowest_one, highest_zero


def flip_bracket(inputs, decisions):
    """Nearest inputs outside the band where decisions flip, decided 0 below it and 1 above it.

    The band runs from the smallest input decided 1 to the largest decided 0. In a clean sweep
    these are neighbours and the bracket is the band itself.
    """
    inputs, lowest_one, highest_zero = _band(inputs, decisions)
    return float(inputs[inputs < lowest_one].max()), float(inputs[inputs > highest_zero].min())


def flip_band(inputs, decisions):
    """Flip and band width of a sweep whose decisions need not rise monotonically.

    The flip is the middle of the largest input decided 0 and the smallest decided 1. The width
    is how far the largest 0 lies above the smallest 1, zero for a clean sweep.
    """
    _, lowest_one, highest_zero = _band(inputs, decisions)
    return float(0.5 * (highest_zero + lowest_one)), float(max(highest_zero - lowest_one, 0.0))


def flip_point(inputs, decisions):
    return flip_band(inputs, decisions)[0]
