import numpy as np

from ardelt.conversion import CODES_PER_REFERENCE, CYCLES

A1 = 1 / 3
A2 = 0.3
B2 = 2 / 3
RESOLUTION_SCALE = A1 * A2 * CYCLES * (CYCLES - 1) / 2     # a1 a2 K1


def modulate(u, cycles=CYCLES, a1=A1, a2=A2, b2=B2):
    """Decisions d (0 or 1) of the ideal loop and its end state, for a DC input u = Vin/VREF.

    The first decision is +1, as the latch is held at D = 1 during the reset clock.
        x1[n+1] = x1[n] + a1 (u - v[n])
        x2[n+1] = x2[n] + a2 (x1[n] - b2 v[n])
        v[n]    = sign(x2[n])
    """
    x1 = 0.0
    x2 = 0.0
    bits = np.zeros(cycles, dtype=int)
    peak = 0.0
    for n in range(cycles):
        v = 1 if n == 0 or x2 > 0 else -1
        bits[n] = (v + 1) // 2
        x1, x2 = x1 + a1 * (u - v), x2 + a2 * (x1 - b2 * v)
        peak = max(peak, abs(x2))
    return bits, x1, x2, peak


def decode(code):
    return code / CODES_PER_REFERENCE


def quantization_bound():
    """Largest decoding error in u, with the second integrator within its full scale |x2| <= 1.

    After N cycles u - u_hat = x2[N] / (a1 a2 K1) exactly.
    """
    return 1 / RESOLUTION_SCALE
