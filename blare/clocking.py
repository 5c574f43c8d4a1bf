# ---------------------------------------------------------------------------
# clocking.py   Divider phase map and clock edge measurements
# ---------------------------------------------------------------------------

import numpy as np

from blare.waveform import crossings

# ---------------------------------------------------------------------------
# Divider state
# ---------------------------------------------------------------------------
# The program counter (Q2..Q0) and the 2/3 prescaler (X, Y) follow the gate
# equations of the divider cells, so the map below is derived from the
# circuit rather than typed in.

PROGRAM_CYCLES = 7
SWALLOW_MAX = 4
LAST_STATE = 0b111
WRAP_BITS = 4
WRAP_MODULUS = 1 << WRAP_BITS


def _bits(value):
    return value & 1, (value >> 1) & 1, (value >> 2) & 1


def _next_state(state):
    q0, q1, q2 = _bits(state)
    next2 = 1 - q0
    next0 = 1 - ((1 - q2) | (q0 & q1))
    next1 = 1 - (q1 & (q2 | next2))
    return next0 | (next1 << 1) | (next2 << 2)


def _swallows(state, swallow):
    """Modulus control of one prescaler cycle, 1 for divide by 3."""
    q0, q1, _ = _bits(state)
    s0, s1, s2 = _bits(swallow)
    next0 = _next_state(state) & 1
    return q1 & ((s0 & next0) | (s1 & q0) | s2)


def _swallow(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"swallow count must be a whole number, not {value!r}")
    if not 0 <= value <= SWALLOW_MAX:
        raise ValueError(f"swallow count {value} is outside 0 to {SWALLOW_MAX}")
    return int(value)


def division_ratio(swallow):
    return 2 * PROGRAM_CYCLES + _swallow(swallow)


def phase_codes(swallow):
    """PH code at each count c of CK rising edges, c = 0 on the FB launch edge.

    PH0..PH2 are the inverted counter bits, PH3 the inverted prescaler output
    X and PH4 the delayed prescaler output Y. The counter enters state 0 on
    one edge, TC rises on the next as X falls, and retime launches FB on the
    edge after that.
    """
    swallow = _swallow(swallow)
    codes = []
    state = _next_state(LAST_STATE)
    for _ in range(PROGRAM_CYCLES):
        length = 2 + _swallows(state, swallow)
        for phase in range(length):
            x, y = int(phase == 0), int(phase == 1)
            inverted = ~state & 0b111
            codes.append(inverted | ((1 - x) << 3) | (y << 4))
        state = _next_state(state)
    if state != _next_state(LAST_STATE):
        raise RuntimeError("program counter does not close after seven cycles")
    return tuple(codes[2:] + codes[:2])


# PH while RSTB holds the divider: counter state of cycle 1, X and Y high
HOLD_CODE = (~_next_state(_next_state(LAST_STATE)) & 0b111) | (1 << 4)


def phase_count(code, swallow):
    """Count c of a captured PH code, the inverse of phase_codes."""
    codes = phase_codes(swallow)
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"PH code must be a whole number, not {code!r}")
    if code not in codes:
        raise ValueError(f"PH code {code} does not occur at swallow count {swallow}")
    return codes.index(code)


def phase_code(levels):
    """PH code from the five PH levels, PH0 first, each 0 or 1."""
    levels = list(levels)
    if len(levels) != 5 or any(level not in (0, 1) for level in levels):
        raise ValueError(f"PH needs five levels of 0 or 1, not {levels!r}")
    return sum(level << bit for bit, level in enumerate(levels))


def wrap_word(levels):
    """W word from the four W levels, W0 first, each 0 or 1."""
    levels = list(levels)
    if len(levels) != WRAP_BITS or any(level not in (0, 1) for level in levels):
        raise ValueError(f"W needs {WRAP_BITS} levels of 0 or 1, not {levels!r}")
    return sum(level << bit for bit, level in enumerate(levels))


def cycles_between(earlier, later, swallow):
    """CK cycles between two captures, each a (PH code, W word) pair.

    The count is ((W2 - W1) mod 16) N + c2 - c1, as the logic forms it. W
    holds the wraps modulo 16 only, so the count is exact while fewer than
    16 wraps separate the captures.
    """
    words = []
    for capture in (earlier, later):
        if not isinstance(capture, (tuple, list)) or len(capture) != 2:
            raise ValueError(f"a capture is a (PH code, W word) pair, not {capture!r}")
        code, wrap = capture
        if isinstance(wrap, (bool, np.bool_)) or not isinstance(wrap, (int, np.integer)):
            raise ValueError(f"W word must be a whole number, not {wrap!r}")
        if not 0 <= wrap < WRAP_MODULUS:
            raise ValueError(f"W word {wrap} is outside 0 to {WRAP_MODULUS - 1}")
        words.append((phase_count(code, swallow), int(wrap)))
    (count_a, wrap_a), (count_b, wrap_b) = words
    return (wrap_b - wrap_a) % WRAP_MODULUS * division_ratio(swallow) + count_b - count_a


# ---------------------------------------------------------------------------
# Edge sequences
# ---------------------------------------------------------------------------

def _edges(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if len(array) < minimum:
        raise ValueError(f"{len(array)} {what}, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} hold a non-finite value")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{what} do not strictly increase")
    return array


def cycle_counts(clock_rises, events):
    """Clock rising edges in each interval [events[k], events[k + 1])."""
    clock = _edges(clock_rises, "clock edges", 2)
    events = _edges(events, "events", 2)
    if events[0] < clock[0] or events[-1] > clock[-1]:
        raise ValueError("events reach outside the clock edges")
    counts = np.diff(np.searchsorted(clock, events, side="left"))
    return counts.astype(int)


def launch_edges(clock_rises, events):
    """Index of the last clock rising edge before each event."""
    clock = _edges(clock_rises, "clock edges", 1)
    events = _edges(events, "events", 1)
    index = np.searchsorted(clock, events, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an event comes before the first clock edge")
    return index


def nearest_counts(clock_rises, launches, samples, modulus):
    """Count of the clock edge nearest each sample, from the last launch edge.

    Returns the counts and, for each sample, its distance in clock periods
    from the midpoint between two edges, where the count is ambiguous.
    """
    clock = _edges(clock_rises, "clock edges", 2)
    samples = _edges(samples, "samples", 1)
    launches = np.asarray(launches, dtype=int)
    if launches.ndim != 1 or len(launches) == 0 or np.any(np.diff(launches) <= 0):
        raise ValueError("launch edges must be increasing clock indices")
    if launches[0] < 0 or launches[-1] >= len(clock):
        raise ValueError("a launch edge is not a clock index")
    if modulus < 1:
        raise ValueError(f"modulus {modulus} must be positive")

    counts, margins = [], []
    for sample in samples:
        after = int(np.searchsorted(clock, sample))
        if after == 0 or after == len(clock):
            raise ValueError(f"sample at {sample:g} lies outside the clock edges")
        position = after - 1 + (sample - clock[after - 1]) / (clock[after] - clock[after - 1])
        nearest = int(np.floor(position + 0.5))
        earlier = launches[launches <= nearest]
        if len(earlier) == 0:
            raise ValueError(f"sample at {sample:g} has no launch edge before it")
        counts.append((nearest - earlier[-1]) % modulus)
        margins.append(abs(position % 1 - 0.5))
    return np.array(counts, dtype=int), np.array(margins)


# ---------------------------------------------------------------------------
# Edge shape and duty cycle
# ---------------------------------------------------------------------------

def transition_times(t, v, low, high, edge="rise"):
    """Time from low to high level (or back) of every complete edge."""
    if not low < high:
        raise ValueError(f"levels {low} and {high} are out of order")
    if edge == "rise":
        start, stop = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    elif edge == "fall":
        start, stop = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(start) == 0:
        raise ValueError(f"no complete {edge} edge")
    times = []
    for begin in start:
        index = np.searchsorted(stop, begin, side="right")
        if index < len(stop):
            times.append(stop[index] - begin)
    if not times:
        raise ValueError(f"no complete {edge} edge")
    return np.array(times)


def duty_cycle(rises, falls):
    """Mean high fraction over the whole periods between rising edges."""
    rises = _edges(rises, "rising edges", 2)
    falls = _edges(falls, "falling edges", 1)
    fractions = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges between rising edges at {begin:g} and {end:g}")
        fractions.append((inside[0] - begin) / (end - begin))
    return float(np.mean(fractions))


def worst_duty_error(duties):
    """Largest distance of any duty cycle from one half."""
    values = np.asarray(duties, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("duty cycles must be a non-empty list of numbers")
    if np.any((values <= 0) | (values >= 1)):
        raise ValueError("a duty cycle lies outside 0 to 1")
    return float(np.max(np.abs(values - 0.5)))
