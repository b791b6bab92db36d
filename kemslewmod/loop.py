"""Ideal discrete-time model of the modulator loop, in units of full scale.

Boser-Wooley loop with two delaying integrators, feedback to both and the
input fed into the second integrator. One step is one clock cycle: the
comparator decides in p1, then both integrators transfer in p2.
"""

import numpy as np

COEFFICIENTS = {"a1": 0.5, "b1": 0.5, "a2": 0.25, "b2": 0.25, "c": 0.25}


def run(x, cycles, first=1, state=(0.0, 0.0), coefficients=None):
    """Decisions v[0..cycles-1] and int1's output before each, for a DC or sampled input x (FS units).

    v[0] is taken in the p1 in which RST is released, from integrators that
    are still at zero, so the comparator's offset decides it. It is given as
    `first`. The measured window is v[0..cycles-1].
    """
    k = dict(COEFFICIENTS, **(coefficients or {}))
    x = np.broadcast_to(np.asarray(x, dtype=float), (cycles,))
    y1, y2 = state
    decisions = np.empty(cycles)
    int1 = np.empty(cycles)
    for n in range(cycles):
        v = first if n == 0 else (1.0 if y2 >= 0 else -1.0)
        decisions[n] = v
        int1[n] = y1
        y1, y2 = y1 + k["a1"] * (x[n] - v), y2 + k["a2"] * y1 - k["b2"] * v + k["c"] * x[n]
    return decisions, int1


def window_error(x, cycles=256, first=1, state=(0.0, 0.0)):
    decisions, _ = run(x, cycles, first, state)
    return float(np.mean(decisions) - x)


def window_errors(x, cycles=256, first=1):
    """window_error() from a clean reset for every DC input in the array x at once."""
    k = COEFFICIENTS
    x = np.asarray(x, dtype=float)
    y1 = np.zeros_like(x)
    y2 = np.zeros_like(x)
    total = np.zeros_like(x)
    for n in range(cycles):
        v = np.full_like(x, first) if n == 0 else np.where(y2 >= 0, 1.0, -1.0)
        total += v
        y1, y2 = y1 + k["a1"] * (x - v), y2 + k["a2"] * y1 - k["b2"] * v + k["c"] * x
    return total / cycles - x


def window_envelope(center, spread=0.01, points=400001, cycles=256):
    """Worst |window error| from a clean reset over inputs center +/- spread, either first decision.

    The error is a sawtooth in x with ever finer teeth, so the worst case needs a
    fine grid. At 41 points it reads 0.0056 at 0.3 against 0.0064 at the default
    400001 points (a step of 5e-8 FS), which a ten times finer grid moves by less
    than 1e-7.
    """
    x = np.linspace(center - spread, center + spread, points)
    return max(float(np.max(np.abs(window_errors(x, cycles, first)))) for first in (1, -1))
