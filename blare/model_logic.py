# ---------------------------------------------------------------------------
# model_logic.py   Compiled copy of blare.logic for long model runs
# ---------------------------------------------------------------------------
# Every line follows blare.logic one for one, on integers. The tests drive
# both with the same random words and compare every output on every edge.

import numpy as np
from numba import njit

from blare import logic

VALID, SATURATED, NONE, CORRUPT = range(4)

# register slots
KP, KI, MEDIUM_STEP, OFFSET, LOCK_CYCLES, LOCK_BOUND, LOSS_BOUND, MISSED_LIMIT, LOOP_ENABLE, FINE_START, MEDIUM = range(11)
REGISTER_SLOTS = 11

# state slots
(HELD_SIGN, HELD_SAMPLES, HELD_LAP, HELD_DONE, RUNNING, PRIMED, INTEGRAL, FILTER_MEDIUM, FILTER_FINE, COUNT, LOCK,
 LOSS, CODE, KIND, MISSED_SUM, MISSED_LENGTH, MISSED_HEAD) = range(17)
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


def registers_array(registers):
    r = registers
    values = [r.kp, r.ki, r.medium_step, r.offset, r.lock_cycles, r.lock_bound, r.loss_bound, r.missed_limit,
              r.loop_enable, r.fine_start, r.medium]
    return np.array(values, dtype=np.int64)


def new_state(registers):
    state = np.zeros(STATE_SLOTS, dtype=np.int64)
    reset(state, registers_array(registers))
    return state


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------
@njit(cache=False)
def classify(sign, samples, lap, done, offset):
    """Class, signed code and raw code (-1 unless valid)."""
    full_scale = FULL_SCALE if sign else -FULL_SCALE
    if lap == LAP_IDLE:
        return NONE, 0, -1
    if done != (1 if lap <= LAP_LAST else 0):
        return CORRUPT, 0, -1
    if lap == 3 or lap == 4:
        return SATURATED, full_scale, -1
    if lap > LAP_LAST:
        return CORRUPT, 0, -1
    if samples == 0:
        return SATURATED, full_scale, -1

    ends = 0
    last = 0
    for i in range(STAGES):
        if (samples >> i) & 1 and not (samples >> ((i + 1) % STAGES)) & 1:
            ends += 1
            last = i
    if ends != 1:
        return CORRUPT, 0, -1
    raw = STAGES * lap + last
    if raw < offset:
        return CORRUPT, 0, -1
    return VALID, (raw - offset) if sign else (offset - raw), raw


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
def filter_step(state, registers, code):
    held = clip_integral(state[INTEGRAL] + registers[KI] * code)
    control = held + registers[KP] * code
    step = registers[MEDIUM_STEP]
    if fine_of(held) > BAND_HIGH and state[FILTER_MEDIUM] < MEDIUM_MAX:
        state[FILTER_MEDIUM] += 1
        state[INTEGRAL] = clip_integral(held - step)
        state[FILTER_FINE] = fine_of(control - step)
    elif fine_of(held) < BAND_LOW and state[FILTER_MEDIUM] > 0:
        state[FILTER_MEDIUM] -= 1
        state[INTEGRAL] = clip_integral(held + step)
        state[FILTER_FINE] = fine_of(control + step)
    else:
        state[INTEGRAL] = held
        state[FILTER_FINE] = fine_of(control)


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
# Logic top
# ---------------------------------------------------------------------------
@njit(cache=False)
def load_filter(state, registers):
    state[INTEGRAL] = clip_integral(registers[FINE_START])
    state[FILTER_MEDIUM] = registers[MEDIUM]
    state[FILTER_FINE] = fine_of(state[INTEGRAL])


@njit(cache=False)
def reset(state, registers):
    state[:] = 0
    load_filter(state, registers)
    state[KIND] = NONE


@njit(cache=False)
def edge(state, registers, sign, samples, lap, done):
    """One rising CKR edge, as Logic.edge."""
    kind, code, _ = classify(state[HELD_SIGN], state[HELD_SAMPLES], state[HELD_LAP], state[HELD_DONE],
                             registers[OFFSET])
    if state[RUNNING] == 0:
        load_filter(state, registers)
        detect_stop(state)
        state[CODE] = 0
        state[KIND] = NONE
    else:
        take = state[PRIMED] == 1
        if take and (kind == VALID or kind == SATURATED):
            filter_step(state, registers, code)
        if take:
            detect_step(state, registers, kind, code)
            state[TALLY + kind] = min(state[TALLY + kind] + 1, TALLY_MAX)
        state[CODE] = code
        state[KIND] = kind

    state[PRIMED] = state[RUNNING]
    state[RUNNING] = 1 if registers[LOOP_ENABLE] else 0
    state[HELD_SIGN] = sign
    state[HELD_SAMPLES] = samples
    state[HELD_LAP] = lap
    state[HELD_DONE] = done


@njit(cache=False)
def medium(state, registers):
    return state[FILTER_MEDIUM] if state[RUNNING] else registers[MEDIUM]


@njit(cache=False)
def fine(state, registers):
    return state[FILTER_FINE] if state[RUNNING] else fine_of(registers[FINE_START])
