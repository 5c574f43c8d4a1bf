# ---------------------------------------------------------------------------
# tdc_figures.py   Zero-code width and offset pulse of the TDC
# ---------------------------------------------------------------------------

import numpy as np


def code_width_lsb(linearity, code):
    """Width of one interior code in LSB, from a dnl_inl result."""
    where = np.flatnonzero(linearity.codes == code)
    if len(where) != 1:
        raise ValueError(f"code {code} is not an interior code of the ramp")
    return float(linearity.widths_ps[where[0]] / linearity.step_ps)


def offset_pulse_lsb(errors_ps, raws, step_ps, offset, reach=16):
    """Offset pulse in LSB, measured from the code edges on both signs.

    A conversion of error e reads raw = floor(|e| / step + T) away from zero,
    so raw + 1/2 - |e| / step averages to T over conversions spread evenly
    within their codes. Conversions at the zero code are left out, because
    the rounded tip of the pulse-width V widens it. Each sign is averaged on
    its own and the two are averaged, so a skew between REF and FB cancels.
    """
    errors = np.asarray(errors_ps, dtype=float)
    raws = np.asarray(raws, dtype=float)
    if errors.ndim != 1 or errors.shape != raws.shape or len(errors) == 0:
        raise ValueError("errors and raw codes must be equal, non-empty vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(raws))):
        raise ValueError("errors or raw codes hold a non-finite value")
    if not step_ps > 0:
        raise ValueError(f"step {step_ps} ps is not positive")

    used = (raws > offset) & (raws <= offset + reach)
    sides = []
    for sign in (1, -1):
        chosen = used & (np.sign(errors) == sign)
        if np.count_nonzero(chosen) < 3:
            raise ValueError(f"fewer than three conversions past the zero code on the "
                             f"{'positive' if sign > 0 else 'negative'} side")
        sides.append(np.mean(raws[chosen] + 0.5 - np.abs(errors[chosen]) / step_ps))
    return float(np.mean(sides))
