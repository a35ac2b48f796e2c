# ==================================================================================================
# analytic.py: the analytic CR-(RC)^2 pulse for the tests
# ==================================================================================================
import numpy as np

# peak of the unit pulse, at x = 2
PEAK = 2 * np.exp(-2)


def crrc2(t, t0, tau, a=1.0):
    """v(t) = a * (x^2 / 2) * exp(-x) with x = (t - t0) / tau, zero before t0."""
    x = np.clip((t - t0) / tau, 0, None)
    return a * x * x / 2 * np.exp(-x)


def crrc2_power(f, tau):
    """|H(f)|^2 of H(s) = s tau / (1 + s tau)^3, whose integral over f is 1 / (32 tau)."""
    w = 2 * np.pi * f * tau
    return w * w / (1 + w * w) ** 3
