# ---------------------------------------------------------------------------
# model_logic.py   Compiled copy of blare.logic for long model runs
# ---------------------------------------------------------------------------
# Every line follows blare.logic one for one, on integers, for the modes that
# run from the preset registers (closed loop and open loop). The tests drive
# both with the same random words and compare every output on every edge.

import numpy as np
from numba import njit

from blare import logic

VALID, SATURATED, NONE, CORRUPT = range(4)

# register slots
(KP, KI, MEDIUM_STEP, OFFSET, LOCK_CYCLES, LOCK_BOUND, LOSS_BOUND, MISSED_LIMIT, MODE, START, FINE_START, MEDIUM,
 TRIM_ENABLE, STEP_BOUND, START_DELAY) = range(15)

# state slots
(HELD_SIGN, HELD_SAMPLES, HELD_LAPS, HELD_DONE, RUNNING, PRIMED, INTEGRAL, FILTER_MEDIUM, FILTER_FINE, COUNT, LOCK,
 LOSS, CODE, KIND, CONTROL, CARRY, STEP, STEP_ARMED, STEP_UPWARD, STEP_SETTLED, STEP_BEFORE, LEVEL, ACCUMULATOR,
 TRIM_VALUE, TRIMMED, WINDOW_COUNT, BELOW, WINDOW_SIGNS, WINDOW_MINIMUM, ABOVE_WINDOWS, SYNC_FIRST, SYNC_SECOND,
 DELAY_COUNT, MISSED_SUM, MISSED_LENGTH, MISSED_HEAD) = range(36)
WINDOW_SLOTS = logic.WINDOW - 1
TALLY = MISSED_HEAD + 1 + WINDOW_SLOTS
STATE_SLOTS = TALLY + 4

STAGES      = logic.STAGES
LAP_LAST    = logic.LAP_LAST
LAP_IDLE    = logic.LAP_IDLE
FULL_SCALE  = logic.FULL_SCALE
FRACTION    = logic.FRACTION
FINE_MAX    = logic.FINE_MAX
BAND_LOW    = logic.BAND_LOW
BAND_HIGH   = logic.BAND_HIGH
MEDIUM_MAX  = logic.MEDIUM_MAX
INTEGRAL_MAX = logic.INTEGRAL_MAX
COUNT_MAX   = logic.COUNT_MAX
TALLY_MAX   = logic.TALLY_MAX
CLOSED      = logic.MODE_CLOSED
STEP_SETTLE = logic.STEP_SETTLE
STEP_MAX    = logic.STEP_MAX
RAW_NONE    = logic.RAW_NONE
OFFSET_MAX  = logic.OFFSET_MAX
FRACTION_MASK = logic.FRACTION_MASK
TRACK_WINDOW = logic.TRACK_WINDOW
TRACK_BELOW = logic.TRACK_BELOW
TRACK_ABOVE = logic.TRACK_ABOVE


def registers_array(registers):
    r = registers
    if r.mode == logic.MODE_SEQUENCER:
        raise ValueError("the compiled logic runs from the preset registers only, not from the sequencer")
    values = [r.kp, r.ki, r.medium_step, r.offset, r.lock_cycles, r.lock_bound, r.loss_bound, r.missed_limit,
              r.mode, r.start, r.fine_start, r.medium, r.trim_enable, r.step_bound, r.start_delay]
    return np.array(values, dtype=np.int64)


def new_state(registers):
    state = np.zeros(STATE_SLOTS, dtype=np.int64)
    reset(state, registers_array(registers))
    return state


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------
@njit(cache=False)
def front(samples):
    """Last stage of the leading run of flops equal to flop 0, or -1 if the word is no thermometer."""
    first = samples & 1
    last = 0
    while last + 1 < STAGES and (samples >> (last + 1)) & 1 == first:
        last += 1
    rest = samples >> (last + 1)
    expected = 0 if first else (1 << (STAGES - 1 - last)) - 1
    return last if rest == expected else -1


@njit(cache=False)
def lap_of(samples, laps, last):
    if 4 <= last + 1 <= 12:
        return ((laps & 3) << 1) | (samples & 1)
    lap_b = (((laps >> 2) & 3) << 1) | ((samples >> 8) & 1)
    return (lap_b + (1 if last < 8 else 0)) % 8


@njit(cache=False)
def classify(sign, samples, laps, done, offset):
    """Class, signed code and raw code (-1 unless valid)."""
    full_scale = FULL_SCALE if sign else -FULL_SCALE
    if not done:
        return SATURATED, full_scale, -1
    last = front(samples)
    if last < 0:
        return CORRUPT, 0, -1
    lap = lap_of(samples, laps, last)
    if lap == LAP_IDLE:
        return (NONE if samples == (1 << STAGES) - 1 else CORRUPT), 0, -1
    if lap > LAP_LAST:
        return SATURATED, full_scale, -1
    raw = STAGES * lap + last
    if raw < offset:
        return CORRUPT, 0, -1
    return VALID, (raw - offset) if sign else (offset - raw), raw


@njit(cache=False)
def converted_raw(samples, laps, done):
    """Raw code of a thermometer word in the first three laps with the line idle, else -1."""
    if not done:
        return -1
    last = front(samples)
    if last < 0:
        return -1
    lap = lap_of(samples, laps, last)
    return STAGES * lap + last if lap <= LAP_LAST else -1


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------
@njit(cache=False)
def clip_integral(value):
    return min(max(value, 0), INTEGRAL_MAX)


@njit(cache=False)
def fine_of(value):
    return min(max(value >> FRACTION, 0), FINE_MAX)


@njit(cache=False)
def filter_step(state, registers, code, step):
    held = clip_integral(state[INTEGRAL] + registers[KI] * code)
    control = held + registers[KP] * code
    state[CONTROL] = control
    if fine_of(held) > BAND_HIGH and state[FILTER_MEDIUM] < MEDIUM_MAX:
        state[CARRY] = 1
        state[FILTER_MEDIUM] += 1
        state[INTEGRAL] = clip_integral(held - step)
        state[LEVEL] = control - step
    elif fine_of(held) < BAND_LOW and state[FILTER_MEDIUM] > 0:
        state[CARRY] = -1
        state[FILTER_MEDIUM] -= 1
        state[INTEGRAL] = clip_integral(held + step)
        state[LEVEL] = control + step
    else:
        state[INTEGRAL] = held
        state[LEVEL] = control


@njit(cache=False)
def modulate(state):
    level = state[LEVEL]
    total = state[ACCUMULATOR] + (level & FRACTION_MASK)
    state[ACCUMULATOR] = total & FRACTION_MASK
    state[FILTER_FINE] = min(max((level >> FRACTION) + (total >> FRACTION), 0), FINE_MAX)


# ---------------------------------------------------------------------------
# Lock detect
# ---------------------------------------------------------------------------
@njit(cache=False)
def detect_stop(state):
    state[COUNT] = 0
    state[MISSED_SUM] = 0
    state[MISSED_LENGTH] = 0
    state[MISSED_HEAD] = 0
    state[LOCK] = 0
    state[LOSS] = 0


@njit(cache=False)
def detect_step(state, registers, kind, code):
    valid = kind == VALID
    saturated = kind == SATURATED
    magnitude = abs(code)
    near_zero = valid and magnitude <= registers[LOCK_BOUND]
    beyond_loss = saturated or (valid and magnitude > registers[LOSS_BOUND])
    count = min(state[COUNT] + 1, COUNT_MAX) if near_zero else 0
    missed = 1 if (not valid and not saturated) else 0
    lost = state[LOCK] == 1 and (beyond_loss or state[MISSED_SUM] + missed >= registers[MISSED_LIMIT])

    # window of the last WINDOW - 1 misses, oldest dropped when full
    state[COUNT] = count
    if state[MISSED_LENGTH] == WINDOW_SLOTS:
        state[MISSED_SUM] -= state[TALLY - WINDOW_SLOTS + state[MISSED_HEAD]]
    else:
        state[MISSED_LENGTH] += 1
    state[TALLY - WINDOW_SLOTS + state[MISSED_HEAD]] = missed
    state[MISSED_SUM] += missed
    state[MISSED_HEAD] = (state[MISSED_HEAD] + 1) % WINDOW_SLOTS

    if lost:
        state[LOCK] = 0
        state[LOSS] = 1
    elif near_zero and count >= registers[LOCK_CYCLES]:
        state[LOCK] = 1


# ---------------------------------------------------------------------------
# Medium step r and offset trim
# ---------------------------------------------------------------------------
@njit(cache=False)
def step_clear(state):
    state[STEP_ARMED] = 0
    state[STEP_UPWARD] = 0
    state[STEP_SETTLED] = 0
    state[STEP_BEFORE] = 0


@njit(cache=False)
def step_track(state, load, load_step, track, update, carry, control, bound):
    if load or not track:
        if load:
            state[STEP] = load_step
        step_clear(state)
    elif carry != 0:
        state[STEP_ARMED] = 1
        state[STEP_UPWARD] = 1 if carry > 0 else 0
        state[STEP_SETTLED] = 0
        state[STEP_BEFORE] = control
    elif update and state[STEP_ARMED]:
        if state[STEP_SETTLED] == STEP_SETTLE - 1:
            jump = state[STEP_BEFORE] - control if state[STEP_UPWARD] else control - state[STEP_BEFORE]
            change = (jump - state[STEP]) >> 1
            stepped = state[STEP] + max(-bound, min(bound, change))
            state[STEP] = min(max(stepped, 0), STEP_MAX)
            state[STEP_ARMED] = 0
        state[STEP_SETTLED] = (state[STEP_SETTLED] + 1) % STEP_SETTLE


@njit(cache=False)
def window_clear(state):
    state[WINDOW_COUNT] = 0
    state[BELOW] = 0
    state[WINDOW_SIGNS] = 0
    state[WINDOW_MINIMUM] = RAW_NONE


@njit(cache=False)
def trim_clear(state):
    state[TRIM_VALUE] = 0
    state[TRIMMED] = 0
    window_clear(state)
    state[ABOVE_WINDOWS] = 0


@njit(cache=False)
def trim_step(state, registers, run, enable, take, lock, raw, sign):
    """The tracking trim in lock; the close-step trim needs the sequencer."""
    if not run or not enable:
        trim_clear(state)
        return
    if not take:
        return
    if not lock:
        window_clear(state)
        state[ABOVE_WINDOWS] = 0
        return
    present = offset(state, registers)
    sign_bit = 2 if sign else 1
    lower = raw >= 0 and raw < present
    below = min(state[BELOW] + (1 if lower else 0), TRACK_BELOW)
    window_signs = state[WINDOW_SIGNS] | (sign_bit if raw >= 0 else 0)
    window_minimum = min(state[WINDOW_MINIMUM], RAW_NONE if raw < 0 else raw)
    if below == TRACK_BELOW and window_signs == 3:
        state[TRIM_VALUE] = max(present - 1, 0)
        state[TRIMMED] = 1
        window_clear(state)
        state[ABOVE_WINDOWS] = 0
    elif state[WINDOW_COUNT] == TRACK_WINDOW - 1:
        above = present < window_minimum <= OFFSET_MAX
        if above and state[ABOVE_WINDOWS] == TRACK_ABOVE - 1:
            state[TRIM_VALUE] = min(present + 1, OFFSET_MAX)
            state[TRIMMED] = 1
            state[ABOVE_WINDOWS] = 0
        else:
            state[ABOVE_WINDOWS] = state[ABOVE_WINDOWS] + 1 if above else 0
        window_clear(state)
    else:
        state[WINDOW_COUNT] += 1
        state[BELOW] = below
        state[WINDOW_SIGNS] = window_signs
        state[WINDOW_MINIMUM] = window_minimum


@njit(cache=False)
def offset(state, registers):
    return state[TRIM_VALUE] if state[TRIMMED] else registers[OFFSET]


# ---------------------------------------------------------------------------
# Logic top
# ---------------------------------------------------------------------------
@njit(cache=False)
def load_filter(state, registers):
    state[INTEGRAL] = clip_integral(registers[FINE_START])
    state[FILTER_MEDIUM] = registers[MEDIUM]
    state[FILTER_FINE] = fine_of(state[INTEGRAL])
    state[LEVEL] = state[INTEGRAL]
    state[ACCUMULATOR] = 0
    state[CONTROL] = 0
    state[CARRY] = 0


@njit(cache=False)
def reset(state, registers):
    state[:] = 0
    state[STEP] = 20 << FRACTION
    state[WINDOW_MINIMUM] = RAW_NONE
    load_filter(state, registers)
    state[KIND] = NONE


@njit(cache=False)
def edge(state, registers, sign, samples, laps, done):
    """One rising CKR edge, as Logic.edge in the preset modes."""
    kind, code, _ = classify(state[HELD_SIGN], state[HELD_SAMPLES], state[HELD_LAPS], state[HELD_DONE],
                             offset(state, registers))
    raw = converted_raw(state[HELD_SAMPLES], state[HELD_LAPS], state[HELD_DONE])
    go = state[SYNC_SECOND] == 1 and state[DELAY_COUNT] == registers[START_DELAY]
    running = state[RUNNING] == 1
    take = running and state[PRIMED] == 1
    closing = registers[MODE] == CLOSED and go
    update = take and (kind == VALID or kind == SATURATED)
    lock = state[LOCK]

    if not running:
        load_filter(state, registers)
        carry, control = 0, 0
    else:
        state[CARRY] = 0
        if update:
            filter_step(state, registers, code, state[STEP])
        modulate(state)
        carry, control = state[CARRY], state[CONTROL]
    step_track(state, not running, registers[MEDIUM_STEP], running, update, carry, control, registers[STEP_BOUND])

    if running and take:
        detect_step(state, registers, kind, code)
    elif not running:
        detect_stop(state)
    trim_step(state, registers, running, registers[TRIM_ENABLE], take, lock, raw, state[HELD_SIGN])

    if not running:
        state[CODE] = 0
        state[KIND] = NONE
    else:
        state[CODE] = code
        state[KIND] = kind
    if take:
        state[TALLY + kind] = min(state[TALLY + kind] + 1, TALLY_MAX)

    state[HELD_SIGN] = sign
    state[HELD_SAMPLES] = samples
    state[HELD_LAPS] = laps
    state[HELD_DONE] = done
    state[SYNC_SECOND] = state[SYNC_FIRST]
    state[SYNC_FIRST] = registers[START]
    if state[DELAY_COUNT] < registers[START_DELAY]:
        state[DELAY_COUNT] += 1
    state[PRIMED] = 1 if running else 0
    state[RUNNING] = 1 if closing else 0


@njit(cache=False)
def medium(state, registers):
    return state[FILTER_MEDIUM] if state[RUNNING] else registers[MEDIUM]


@njit(cache=False)
def fine(state, registers):
    return state[FILTER_FINE] if state[RUNNING] else fine_of(registers[FINE_START])
