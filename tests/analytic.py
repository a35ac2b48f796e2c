# ==================================================================================================
# analytic.py: the analytic CR-(RC)^2 pulse for the tests
# ==================================================================================================
"""The analytic CR-(RC)^2 pulse that the tests hold the measurements to.

A charge step through a CR-(RC)^2 shaper of equal time constants tau gives
    v(t) = A * (x^2 / 2) * exp(-x),   x = (t - t0) / tau,  t > t0,
which peaks at x = 2 with the value A * 2 exp(-2) = 0.2707 A. Its power transfer |H(f)|^2, with
H(s) = s tau / (1 + s tau)^3, integrates over frequency to 1 / (32 tau).
"""
import numpy as np

PEAK = 2 * np.exp(-2)


def crrc2(t, t0, tau, a=1.0):
    x = np.clip((t - t0) / tau, 0, None)
    return a * x * x / 2 * np.exp(-x)


def crrc2_power(f, tau):
    w = 2 * np.pi * f * tau
    return w * w / (1 + w * w) ** 3
