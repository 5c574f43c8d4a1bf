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
 TRIM_ENABLE, STEP_BOUND, START_DELAY, TRIM_LEVEL, UNITS_PER_LSB, CROSSING_STEP, CROSSING_ENABLE) = range(19)

# state slots
(HELD_SIGN, HELD_SAMPLES, HELD_LAPS, HELD_DONE, RUNNING, PRIMED, INTEGRAL, FILTER_MEDIUM, FILTER_FINE, COUNT, LOCK,
 LOSS, CODE, KIND, CONTROL, CARRY, STEP, STEP_ARMED, STEP_UPWARD, STEP_SETTLED, STEP_BEFORE, LEVEL, ACCUMULATOR,
 TRIM_VALUE, TRIMMED, WINDOW_COUNT, BELOW, WINDOW_SIGNS, WINDOW_MINIMUM, ABOVE_WINDOWS, SYNC_FIRST, SYNC_SECOND,
 DELAY_COUNT, LEVEL_TRIM, TRIM_ACCUMULATOR, TRIM_UNITS, CROSSING, CROSSING_LEG, CROSSING_INDEX, CROSSING_BEYOND,
 CROSSING_ZERO, CROSSING_PLUS, CROSSING_MINUS, CROSSED, SETTLED, TRACKING, CROSSING_WAIT, MISSED_SUM, MISSED_LENGTH,
 MISSED_HEAD) = range(50)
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
TRIM_SHIFT = logic.TRIM_SHIFT
TRIM_MASK = (1 << TRIM_SHIFT) - 1
TRIM_LEVEL_MAX = logic.TRIM_LEVEL_MAX
TRIM_LEVEL_RESET = logic.TRIM_LEVEL_RESET
CROSSING_CODE = logic.CROSSING_CODE
CROSSING_REFERENCE = logic.CROSSING_REFERENCE
CROSSING_ABORT = logic.CROSSING_ABORT
CROSSING_LEG_LAST = logic.CROSSING_LEG_LAST
CROSSING_FIRST = logic.CROSSING_FIRST
CROSSING_SHIFT = logic.CROSSING_SHIFT
TRACKING_SHIFT = logic.TRACKING_SHIFT
REFINE_INTERVAL = logic.REFINE_INTERVAL
DRIFT_INTERVAL = logic.DRIFT_INTERVAL
SETTLED_STEP = logic.SETTLED_STEP


def registers_array(registers):
    r = registers
    if r.mode == logic.MODE_SEQUENCER:
        raise ValueError("the compiled logic runs from the preset registers only, not from the sequencer")
    values = [r.kp, r.ki, r.medium_step, r.offset, r.lock_cycles, r.lock_bound, r.loss_bound, r.missed_limit,
              r.mode, r.start, r.fine_start, r.medium, r.trim_enable, r.step_bound, r.start_delay, r.trim_level,
              r.units_per_lsb, r.crossing_step, r.crossing_enable]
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
def outlived(samples, laps):
    """A lap counter at 3 to 6, a pulse past full scale; counter B counts only once stage 0 has been passed."""
    lap_a = ((laps & 3) << 1) | (samples & 1)
    lap_b = (((laps >> 2) & 3) << 1) | ((samples >> 8) & 1)
    return LAP_LAST < lap_a < LAP_IDLE or (LAP_LAST < lap_b < LAP_IDLE and lap_a != LAP_IDLE)


@njit(cache=False)
def classify(sign, samples, laps, done, offset):
    """Class, signed code and raw code (-1 unless valid)."""
    full_scale = FULL_SCALE if sign else -FULL_SCALE
    if not done:
        return SATURATED, full_scale, -1
    last = front(samples)
    if last < 0:
        return (SATURATED, full_scale, -1) if outlived(samples, laps) else (CORRUPT, 0, -1)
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
def modulate(state, level):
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
def trim_step(state, registers, run, enable, take, lock, raw, sign, register_step, crossing):
    """The tracking trim in lock; the close-step trim needs the sequencer."""
    if not run or not enable:
        trim_clear(state)
        return
    if register_step != 0:
        state[TRIM_VALUE] = min(max(offset(state, registers) + register_step, 0), OFFSET_MAX)
        state[TRIMMED] = 1
        window_clear(state)
        state[ABOVE_WINDOWS] = 0
        return
    if not take or crossing:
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


# ---------------------------------------------------------------------------
# Fractional trim and crossings of code 0
# ---------------------------------------------------------------------------
@njit(cache=False)
def crossing_hold(state):
    return state[CROSSING] == 1


@njit(cache=False)
def crossing_fraction(state, registers):
    step = registers[CROSSING_STEP]
    return -step if state[CROSSING_LEG] == 1 else step


@njit(cache=False)
def crossing_stop(state):
    state[CROSSING] = 0
    state[CROSSING_LEG] = 0
    state[CROSSING_INDEX] = 0
    state[CROSSING_BEYOND] = 0
    state[CROSSED] = 1
    state[SETTLED] = 0


@njit(cache=False)
def level_clear(state, registers):
    state[LEVEL_TRIM] = min(registers[TRIM_LEVEL], TRIM_LEVEL_MAX)
    state[CROSSING] = 0
    state[CROSSING_LEG] = 0
    state[CROSSING_INDEX] = 0
    state[CROSSING_BEYOND] = 0
    state[CROSSING_ZERO] = 0
    state[CROSSING_PLUS] = 0
    state[CROSSING_MINUS] = 0
    state[CROSSED] = 0
    state[SETTLED] = 0
    state[TRACKING] = 0
    state[CROSSING_WAIT] = 0


@njit(cache=False)
def crossing_step(state, registers, valid, saturated, code):
    timeout = state[CROSSING_INDEX] == CROSSING_LEG_LAST
    if saturated or (valid and abs(code) >= CROSSING_ABORT):
        crossing_stop(state)
        return 0
    leg = state[CROSSING_LEG]
    beyond = valid and ((code <= -CROSSING_CODE) if leg == 0 else (code >= CROSSING_CODE))
    turn = beyond and state[CROSSING_BEYOND] == 1 and leg != 2
    state[CROSSING_BEYOND] = 1 if beyond else 0
    if leg == 0:
        if turn:
            state[CROSSING_LEG] = 1
            state[CROSSING_INDEX] = 0
            state[CROSSING_BEYOND] = 0
        elif timeout:
            crossing_stop(state)
        else:
            state[CROSSING_INDEX] += 1
        return 0
    if leg == 1:
        if turn:
            state[CROSSING_LEG] = 2
            state[CROSSING_INDEX] = 0
            state[CROSSING_BEYOND] = 0
        elif timeout:
            crossing_stop(state)
        else:
            if valid and code == 0:
                state[CROSSING_ZERO] += 1
            elif valid and code == CROSSING_REFERENCE:
                state[CROSSING_PLUS] += 1
            elif valid and code == -CROSSING_REFERENCE:
                state[CROSSING_MINUS] += 1
            state[CROSSING_INDEX] += 1
        return 0
    if not (valid and code <= 0) and not timeout:
        state[CROSSING_INDEX] += 1
        return 0

    error = 2 * state[CROSSING_ZERO] - state[CROSSING_PLUS] - state[CROSSING_MINUS]
    units_per_lsb = registers[UNITS_PER_LSB]
    shift = TRACKING_SHIFT if state[TRACKING] == 1 else CROSSING_SHIFT
    change = (error * units_per_lsb + (1 << (shift - 1))) >> shift
    level = state[LEVEL_TRIM] + change
    register_step = 0
    if level > TRIM_LEVEL_MAX:
        level -= units_per_lsb
        register_step = -1
    elif level < 0:
        level += units_per_lsb
        register_step = 1
    state[LEVEL_TRIM] = min(max(level, 0), TRIM_LEVEL_MAX)
    crossing_stop(state)
    state[SETTLED] = 1 if abs(change) <= SETTLED_STEP else 0
    if state[SETTLED] == 1:
        state[TRACKING] = 1
    return register_step


@njit(cache=False)
def level_step(state, registers, run, enable, first, lock, take, kind, code):
    """One edge of the trim level and its dither; the offset register step, -1, 0 or +1."""
    total = state[TRIM_ACCUMULATOR] + (state[LEVEL_TRIM] & TRIM_MASK)
    state[TRIM_UNITS] = (state[LEVEL_TRIM] >> TRIM_SHIFT) + (total >> TRIM_SHIFT)
    state[TRIM_ACCUMULATOR] = total & TRIM_MASK

    if not run or not enable:
        level_clear(state, registers)
        if not run:
            state[TRIM_ACCUMULATOR] = 0
        return 0

    if state[CROSSING] == 1:
        return crossing_step(state, registers, take and kind == VALID, take and kind == SATURATED, code)

    interval = DRIFT_INTERVAL if state[SETTLED] == 1 else REFINE_INTERVAL
    if (state[CROSSED] == 0 and first) or (state[CROSSED] == 1 and lock and state[CROSSING_WAIT] == interval - 1):
        state[CROSSING] = 1
        state[CROSSING_LEG] = 0
        state[CROSSING_INDEX] = 0
        state[CROSSING_BEYOND] = 0
        state[CROSSING_WAIT] = 0
        state[CROSSING_ZERO] = 0
        state[CROSSING_PLUS] = 0
        state[CROSSING_MINUS] = 0
    elif state[CROSSED] == 1 and lock:
        state[CROSSING_WAIT] += 1
    else:
        state[CROSSING_WAIT] = 0
    return 0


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
    state[LEVEL_TRIM] = TRIM_LEVEL_RESET
    state[TRIM_UNITS] = TRIM_LEVEL_RESET >> TRIM_SHIFT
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
    holding = running and crossing_hold(state)
    first = running and (state[LOCK] == 1 or state[COUNT] == CROSSING_FIRST)
    update = take and (kind == VALID or kind == SATURATED) and not holding
    lock = state[LOCK]

    if not running:
        load_filter(state, registers)
        carry, control = 0, 0
    else:
        state[CARRY] = 0
        if update:
            filter_step(state, registers, code, state[STEP])
        if holding:
            modulate(state, state[INTEGRAL] + crossing_fraction(state, registers))
        else:
            modulate(state, state[LEVEL])
        carry, control = state[CARRY], state[CONTROL]
    step_track(state, not running, registers[MEDIUM_STEP], running, update, carry, control, registers[STEP_BOUND])

    if running and take:
        detect_step(state, registers, kind, code)
    elif not running:
        detect_stop(state)
    crossing_enable = registers[TRIM_ENABLE] == 1 and registers[CROSSING_ENABLE] == 1
    crossing = state[CROSSING] == 1
    register_step = level_step(state, registers, running, crossing_enable, first, lock == 1, take, kind, code)
    trim_step(state, registers, running, registers[TRIM_ENABLE], take, lock, raw, state[HELD_SIGN], register_step,
              crossing)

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
