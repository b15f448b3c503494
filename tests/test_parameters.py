import numpy as np
import pytest

from ardelt import parameters

VREF = 0.5
CASES = [(0.4, 1), (0.0, 1), (0.0, 0), (-0.4, 0)]


def integrator_run(u, d, a_input, a_reference, offset, leak, cycles=2, start=0.007):
    """Samples of the model's integrator after each clock of a case, from a reset residue."""
    v = 1 if d else -1
    x = start
    samples = []
    for _ in range(cycles + 1):
        x = (1 - leak) * x + a_input * (u + offset) - a_reference * v * VREF
        samples.append(x)
    return samples


def solve(a_input, a_reference, offset, leak, cases=CASES):
    steps = [parameters.cycle_step(integrator_run(u, d, a_input, a_reference, offset, leak))
             for u, d in cases]
    return parameters.solve_cases([u for u, _ in cases], [d for _, d in cases], steps, VREF)


# ONE-CYCLE STEPS

def test_step_of_a_line():
    assert parameters.cycle_step([0.01, -0.02, -0.05, -0.08]) == pytest.approx(-0.03)


def test_step_is_a_least_squares_fit():
    assert parameters.cycle_step([0.0, 0.1, 0.1, 0.3]) == pytest.approx(0.09)


def test_step_ignores_the_reset_residue():
    run = integrator_run(0.0, 1, 0.3, 0.36, 0.0, 0.0, start=0.05)
    assert parameters.cycle_step(run) == pytest.approx(-0.18)


@pytest.mark.parametrize("samples", [[0.1], [], [0.1, np.nan, 0.3], [[0.1, 0.2], [0.3, 0.4]]])
def test_step_of_garbled_samples_fails(samples):
    with pytest.raises(ValueError):
        parameters.cycle_step(samples)


# CASES

@pytest.mark.parametrize("a_input, a_reference, offset", [
    (0.30, 0.36, 2e-3),
    (0.36, 0.30, -2e-3),
    (0.331, 0.336, 0.8e-3),
])
def test_cases_recover_the_coefficients(a_input, a_reference, offset):
    solved = solve(a_input, a_reference, offset, leak=1e-4)
    assert solved["a_input"] == pytest.approx(a_input, rel=1e-3)
    assert solved["a_reference"] == pytest.approx(a_reference, rel=1e-3)
    assert solved["offset"] == pytest.approx(offset, abs=20e-6)


def test_case_order_does_not_matter():
    forward = solve(0.30, 0.36, 2e-3, leak=0, cases=CASES)
    backward = solve(0.30, 0.36, 2e-3, leak=0, cases=CASES[::-1])
    assert backward == pytest.approx(forward)


def test_decision_one_subtracts_the_reference():
    solved = parameters.solve_cases([0.4, 0.0, 0.0], [1, 1, 0], [0.12 - 0.18, -0.18, 0.18], VREF)
    assert solved["a_input"] == pytest.approx(0.3)
    assert solved["a_reference"] == pytest.approx(0.36)
    assert solved["offset"] == pytest.approx(0, abs=1e-12)


def test_offset_is_referred_to_the_input():
    # 3 mV of output step at a_input = 0.3 is 10 mV at the input
    solved = parameters.solve_cases([0.4, 0.0, 0.0], [1, 1, 0], [0.003 + 0.12 - 0.18, 0.003 - 0.18, 0.003 + 0.18],
                                    VREF)
    assert solved["offset"] == pytest.approx(0.01)


@pytest.mark.parametrize("inputs, decisions, steps", [
    ([0.4, 0.0, 0.0, -0.4], [1, 1, 0], [-0.03, -0.17, 0.17, 0.03]),
    ([0.4, 0.0, 0.0, -0.4], [1, 1, 0, 0], [-0.03, -0.17, 0.17]),
    ([0.4, 0.0, 0.0], [1, 1, 0], [-0.03, np.nan, 0.17]),
    ([0.4, 0.0, 0.0], [1, 1, 2], [-0.03, -0.17, 0.17]),
    ([0.4, 0.0], [1, 0], [-0.03, 0.17]),
    ([0.0, 0.0, 0.0], [1, 1, 0], [-0.17, -0.17, 0.17]),
    ([0.4, 0.0, 0.2], [1, 1, 1], [-0.03, -0.17, -0.1]),
])
def test_garbled_cases_fail(inputs, decisions, steps):
    with pytest.raises(ValueError):
        parameters.solve_cases(inputs, decisions, steps, VREF)


# LEAKAGE

def test_leak_from_gain_and_capacitors():
    assert parameters.leak(60, 500e-15, 750e-15) == pytest.approx(500 / 750 / 1000)
    assert parameters.leak(80, 200e-15, 400e-15) == pytest.approx(0.5e-4)


@pytest.mark.parametrize("gain, recharged, integrating", [
    (np.nan, 500e-15, 750e-15),
    (60, 0, 750e-15),
    (60, 500e-15, -750e-15),
    (60, np.inf, 750e-15),
])
def test_garbled_leak_fails(gain, recharged, integrating):
    with pytest.raises(ValueError):
        parameters.leak(gain, recharged, integrating)


# RAILS

RISING = [0.44, 0.87, 1.20, 1.202, 1.201]
FALLING = [-0.43, -0.86, -1.10, -1.101, -1.100]


def test_limit_is_the_smaller_rail():
    assert parameters.saturation_limit(RISING, FALLING) == pytest.approx(1.101)
    mirrored = [-value for value in FALLING], [-value for value in RISING]
    assert parameters.saturation_limit(*mirrored) == pytest.approx(1.101)


@pytest.mark.parametrize("rising, falling", [
    ([0.3, 0.6, 0.9, 1.2], FALLING),
    (RISING, [-0.3, -0.6, -0.9, -1.2]),
    (FALLING, RISING),
    (RISING[:2], FALLING),
    ([0.44, np.nan, 1.2, 1.2], FALLING),
])
def test_unsaturated_or_garbled_rails_fail(rising, falling):
    with pytest.raises(ValueError):
        parameters.saturation_limit(rising, falling)


# DECISION SWEEPS

@pytest.mark.parametrize("flip", [-3.2e-3, 4.1e-3])
def test_flip_point_of_a_sweep(flip):
    inputs = np.linspace(-10e-3, 10e-3, 201)
    decisions = (inputs > flip).astype(int)
    assert parameters.flip_point(inputs, decisions) == pytest.approx(flip, abs=0.05e-3)
    shuffled = np.random.default_rng(1).permutation(len(inputs))
    assert parameters.flip_point(inputs[shuffled], decisions[shuffled]) == pytest.approx(flip, abs=0.05e-3)


def test_flip_bracket_and_midpoint():
    assert parameters.flip_bracket([-2e-3, -1e-3, 0, 1e-3], [0, 0, 1, 1]) == (-1e-3, 0)
    assert parameters.flip_point([-2e-3, -1e-3, 0, 1e-3], [0, 0, 1, 1]) == pytest.approx(-0.5e-3)
    assert parameters.flip_point([1e-3, 2e-3, 3e-3], [0, 1, 1]) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("inputs, decisions", [
    ([-1e-3, 0, 1e-3], [0, 0, 0]),
    ([-1e-3, 0, 1e-3], [1, 1, 1]),
    ([-1e-3, 0, 1e-3], [1, 0, 0]),
    ([-1e-3, 0, 1e-3], [0, 1, 0]),
    ([-1e-3, 0, 1e-3], [0, 1]),
    ([-1e-3, np.nan, 1e-3], [0, 1, 1]),
    ([-1e-3, 0, 1e-3], [0, 2, 1]),
])
def test_garbled_sweep_fails(inputs, decisions):
    with pytest.raises(ValueError):
        parameters.flip_point(inputs, decisions)


# BANDS

STEPPED = np.arange(5e-3, 10.01e-3, 0.5e-3)


def test_clean_sweep_has_no_band():
    decisions = (STEPPED > 6.2e-3).astype(int)
    assert parameters.flip_bracket(STEPPED, decisions) == pytest.approx((6.0e-3, 6.5e-3))
    assert parameters.flip_band(STEPPED, decisions) == pytest.approx((6.25e-3, 0), abs=1e-9)


@pytest.mark.parametrize("inputs, decisions, bracket, flip, width", [
    (STEPPED, [0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1], (5.5e-3, 7.5e-3), 6.5e-3, 1.0e-3),
    (STEPPED, [0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1], (6.0e-3, 7.5e-3), 6.75e-3, 0.5e-3),
    (np.arange(8) * 1e-3, [0, 1, 0, 1, 1, 1, 0, 1], (0, 7e-3), 3.5e-3, 5e-3),
    (np.array([0, 1, 2, 2.5, 3, 6]) * 1e-3, [0, 0, 1, 0, 1, 1], (1e-3, 3e-3), 2.25e-3, 0.5e-3),
])
def test_band_of_disordered_decisions(inputs, decisions, bracket, flip, width):
    inputs = np.asarray(inputs)
    decisions = np.asarray(decisions)
    shuffled = np.random.default_rng(2).permutation(len(inputs))
    for order in (np.arange(len(inputs)), shuffled):
        assert parameters.flip_bracket(inputs[order], decisions[order]) == pytest.approx(bracket, abs=1e-9)
        middle, band = parameters.flip_band(inputs[order], decisions[order])
        assert middle == pytest.approx(flip, abs=0.05e-3)
        assert band == pytest.approx(width, abs=0.05e-3)
        assert parameters.flip_point(inputs[order], decisions[order]) == pytest.approx(flip, abs=0.05e-3)


@pytest.mark.parametrize("inputs, decisions", [
    (STEPPED, np.zeros(11, dtype=int)),
    (STEPPED, np.ones(11, dtype=int)),
    (STEPPED, [1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]),
    (STEPPED, [0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0]),
    (STEPPED, [0, 0, 1, 1, 0, 1, 1, 1, 1, 1]),
    (STEPPED[:10], [0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1]),
    (STEPPED, [0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 0.5]),
    (STEPPED, [0, 0, 1, 1, 0, 1, 1, 1, 1, 1, -1]),
    (np.where(np.arange(11) == 4, np.nan, STEPPED), [0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1]),
    ([STEPPED, STEPPED], [[0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1]] * 2),
])
def test_garbled_band_fails(inputs, decisions):
    with pytest.raises(ValueError):
        parameters.flip_band(inputs, decisions)
    with pytest.raises(ValueError):
        parameters.flip_bracket(inputs, decisions)
