# ---------------------------------------------------------------------------
# measure.py   TDC linearity, loop lock and supply power figures
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _finite_vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if len(array) == 0:
        raise ValueError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a non-finite value")
    return array


def _cycle_sequence(values, what):
    """One value a reference cycle; NaN and infinity are left to the caller."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numeric") from None
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{what} must be a non-empty one-dimensional sequence")
    return array


def _increasing_vector(values, what):
    array = _finite_vector(values, what)
    stalled = np.diff(array) <= 0
    if np.any(stalled):
        index = int(np.argmax(stalled)) + 1
        raise ValueError(f"{what} does not strictly increase at index {index}")
    return array


def _integer_codes(values):
    array = np.asarray(values)
    if array.dtype.kind in "iu":
        return array.astype(np.int64)
    if array.dtype.kind != "f":
        raise ValueError(f"codes must be integers, not {array.dtype}")
    if not np.all(np.isfinite(array)):
        raise ValueError("codes hold a non-finite value")
    if np.any(array != np.round(array)):
        raise ValueError("codes hold a non-integer value")
    return array.astype(np.int64)


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not (np.isfinite(number) and number > 0):
        raise ValueError(f"{what} must be positive and finite, not {value!r}")
    return number


def _count(value, what, low, high=None):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if value < low:
        raise ValueError(f"{what} is {value}, below {low}")
    if high is not None and value > high:
        raise ValueError(f"{what} is {value}, above {high}")
    return int(value)


# ---------------------------------------------------------------------------
# TDC code density
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Linearity:
    step_ps: float
    codes: np.ndarray
    widths_ps: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float
    missing_codes: tuple


def dnl_inl(inputs_ps, codes, code_min=None, code_max=None):
    """DNL and INL in LSB from a ramp of input intervals and its codes.

    The codes must not fall as the input rises: a code that runs back below
    the one before it is an error that names its input. Every code between
    the lowest and highest code seen is interior. The two
    end codes are cut off by the ramp, so they are dropped. A missing interior
    code has zero width and DNL -1, and is listed in missing_codes.

    INL is end-point INL: inl[k] is the upper transition of codes[k] against
    the line through the lower transition of the first interior code and the
    upper transition of the last, so the last value is zero.
    """
    inputs = _increasing_vector(inputs_ps, "input ramp")
    codes = _integer_codes(codes)
    if codes.ndim != 1:
        raise ValueError("codes must be one-dimensional")
    if len(codes) != len(inputs):
        raise ValueError(f"{len(inputs)} inputs but {len(codes)} codes")
    if code_min is not None and code_max is not None and code_min > code_max:
        raise ValueError(f"code range [{code_min}, {code_max}] is empty")
    if code_min is not None and codes.min() < code_min:
        raise ValueError(f"code {codes.min()} is below the range minimum {code_min}")
    if code_max is not None and codes.max() > code_max:
        raise ValueError(f"code {codes.max()} is above the range maximum {code_max}")
    falls = np.flatnonzero(np.diff(codes) < 0)
    if len(falls):
        k = int(falls[0])
        raise ValueError(f"code {codes[k + 1]} at input {inputs[k + 1]:g} ps runs back below code {codes[k]}"
                         f" at {inputs[k]:g} ps ({len(falls)} such falls in the ramp)")

    low, high = int(codes.min()), int(codes.max())
    interior = np.arange(low + 1, high)
    if len(interior) < 3:
        raise ValueError(f"{len(interior)} interior codes between {low} and {high}, at least 3 are needed")

    # input span owned by each sample
    edges = np.concatenate(([inputs[0]], (inputs[:-1] + inputs[1:]) / 2, [inputs[-1]]))
    spans = np.diff(edges)

    # code widths without the end codes
    widths = np.bincount(codes - low, weights=spans, minlength=high - low + 1)[1:-1]
    step = widths.mean()
    if step <= 0:
        raise ValueError("no interior code was hit")

    dnl = widths / step - 1
    inl = np.cumsum(dnl)
    missing = tuple(int(code) for code in interior[widths == 0])
    return Linearity(
        step_ps=float(step),
        codes=interior,
        widths_ps=widths,
        dnl=dnl,
        inl=inl,
        worst_dnl=float(np.max(np.abs(dnl))),
        worst_inl=float(np.max(np.abs(inl))),
        missing_codes=missing,
    )


def fitted_step(inputs_ps, codes):
    """LSB in ps from the least-squares slope of code against input interval.

    A slope that is not positive means the code falls as the error rises,
    which is a swapped sign, so it raises.
    """
    inputs = _finite_vector(inputs_ps, "input intervals")
    codes = _finite_vector(codes, "codes")
    if len(codes) != len(inputs):
        raise ValueError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3 or np.ptp(inputs) == 0:
        raise ValueError("a slope needs at least three conversions at two or more intervals")
    slope = np.polyfit(inputs, codes, 1)[0]
    if not slope > 0:
        raise ValueError(f"code falls with the error (slope {slope:.4g} codes/ps)")
    return float(1 / slope)


# ---------------------------------------------------------------------------
# REF and FB edge pairing
# ---------------------------------------------------------------------------

class EdgeErrors(NamedTuple):
    errors: np.ndarray
    slips: int


def edge_errors(ref_rise, fb_rise, period):
    """Errors fb - ref, one per REF rising edge, and the count of slips.

    Each REF edge takes the nearest free FB edge within half a period. A REF
    edge left without one gets NaN and counts as a slip, and so does an FB
    edge that no REF edge takes. FB edges outside the first and last REF
    windows lie beyond the observed run and are ignored.
    """
    ref = _increasing_vector(ref_rise, "REF edges")
    fb = _increasing_vector(fb_rise, "FB edges")
    half = _positive(period, "period") / 2

    errors = np.full(len(ref), np.nan)
    taken = np.zeros(len(fb), dtype=bool)
    for k, edge in enumerate(ref):
        first = np.searchsorted(fb, edge - half, side="left")
        last = np.searchsorted(fb, edge + half, side="right")
        free = [j for j in range(first, last) if not taken[j]]
        if free:
            nearest = min(free, key=lambda j: abs(fb[j] - edge))
            taken[nearest] = True
            errors[k] = fb[nearest] - edge

    observed = (fb >= ref[0] - half) & (fb <= ref[-1] + half)
    slips = int(np.count_nonzero(np.isnan(errors)) + np.count_nonzero(observed & ~taken))
    return EdgeErrors(errors, slips)


# ---------------------------------------------------------------------------
# Lock figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LockFigures:
    residual: float
    static: float
    settle_index: int
    locked: bool


def lock_figures(errors, tail=32, *, bound, slips=0):
    """Residual, static error, settling cycle and lock from per-cycle errors.

    The figures and bound are in the units of errors. NaN marks a cycle with
    no FB edge. Before the tail it only stops the lock, but in the tail the
    residual is undefined, so it raises. settle_index is len(errors) when the
    last error is itself outside the bound.
    """
    errors = _cycle_sequence(errors, "errors")
    if np.any(np.isinf(errors)):
        raise ValueError("errors hold an infinite value")
    tail = _count(tail, "tail", 1, len(errors))
    slips = _count(slips, "slips", 0)
    bound = _positive(bound, "bound")

    last = errors[-tail:]
    if np.any(np.isnan(last)):
        raise ValueError(f"an FB edge is missing in the last {tail} cycles")
    static = float(last.mean())
    residual = float(np.max(np.abs(last - static)))

    # NaN compares false, so a missing edge counts as outside
    outside = ~(np.abs(errors - static) <= bound)
    settle_index = int(np.flatnonzero(outside)[-1]) + 1 if np.any(outside) else 0

    locked = settle_index <= len(errors) - tail and slips == 0 and not np.any(np.isnan(errors))
    return LockFigures(residual=residual, static=static, settle_index=settle_index, locked=bool(locked))


class LockFlag(NamedTuple):
    set_at: int
    held: bool


def lock_flag_held(flag, held_cycles):
    """Cycle at which the lock flag first sets, and whether it is held.

    flag holds the lock flag once a reference cycle, 0 or 1. It is held when
    it sets, never drops after that, and is set in at least the last
    held_cycles cycles. set_at is len(flag) when it never sets.
    """
    flag = _cycle_sequence(flag, "lock flag")
    if not np.all((flag == 0) | (flag == 1)):
        raise ValueError("lock flag holds a value other than 0 or 1")
    held_cycles = _count(held_cycles, "held_cycles", 1, len(flag))
    flag = flag.astype(bool)
    set_at = int(np.argmax(flag)) if flag.any() else len(flag)
    held = bool(flag.any() and flag[set_at:].all() and set_at <= len(flag) - held_cycles)
    return LockFlag(set_at=set_at, held=held)


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------

def average_power(t, v, i, t_start, t_stop, branch_current=True):
    """Mean power over [t_start, t_stop] by the trapezoidal rule.

    With branch_current, i is an ngspice source current, which flows into the
    positive terminal, and the power the source delivers is -v*i. Otherwise
    i flows out of the supply into the load and the power is v*i. The product
    is interpolated linearly at both window ends.
    """
    t = _increasing_vector(t, "time")
    v = _finite_vector(v, "voltage")
    i = _finite_vector(i, "current")
    if not len(t) == len(v) == len(i):
        raise ValueError(f"{len(t)} times, {len(v)} voltages and {len(i)} currents")
    t_start, t_stop = float(t_start), float(t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window [{t_start}, {t_stop}] is empty or outside the waveform [{t[0]}, {t[-1]}]")

    power = -v * i if branch_current else v * i
    inside = (t > t_start) & (t < t_stop)
    window_t = np.concatenate(([t_start], t[inside], [t_stop]))
    window_power = np.concatenate(([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    return float(np.trapezoid(window_power, window_t) / (t_stop - t_start))


# ---------------------------------------------------------------------------
# Loop response and jitter
# ---------------------------------------------------------------------------

class ClosedLoop(NamedTuple):
    bandwidth: float
    peaking_db: float


def closed_loop_figures(frequencies, transfer):
    """-3 dB bandwidth and peaking of a jitter transfer measured at rising frequencies.

    The bandwidth is the first crossing of -3 dB above the lowest tone,
    interpolated in log frequency between the two tones that bracket it.
    Peaking is the largest gain in dB, and zero when the gain never exceeds
    one. The lowest tone must lie above -3 dB and some tone below it.
    """
    frequencies = _increasing_vector(frequencies, "frequencies")
    transfer = np.asarray(transfer)
    if transfer.shape != frequencies.shape:
        raise ValueError(f"{len(frequencies)} frequencies but {transfer.size} transfer values")
    if frequencies[0] <= 0:
        raise ValueError("frequencies must be positive")
    gain = _finite_vector(np.abs(transfer), "transfer magnitude")
    if np.any(gain <= 0):
        raise ValueError("transfer magnitude must be positive")
    decibels = 20 * np.log10(gain)
    if decibels[0] < -3:
        raise ValueError(f"the lowest tone at {frequencies[0]:g} Hz is already {decibels[0]:.2f} dB down")
    below = np.flatnonzero(decibels < -3)
    if len(below) == 0:
        raise ValueError(f"the transfer stays above -3 dB up to {frequencies[-1]:g} Hz")
    i = int(below[0])
    share = (-3 - decibels[i - 1]) / (decibels[i] - decibels[i - 1])
    logs = np.log10(frequencies[i - 1:i + 1])
    bandwidth = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    return ClosedLoop(bandwidth=float(bandwidth), peaking_db=float(max(decibels.max(), 0.0)))


def integrated_jitter(frequencies, density, low, high):
    """RMS jitter from a one-sided density in s^2/Hz, integrated from low to high Hz.

    The density is interpolated linearly at both band edges, which must lie
    inside the frequencies given.
    """
    frequencies = _increasing_vector(frequencies, "frequencies")
    density = _finite_vector(density, "density")
    if len(density) != len(frequencies):
        raise ValueError(f"{len(frequencies)} frequencies but {len(density)} density values")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    low, high = float(low), float(high)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = np.interp(grid, frequencies, density)
    return float(np.sqrt(np.trapezoid(values, grid)))


def model_error_pct(model_errors, measured_errors, step):
    """Largest per-cycle deviation of the model from the measurement, in % of the phase step.

    Both sequences hold one error a reference cycle from the same first cycle
    and must be of equal length, and step is the phase step in their units.
    """
    model = _finite_vector(model_errors, "model errors")
    measured = _finite_vector(measured_errors, "measured errors")
    if len(model) != len(measured):
        raise ValueError(f"{len(model)} model errors but {len(measured)} measured errors")
    step = float(step)
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"phase step must be finite and non-zero, not {step!r}")
    return float(100 * np.max(np.abs(model - measured)) / abs(step))


# ---------------------------------------------------------------------------
# Cycle count, correction sign and reference spur
# ---------------------------------------------------------------------------

class CountCheck(NamedTuple):
    held: bool
    worst: int


def count_check(counts, expected):
    """Whether every reference cycle holds the expected number of oscillator cycles.

    worst is the count furthest from expected, the first of them on a tie.
    """
    counts = _integer_codes(_cycle_sequence(counts, "cycle counts"))
    expected = _count(expected, "expected count", 1)
    worst = int(counts[np.argmax(np.abs(counts - expected))])
    return CountCheck(held=bool(np.all(counts == expected)), worst=worst)


class CorrectionSign(NamedTuple):
    code_moves: float
    shrink: float
    correct: bool


def correction_sign(errors, codes, shrink_bound=0.8, final_cycles=3):
    """Whether the loop drives its codes against the first phase error and the error shrinks.

    errors are FB - REF, one a reference cycle, so a positive first error
    is a late feedback edge and must raise the oscillator code. code_moves
    is the mean code after the first cycle less the first code, in the
    direction that corrects the first error. shrink is the largest magnitude
    of the last final_cycles errors over that of the first. The correction
    is right when code_moves is positive and shrink is below shrink_bound.
    """
    errors = _finite_vector(errors, "errors")
    codes = _finite_vector(codes, "codes")
    if len(codes) != len(errors):
        raise ValueError(f"{len(errors)} errors but {len(codes)} codes")
    final_cycles = _count(final_cycles, "final_cycles", 1, len(errors) - 1)
    shrink_bound = _positive(shrink_bound, "shrink_bound")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so no sign can be judged")
    direction = np.sign(errors[0])
    code_moves = float(direction * (codes[1:].mean() - codes[0]))
    shrink = float(np.max(np.abs(errors[-final_cycles:])) / abs(errors[0]))
    correct = code_moves > 0 and shrink < shrink_bound
    return CorrectionSign(code_moves=code_moves, shrink=shrink, correct=bool(correct))


class ReferenceSpur(NamedTuple):
    spur_dbc: float
    phase_peak_rad: float
    tie_peak_s: float
    period_s: float


def reference_spur(edges, reference_hz, whole_tolerance=0.05):
    """Reference-rate spur of a clock from its rising edges.

    The edge times are fitted by least squares to an ideal clock (a line
    against the edge index) plus a sinusoid at the reference rate, so a
    constant frequency offset and phase give no TIE and the line takes
    nothing from the sinusoid. The edges must span a whole number of
    reference cycles, within whole_tolerance of a cycle, counting one period
    past the last edge. The peak phase deviation phi of the sinusoid sets the
    spur of a narrowband phase modulation, 20 log10(phi / 2) dBc.
    """
    edges = _increasing_vector(edges, "edges")
    reference_hz = _positive(reference_hz, "reference frequency")
    if len(edges) < 8:
        raise ValueError(f"{len(edges)} edges are too few for a spur")
    index = np.arange(len(edges))
    slope = np.polyfit(index, edges, 1)[0]

    # window of whole reference cycles, one edge period past the last edge
    span = len(edges) * slope * reference_hz
    cycles = int(round(span))
    if cycles < 1 or abs(span - cycles) > whole_tolerance:
        raise ValueError(f"the edges span {span:.3f} reference cycles, not a whole number")

    angle = 2 * np.pi * cycles * index / len(edges)
    basis = np.column_stack([np.ones(len(edges)), index, np.cos(angle), np.sin(angle)])
    (_, slope, cosine, sine), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    tie_peak = float(np.hypot(cosine, sine))
    phase_peak = 2 * np.pi * tie_peak / slope
    spur = 20 * np.log10(phase_peak / 2) if phase_peak > 0 else -np.inf
    return ReferenceSpur(spur_dbc=float(spur), phase_peak_rad=float(phase_peak), tie_peak_s=tie_peak,
                         period_s=float(slope))
