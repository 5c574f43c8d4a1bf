# ---------------------------------------------------------------------------
# model_linear.py   Linear z-domain response of the loop
# ---------------------------------------------------------------------------

import numpy as np

T_REFERENCE = 1 / 312.5e6


def open_loop(frequencies, g, kp, ki, period=T_REFERENCE):
    """Loop gain from REF phase to FB phase with the PI filter and the 1.5-cycle latency.

    A code decided on conversion k drives the DCO from 1.5 cycles after REF
    edge k, so it covers half of the FB interval that ends at edge k + 2 and
    all of the next.
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * period)
    integrator = 1 / (1 - 1 / z)
    latency = 0.5 * z ** -2 + 0.5 * z ** -3
    return g * (kp + ki * integrator) * latency * integrator


def closed_loop(frequencies, g, kp, ki, period=T_REFERENCE):
    """Jitter transfer from REF phase to FB phase."""
    gain = open_loop(frequencies, g, kp, ki, period)
    return gain / (1 + gain)


def error_transfer(frequencies, g, kp, ki, period=T_REFERENCE):
    """Transfer of DCO phase noise to the locked output."""
    return 1 / (1 + open_loop(frequencies, g, kp, ki, period))
