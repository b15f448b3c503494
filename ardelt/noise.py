import numpy as np

from ardelt.conversion import CYCLES

BOLTZMANN = 1.380649e-23


def conversion_weights(cycles=CYCLES):
    """Weight of the input sampled in cycle k in the decoded result; they sum to 1."""
    remaining = cycles - 1 - np.arange(cycles)
    return remaining / remaining.sum()


def response_power(frequency, weights, period):
    """|H(f)|^2 of a conversion for noise sampled once a period."""
    frequency = np.asarray(frequency, dtype=float)
    phase = -2j * np.pi * np.outer(frequency, np.arange(len(weights))) * period
    return np.abs(np.exp(phase) @ weights) ** 2


def integrated_noise(frequency, density, weights, period, points=16384):
    """Variance of a conversion for a one-sided density sampled once a period.

    Below half the sampling rate the density is weighted by |H(f)|^2 on a fine grid.
    Above it |H|^2 repeats faster than the density moves, so it counts with its mean, sum(w^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density differ in shape")
    if not (np.isfinite(density).all() and (density >= 0).all() and (np.diff(frequency) > 0).all()
            and frequency[0] > 0):
        raise ValueError("density must be finite and non-negative on rising positive frequencies")

    half = 0.5 / period
    split = min(half, frequency[-1])
    grid = np.union1d(np.geomspace(frequency[0], split, points // 4),
                      np.linspace(frequency[0], split, points))
    low = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    variance = np.trapezoid(low * response_power(grid, weights, period), grid)

    above = frequency >= split
    if above.sum() > 1:
        variance += np.sum(weights ** 2) * np.trapezoid(density[above], frequency[above])
    return variance


def sampled_ktc(capacitance, temperature, weights):
    """Sampled kT/C of both phases, input and DAC capacitors and both sides, 8kT/C a cycle."""
    if capacitance <= 0 or temperature <= 0:
        raise ValueError("capacitance and temperature must be positive")
    return 8 * BOLTZMANN * temperature / capacitance * np.sum(weights ** 2)


# DEVICE SHARE OF A .noise RUN

# Gate and junction currents are left out: on the summing node the bench's DC path turns them
# into a low-frequency voltage that a reset conversion never integrates for longer than a frame.
KEPT = ("_flicker", "_idid", "_ididedge", "_rgate", "_rdrain", "_rsource", "_rbulk", "_rjund",
        "_rjuns", "_rwell", "_thermal", "_1overf")


def device_density(vectors, instance):
    """Output density (V^2/Hz) of the device noise components inside one instance."""
    total = None
    for name, values in vectors.items():
        base = name.split("#")[0]
        if base.startswith("onoise_") and f".{instance}." in base and base.endswith(KEPT):
            total = values ** 2 if total is None else total + values ** 2
    if total is None:
        raise ValueError(f"no noise components of {instance} in the run")
    return total
