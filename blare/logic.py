# ---------------------------------------------------------------------------
# logic.py   Bit-true Python copy of the loop logic
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

STAGES = 16
LAP_LAST = 2
LAP_IDLE = 7
FULL_SCALE = 48
OFFSET_MAX = 63
RAW_NONE = 127

FRACTION = 16
ONE = 1 << FRACTION
FINE_MAX = 64
BAND_LOW = 8
BAND_HIGH = 56
MEDIUM_MAX = 255
INTEGRAL_MAX = FINE_MAX << FRACTION

LOCK_CYCLES = 64
LOCK_BOUND = 4
LOSS_BOUND = 24
MISSED_LIMIT = 4
WINDOW = 16
COUNT_MAX = 1023
TALLY_MAX = (1 << 16) - 1

VALID = "valid"
SATURATED = "saturated"
NONE = "none"
CORRUPT = "corrupt"
KINDS = (VALID, SATURATED, NONE, CORRUPT)


# ---------------------------------------------------------------------------
# Checks of the inputs
# ---------------------------------------------------------------------------
def _integer(name, value, low, high):
    if isinstance(value, bool) or not hasattr(value, "__index__"):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    value = int(value)
    if not low <= value <= high:
        raise ValueError(f"{name} must lie in {low} to {high}, not {value}")
    return value


# ---------------------------------------------------------------------------
# TDC decode
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Capture:
    kind: str
    raw: int | None
    code: int

    @property
    def number(self):
        """The 2-bit class that the RTL drives (valid 0 to corrupt 3)."""
        return KINDS.index(self.kind)


def _lap_value(samples, laps, source):
    """3-bit lap counter whose first bit is the toggle flop at stage source (0 or 8)."""
    high = (laps >> (0 if source == 0 else 2)) & 3
    return (high << 1) | ((samples >> source) & 1)


def word_for(raw):
    """Toggle word and counter bits of a conversion that ends at raw = 16 M + e.

    Laps 3 to 6 give the words of a pulse that outlived full scale.

    The pulse enters at stage 0 and passes stages 0 to e of lap M, so stage
    k has been passed M + 1 times for k <= e and M times beyond. Every flop
    and counter resets to ones, so a flop reads (passes + 1) mod 2 and a
    counter (passes - 1) mod 8.
    """
    raw = _integer("raw", raw, 0, STAGES * LAP_IDLE - 1)
    lap, last = divmod(raw, STAGES)
    samples = 0
    for stage in range(STAGES):
        passes = lap + 1 if stage <= last else lap
        samples |= ((passes + 1) & 1) << stage
    lap_a = lap % 8
    lap_b = (lap if last >= 8 else lap - 1) % 8
    return samples, (lap_a >> 1) | ((lap_b >> 1) << 2)


def front(samples):
    """Last stage of the leading run of flops equal to flop 0, or None if the word is no thermometer."""
    first = samples & 1
    last = 0
    while last + 1 < STAGES and (samples >> (last + 1)) & 1 == first:
        last += 1
    rest = samples >> (last + 1)
    expected = 0 if first else (1 << (STAGES - 1 - last)) - 1
    return last if rest == expected else None


def lap_of(samples, laps, last):
    """Lap M of a conversion whose front follows stage last, from the counter far from the front.

    Counter A counts passes of stage 0 and counter B of stage 8. The front
    lies between stage last and last + 1, and A is read when stage 0 lies at
    least four stages from it.
    """
    if 4 <= last + 1 <= 12:
        return _lap_value(samples, laps, 0)
    return (_lap_value(samples, laps, 8) + (1 if last < 8 else 0)) % 8


def outlived(samples, laps):
    """A lap counter at 3 to 6, a pulse past full scale; counter B counts only once stage 0 has been passed."""
    lap_a, lap_b = _lap_value(samples, laps, 0), _lap_value(samples, laps, 8)
    return LAP_LAST < lap_a < LAP_IDLE or (LAP_LAST < lap_b < LAP_IDLE and lap_a != LAP_IDLE)


def converted_raw(samples, laps, done):
    """Raw code of a thermometer word in the first three laps with the line idle, else None.

    The offset trim reads it whatever the offset register holds.
    """
    if not done:
        return None
    last = front(samples)
    if last is None:
        return None
    lap = lap_of(samples, laps, last)
    return STAGES * lap + last if lap <= LAP_LAST else None


def classify(sign, samples, laps, done, offset, minimum=None):
    """Class, raw code and signed code of one TDC capture.

    samples holds the toggle flop of stage i in bit i, laps the upper two
    bits of counter A in bits 0 and 1 and of counter B in bits 2 and 3, and
    done is the captured line level inverted, low while the line holds a
    pulse. The raw code is given for a valid capture only. With minimum
    given, the capture is decoded as in the close step before the trim:
    minimum is the smaller of the smallest raw code so far and the offset
    register plus 8, no raw code is corrupt, and the code is
    sign max(raw - m, 1) with m the smaller of minimum and raw.
    """
    sign = _integer("sign", sign, 0, 1)
    samples = _integer("samples", samples, 0, (1 << STAGES) - 1)
    laps = _integer("laps", laps, 0, 15)
    done = _integer("done", done, 0, 1)
    offset = _integer("offset", offset, 0, OFFSET_MAX)
    if minimum is not None:
        minimum = _integer("minimum", minimum, 0, RAW_NONE)
    full_scale = FULL_SCALE if sign else -FULL_SCALE

    # A pulse still on the line at capture, or a ring latched past full
    # scale, is saturated whatever the flops hold.
    if not done:
        return Capture(SATURATED, None, full_scale)

    # A pulse near the lap's length leaves some one-shots too short a gap to
    # rearm, so its word is no thermometer, and then a counter at 3 to 6
    # tells that it outlived full scale.
    last = front(samples)
    if last is None:
        return Capture(SATURATED, None, full_scale) if outlived(samples, laps) else Capture(CORRUPT, None, 0)
    lap = lap_of(samples, laps, last)
    if lap == LAP_IDLE:
        return Capture(NONE, None, 0) if samples == (1 << STAGES) - 1 else Capture(CORRUPT, None, 0)
    if lap > LAP_LAST:
        return Capture(SATURATED, None, full_scale)

    raw = STAGES * lap + last
    if minimum is not None:
        magnitude = max(raw - min(minimum, raw), 1)
        return Capture(VALID, raw, magnitude if sign else -magnitude)
    if raw < offset:
        return Capture(CORRUPT, None, 0)
    return Capture(VALID, raw, raw - offset if sign else offset - raw)


# ---------------------------------------------------------------------------
# PI filter with medium carry
# ---------------------------------------------------------------------------
def clip_integral(value):
    return min(max(value, 0), INTEGRAL_MAX)


def fine_of(value):
    return min(max(value >> FRACTION, 0), FINE_MAX)


def at_rail(medium, fine):
    """Medium and fine codes both at the same end of their banks."""
    return (medium == MEDIUM_MAX and fine == FINE_MAX) or (medium == 0 and fine == 0)


FRACTION_MASK = ONE - 1


def modulated(accumulator, level):
    """First-order sigma-delta of a fine level: the new accumulator and fine code.

    The clip to the fine bank comes after the modulator, outside its
    feedback, so a level far beyond either end stores nothing.
    """
    total = accumulator + (level & FRACTION_MASK)
    fine = min(max((level >> FRACTION) + (total >> FRACTION), 0), FINE_MAX)
    return total & FRACTION_MASK, fine


@dataclass
class Filter:
    kp: int
    ki: int
    medium_step: int
    integral: int
    medium: int
    fine: int = field(init=False)

    def __post_init__(self):
        self.integral = clip_integral(self.integral)
        self.level = self.integral
        self.accumulator = 0
        self.fine = fine_of(self.integral)
        self.control = 0
        self.carry = 0

    def step(self, code, update=True, hold_offset=None, hold_fraction=None):
        """One CKR edge of the running filter; update low holds every state but the modulator.

        With hold_offset given, the modulator takes the integrator plus that
        many fine codes instead of u, and with hold_fraction the integrator
        plus that many fine codes times 65536. Afterwards carry is +1 or -1
        when the edge carried the medium code and control holds u before any
        carry.
        """
        self.carry = 0
        if update:
            held = clip_integral(self.integral + self.ki * code)
            control = held + self.kp * code
            self.control = control

            # The carry is decided on the integrator, so the proportional path
            # cannot move the medium code back and forth on alternate cycles.
            if fine_of(held) > BAND_HIGH and self.medium < MEDIUM_MAX:
                self.carry = 1
                self.medium += 1
                self.integral = clip_integral(held - self.medium_step)
                self.level = control - self.medium_step
            elif fine_of(held) < BAND_LOW and self.medium > 0:
                self.carry = -1
                self.medium -= 1
                self.integral = clip_integral(held + self.medium_step)
                self.level = control + self.medium_step
            else:
                self.integral = held
                self.level = control

        if hold_offset is not None:
            hold_fraction = hold_offset << FRACTION
        level = self.level if hold_fraction is None else self.integral + hold_fraction
        self.accumulator, self.fine = modulated(self.accumulator, level)
        return self.medium, self.fine


# ---------------------------------------------------------------------------
# Lock and loss of lock
# ---------------------------------------------------------------------------
@dataclass
class LockDetect:
    lock_cycles: int = LOCK_CYCLES
    lock_bound: int = LOCK_BOUND
    loss_bound: int = LOSS_BOUND
    missed_limit: int = MISSED_LIMIT
    count: int = 0
    missed: list = field(default_factory=list)
    lock: bool = False
    loss_of_lock: bool = False

    def stop(self):
        self.count = 0
        self.missed = []
        self.lock = False
        self.loss_of_lock = False

    def step(self, capture, take=True):
        """One CKR edge of the running detector; take low holds every state."""
        if not take:
            return self.lock, self.loss_of_lock

        valid = capture.kind == VALID
        saturated = capture.kind == SATURATED
        magnitude = abs(capture.code)
        near_zero = valid and magnitude <= self.lock_bound
        beyond_loss = saturated or (valid and magnitude > self.loss_bound)

        count = min(self.count + 1, COUNT_MAX) if near_zero else 0
        window = self.missed[-(WINDOW - 1):] + [not valid and not saturated]
        lost = self.lock and (beyond_loss or sum(window) >= self.missed_limit)

        self.count = count
        self.missed = window[-(WINDOW - 1):]
        if lost:
            self.lock = False
            self.loss_of_lock = True
        elif near_zero and count >= self.lock_cycles:
            self.lock = True
        return self.lock, self.loss_of_lock




# ---------------------------------------------------------------------------
# Medium step r after each carry
# ---------------------------------------------------------------------------
STEP_SETTLE = 32
STEP_MAX = (1 << 22) - 1


@dataclass
class MediumStep:
    medium_step: int = 20 * ONE
    armed: bool = False
    upward: bool = False
    settled: int = 0
    control_before: int = 0

    def clear(self):
        self.armed, self.upward, self.settled, self.control_before = False, False, 0, 0

    def step(self, load, load_step, track, update, carry, control, bound):
        """One CKR edge. carry is +1, -1 or 0 and control is u before any carry."""
        if load or not track:
            if load:
                self.medium_step = load_step
            self.clear()
        elif carry:
            self.armed, self.upward, self.settled, self.control_before = True, carry > 0, 0, control
        elif update and self.armed:
            if self.settled == STEP_SETTLE - 1:
                jump = self.control_before - control if self.upward else control - self.control_before
                change = (jump - self.medium_step) >> 1
                stepped = self.medium_step + max(-bound, min(bound, change))
                self.medium_step = min(max(stepped, 0), STEP_MAX)
                self.armed = False
            self.settled = (self.settled + 1) % STEP_SETTLE
        return self.medium_step


# ---------------------------------------------------------------------------
# Offset trim in the close step and in lock
# ---------------------------------------------------------------------------
TRIM_HOLD = 64
REGISTER_MARGIN = 8
TRACK_WINDOW = 256
TRACK_BELOW = 4
TRACK_ABOVE = 4


@dataclass
class OffsetTrim:
    minimum: int = RAW_NONE
    held: int = 0
    held_signs: int = 0
    offset_trimmed: int = 0
    trimmed: bool = False
    window_count: int = 0
    below: int = 0
    window_signs: int = 0
    window_minimum: int = RAW_NONE
    above_windows: int = 0

    def clear(self):
        self.minimum, self.held, self.held_signs = RAW_NONE, 0, 0
        self.offset_trimmed, self.trimmed = 0, False
        self.clear_window()
        self.above_windows = 0

    def clear_window(self):
        self.window_count, self.below, self.window_signs, self.window_minimum = 0, 0, 0, RAW_NONE

    def offset(self, register):
        return self.offset_trimmed if self.trimmed else register

    def subtrahend(self, register):
        """What the close-step decode subtracts before the trim."""
        return min(self.minimum, register + REGISTER_MARGIN)

    def decode_offset(self, register, follow, raw):
        """The decoder's offset: one code lower on the edge that a raw code one below steps it down."""
        offset = self.offset(register)
        return raw if self.lowering(follow, raw, offset) else offset

    def lowering(self, follow, raw, offset):
        return bool(follow and self.trimmed and raw is not None and raw + 1 == offset)

    def calibrating(self, run, enable, calibrate):
        """Whether the decoder runs on the running minimum, before the trim."""
        return bool(run and enable and calibrate and not self.trimmed)

    def step(self, run, enable, calibrate, take, lock, raw, sign, register, follow=False, register_step=0,
             crossing=False):
        """One CKR edge; raw is the converted raw code or None, sign the held SIGN.

        register_step is the step of the fractional trim at either end of its
        range, which takes precedence over every rule below. While crossing
        is high the tracking in lock holds.
        """
        if not run or not enable:
            self.clear()
            return
        offset = self.offset(register)
        sign_bit = 1 << sign

        if register_step:
            self.offset_trimmed, self.trimmed = min(max(offset + register_step, 0), OFFSET_MAX), True
            self.clear_window()
            self.above_windows = 0
            return

        # close step: trim once the running minimum has held
        if self.calibrating(run, enable, calibrate):
            if take and raw is not None:
                if raw < self.minimum:
                    self.minimum, self.held, self.held_signs = raw, 0, 0
                elif self.held == TRIM_HOLD - 1 and self.held_signs | sign_bit == 3:
                    self.offset_trimmed, self.trimmed = self.minimum, True
                else:
                    self.held = min(self.held + 1, TRIM_HOLD - 1)
                    self.held_signs |= sign_bit
            return

        # in lock: one code down on four lower codes in a window whose
        # conversions hold both signs, one code up after four windows
        # whose minimum lies above
        # A step during a crossing of code 0 would leave its counts on two
        # offsets and move the level the wrong way, so the windows wait.
        if not take or crossing:
            return
        if not lock:
            if self.lowering(follow, raw, offset):
                self.offset_trimmed = raw
            self.clear_window()
            self.above_windows = 0
            return
        lower = raw is not None and raw < offset
        below = min(self.below + lower, TRACK_BELOW)
        window_signs = self.window_signs | (sign_bit if raw is not None else 0)
        window_minimum = min(self.window_minimum, RAW_NONE if raw is None else raw)
        if below == TRACK_BELOW and window_signs == 3:
            self.offset_trimmed, self.trimmed = max(offset - 1, 0), True
            self.clear_window()
            self.above_windows = 0
        elif self.window_count == TRACK_WINDOW - 1:
            above = offset < window_minimum <= OFFSET_MAX
            if above and self.above_windows == TRACK_ABOVE - 1:
                self.offset_trimmed, self.trimmed = min(offset + 1, OFFSET_MAX), True
                self.above_windows = 0
            else:
                self.above_windows = self.above_windows + 1 if above else 0
            self.clear_window()
        else:
            self.window_count += 1
            self.below, self.window_signs, self.window_minimum = below, window_signs, window_minimum


# ---------------------------------------------------------------------------
# Fractional trim of the offset pulse
# ---------------------------------------------------------------------------
TRIM_UNITS = 6
TRIM_SHIFT = 4
TRIM_LEVEL_MAX = TRIM_UNITS << TRIM_SHIFT
TRIM_LEVEL_RESET = 3 << TRIM_SHIFT
UNITS_PER_LSB = 4 << TRIM_SHIFT
CROSSING_STEP = 25600
CROSSING_CODE = 3
CROSSING_REFERENCE = 2
CROSSING_ABORT = 5
CROSSING_LEG_LAST = 127
CROSSING_FIRST = 32
CROSSING_SHIFT = 7
TRACKING_SHIFT = 9
REFINE_INTERVAL = 1 << 8
DRIFT_INTERVAL = 1 << 14
SETTLED_STEP = 0


def trim_thermometer(units):
    return (1 << units) - 1


@dataclass
class TrimLevel:
    """Trim level in sixteenths of a unit, its dither and the crossings of code 0."""
    level: int = TRIM_LEVEL_RESET
    accumulator: int = 0
    units: int = TRIM_LEVEL_RESET >> TRIM_SHIFT
    active: bool = False
    leg: int = 0
    index: int = 0
    beyond: bool = False
    zero: int = 0
    plus: int = 0
    minus: int = 0
    crossed: bool = False
    settled: bool = False
    tracking: bool = False
    wait: int = 0
    error: int = 0

    def clear(self, preset):
        self.level, self.active, self.leg, self.index = min(preset, TRIM_LEVEL_MAX), False, 0, 0
        self.zero, self.plus, self.minus, self.beyond = 0, 0, 0, False
        self.crossed, self.settled, self.tracking, self.wait = False, False, False, 0

    @property
    def holding(self):
        return self.active

    def hold_fraction(self, step):
        """Fine-code offset of the crossing on this edge: up, down through code 0, and up to it again."""
        if not self.active:
            return None
        return -step if self.leg == 1 else step

    def step(self, run, enable, preset, units_per_lsb, first, lock, take, capture):
        """One CKR edge; the offset register step of this edge, -1, 0 or +1."""
        total = self.accumulator + (self.level & ((1 << TRIM_SHIFT) - 1))
        self.units = (self.level >> TRIM_SHIFT) + (total >> TRIM_SHIFT)
        self.accumulator = total & ((1 << TRIM_SHIFT) - 1)

        if not run or not enable:
            self.clear(preset)
            if not run:
                self.accumulator = 0
            return 0

        if self.active:
            return self._cross(units_per_lsb, take and capture.kind == VALID, take and capture.kind == SATURATED,
                               capture.code)

        interval = DRIFT_INTERVAL if self.settled else REFINE_INTERVAL
        if (not self.crossed and first) or (self.crossed and lock and self.wait == interval - 1):
            self.active, self.leg, self.index, self.wait = True, 0, 0, 0
            self.zero, self.plus, self.minus, self.beyond = 0, 0, 0, False
        elif self.crossed and lock:
            self.wait += 1
        else:
            self.wait = 0
        return 0

    def _cross(self, units_per_lsb, valid, saturated, code):
        # Each leg ends on a code, not on a count, so a loop that still
        # drifts by less than the crossing's own rate is crossed in full.
        # The codes of the middle leg alone are counted, and codes +-2 give
        # the rate, since the rounded tip widens codes +-1 by up to 0.6 LSB.
        # A loop that drifts faster leaves the lock bound, and the crossing
        # stops there. A leg turns on the second code in a row beyond +-3,
        # so that a noise spike does not cut codes +-2 short.
        timeout = self.index == CROSSING_LEG_LAST
        if saturated or (valid and abs(code) >= CROSSING_ABORT):
            self._stop()
            return 0
        beyond = valid and (code <= -CROSSING_CODE if self.leg == 0 else code >= CROSSING_CODE)
        turn = beyond and self.beyond and self.leg != 2
        self.beyond = beyond
        if self.leg == 0:
            if turn:
                self.leg, self.index, self.beyond = 1, 0, False
            elif timeout:
                self._stop()
            else:
                self.index += 1
            return 0
        if self.leg == 1:
            if turn:
                self.leg, self.index, self.beyond = 2, 0, False
            elif timeout:
                self._stop()
            else:
                self.zero += valid and code == 0
                self.plus += valid and code == CROSSING_REFERENCE
                self.minus += valid and code == -CROSSING_REFERENCE
                self.index += 1
            return 0
        if not (valid and code <= 0) and not timeout:
            self.index += 1
            return 0

        # Code 0 is 2 n0 / (n+2 + n-2) LSB wide, one LSB when the error
        # below is zero. At 0.1 LSB a cycle n+2 + n-2 is about 20, so the
        # offset moves by 0.16 of the width's error, and the rounded tip,
        # where the width moves up to six times as fast as the offset,
        # does not overshoot.
        # Once the level has settled, a quarter of that gain follows the
        # drift, and the count noise of single crossings moves it less.
        self.error = 2 * self.zero - self.plus - self.minus
        shift = TRACKING_SHIFT if self.tracking else CROSSING_SHIFT
        change = (self.error * units_per_lsb + (1 << (shift - 1))) >> shift
        level = self.level + change
        register_step = 0
        if level > TRIM_LEVEL_MAX:
            level, register_step = level - units_per_lsb, -1
        elif level < 0:
            level, register_step = level + units_per_lsb, 1
        self.level = min(max(level, 0), TRIM_LEVEL_MAX)
        self._stop()
        self.settled = abs(change) <= SETTLED_STEP
        self.tracking = self.tracking or self.settled
        return register_step

    def _stop(self):
        self.active, self.leg, self.index, self.crossed, self.settled = False, 0, 0, True, False
        self.beyond = False


# ---------------------------------------------------------------------------
# Divider phase
# ---------------------------------------------------------------------------
PHASE_CYCLE = {7: 0, 1: 1, 2: 2, 4: 3, 5: 4, 3: 5, 0: 6}
PHASE_STEP = {0b00: 0, 0b11: 1, 0b01: 2}


def cycle_length(k, select):
    s0, s1, s2 = select in (1, 3), select in (2, 3), select == 4
    return 2 + (s0 and k == 1) + (s1 and k in (3, 6)) + (s2 and k in (1, 3, 4, 6))


def phase_count(phase, select):
    """DCO-cycle count c of a PH code, or None for a code the divider never gives."""
    k = PHASE_CYCLE.get(phase & 7)
    p = PHASE_STEP.get(phase >> 3)
    if k is None or p is None or p >= cycle_length(k, select):
        return None
    return (sum(cycle_length(j, select) for j in range(k)) + p - 2) % (14 + select)


_PHASE_TABLE = {(select, phase): phase_count(phase, select) for select in range(8) for phase in range(32)}


# ---------------------------------------------------------------------------
# Start-up sequencer
# ---------------------------------------------------------------------------
IDLE, ENABLE, COARSE, MEDIUM, CHECK, RESTART, CLOSE = 0, 1, 2, 3, 4, 5, 6
MEASURE_G, MEASURE_R, GAINS, ACQUIRE, LOCKED = 7, 8, 9, 10, 11
PRESETS, OPEN, FAILED = 12, 13, 15
STATES = {IDLE: "idle", ENABLE: "enable", COARSE: "coarse", MEDIUM: "medium", CHECK: "check",
          RESTART: "restart", CLOSE: "close", MEASURE_G: "measure_g", MEASURE_R: "measure_r",
          GAINS: "gains", ACQUIRE: "acquire", LOCKED: "locked", PRESETS: "presets", OPEN: "open",
          FAILED: "failed"}

TOO_SLOW, TOO_FAST, NO_CONVERSION, MEASUREMENT, NO_LOCK, PHASE_CODE, NO_TRIM = 1, 2, 3, 4, 5, 6, 7
FAILURES = {0: "none", TOO_SLOW: "too_slow", TOO_FAST: "too_fast", NO_CONVERSION: "no_conversion",
            MEASUREMENT: "measurement", NO_LOCK: "no_lock", PHASE_CODE: "phase_code", NO_TRIM: "no_trim"}

ENABLE_CYCLES = 16
WINDOW_SKIP = 4
COARSE_LAST = 11
WINDOW_LAST = 35
RESTART_CYCLES = 4
VALID_RUN = 32
CENTRED = 8
SETTLED = 1
CLOSE_BOUND = 1023
SEGMENT_START = 3
SEGMENT_LAST = 11
LEAD_LAST = 63
LEAD_CODE = 16
ATTEMPTS = 3
DIVIDE_LAST = 31
ACQUIRE_BOUND = 1023
MEDIUM_LOW = 96
FINE_STEP = 4
KP_NUMERATOR = 1174405
KI_NUMERATOR = 13701
CROSSING_NUMERATOR = 1677722
STEP_CORRECTION = 8 * ONE
COUNT_WRAP = 1 << 10

_CLOSED = (CLOSE, MEASURE_G, MEASURE_R, GAINS, ACQUIRE, LOCKED)


def _wrap16(value):
    value &= 0xFFFF
    return value - (1 << 16) if value & 0x8000 else value


@dataclass
class Sequencer:
    state: int = IDLE
    failure: int = 0
    enable: bool = False
    divider_release: bool = False
    coarse: int = 0
    medium: int = 128
    step_count: int = 0
    search_bit: int = 0
    search: int = 0
    medium_first: int = 0
    second: bool = False
    cycles: int = 0
    count_before: int = 0
    wrap_before: int = 0
    valid_run: int = 0
    lead_edges: int = 0
    measured_g: bool = False
    attempts: int = 0
    lower_first: bool = False
    segment: int = 0
    leading: bool = False
    returning: bool = False
    code_start: int = 0
    g_sum: int = 0
    r_sum: int = 0
    quotient: int = 0
    fine_offset: int = 0
    medium_offset: int = 0
    kp: int = 0
    ki: int = 0
    step_load: bool = False
    step_value: int = 0
    g_measured: int = 0
    crossing_step: int = 0

    # state decodes
    @property
    def closed(self):
        return self.state in _CLOSED

    @property
    def use_phase(self):
        return self.state == CLOSE

    @property
    def hold(self):
        return self.state in (MEASURE_G, MEASURE_R, GAINS)

    @property
    def detect(self):
        return self.state in (ACQUIRE, LOCKED)

    @staticmethod
    def phase_drive(phase, select):
        """Whether PH can drive the filter, and the code it gives."""
        count = _PHASE_TABLE[(select, phase)]
        if count is None or count == 0:
            return False, 0
        ratio = 14 + select
        late = ratio - count if count > ratio >> 1 else -count
        return True, 511 if late >= 8 else -511 if late <= -8 else late * 64

    def step(self, go, select, phase, wrap, take, kind, code, lock, medium_whole, kp_start, ki_start,
             integral_fine=32, trim_ready=True):
        """One CKR edge with the held PH and wrap count and the decoded capture.

        trim_ready is high once the offset is trimmed, or with the trim disabled.
        """
        count = _PHASE_TABLE[(select, phase)]
        known = count is not None
        count = count or 0
        ratio = 14 + select
        difference = _wrap16(((wrap - self.wrap_before) % 16) * ratio + count - self.count_before)
        frequency = _wrap16(self.cycles + difference)
        target = ratio << 3 if self.state == COARSE else ratio << 5
        window_last = COARSE_LAST if self.state == COARSE else WINDOW_LAST
        slow = frequency < target
        valid = kind == VALID

        self.count_before = count
        self.wrap_before = wrap
        self.step_load = False
        step_count = self.step_count
        self.step_count = (step_count + 1) % COUNT_WRAP

        if not go:
            self.state, self.failure, self.enable, self.divider_release = IDLE, 0, False, False
            self.coarse, self.medium, self.step_count = 0, 128, 0
            self.fine_offset, self.medium_offset, self.leading, self.returning = 0, 0, False, False
            self.kp, self.ki, self.g_measured, self.crossing_step = kp_start, ki_start, 0, 0
            return

        state = self.state
        if state == IDLE:
            self.state, self.enable, self.step_count = ENABLE, True, 0

        elif state == ENABLE:
            if step_count == ENABLE_CYCLES - 1:
                self.state, self.divider_release, self.coarse, self.step_count = COARSE, True, 0, 0

        elif state in (COARSE, MEDIUM, CHECK):
            self.cycles = 0 if step_count < WINDOW_SKIP else frequency
            if step_count >= WINDOW_SKIP - 1 and not known:
                self.state, self.failure = FAILED, PHASE_CODE
            elif step_count == window_last:
                self._decide(slow, frequency, target)

        elif state == RESTART:
            if step_count == 1:
                self.divider_release = True
            if step_count == RESTART_CYCLES - 1:
                self.state, self.valid_run, self.step_count = CLOSE, 0, 0
                self.measured_g, self.attempts = False, 0

        elif state == CLOSE:
            before = self.valid_run
            centred = valid and abs(code) <= CENTRED and trim_ready
            if take:
                self.valid_run = min(before + 1, VALID_RUN - 1) if centred else 0
            # the run ends on a code near zero, so the held integrator leaves little drift
            if take and centred and abs(code) <= SETTLED and before == VALID_RUN - 1:
                self.segment, self.step_count = 0, 0
                if self.measured_g:
                    # the integrator may move by a code on this edge
                    up = integral_fine >= medium_whole + 2
                    self.state, self.r_sum, self.lower_first = MEASURE_R, 0, not up
                    self.fine_offset = _wrap7(-medium_whole if up else medium_whole)
                    self.medium_offset = 1 if up else -1
                else:
                    # leading step away from zero, so no reading sits in code 0
                    self.lower_first = code < 0
                    sign = 1 if code < 0 else -1
                    self.state, self.g_sum, self.fine_offset = MEASURE_G, 0, sign * FINE_STEP
                    self.leading = True
            elif step_count == CLOSE_BOUND:
                self.state, self.failure = FAILED, NO_CONVERSION if trim_ready else NO_TRIM

        elif state in (MEASURE_G, MEASURE_R):
            same_side = self.code_start != 0 and code != 0 and (self.code_start < 0) == (code < 0)
            straddled = (state == MEASURE_G and not self.leading and step_count == SEGMENT_LAST
                         and not same_side)
            if not self.returning and ((step_count >= SEGMENT_START and not (take and valid)) or straddled):
                self.fine_offset, self.medium_offset, self.step_count = 0, 0, 0
                self.leading = False
                if self.attempts == ATTEMPTS - 1:
                    self.state, self.failure = FAILED, MEASUREMENT
                else:
                    self.state, self.valid_run, self.measured_g = CLOSE, 0, False
                    self.attempts += 1
            elif self.leading:
                if (take and valid and abs(code) >= LEAD_CODE) or step_count == LEAD_LAST:
                    self.leading, self.step_count, self.lead_edges = False, 0, step_count
                    self.fine_offset = _wrap7(-self.fine_offset)
            elif self.returning:
                if step_count == self.lead_edges:
                    self.state, self.returning, self.step_count = CLOSE, False, 0
                    self.valid_run, self.measured_g, self.fine_offset = 0, True, 0
            elif step_count == SEGMENT_START:
                self.code_start = code
            elif step_count == SEGMENT_LAST:
                self._end_segment(state, code, medium_whole)

        elif state == GAINS:
            if step_count == 0 and not 16 <= self.g_sum <= 1023:
                self.state, self.failure = FAILED, MEASUREMENT
            elif step_count < DIVIDE_LAST:
                if step_count == 0:
                    self.quotient = (1 << 30) // self.g_sum
            else:
                self._set_gains(medium_whole)

        elif state == ACQUIRE:
            if lock:
                self.state = LOCKED
            elif step_count == ACQUIRE_BOUND:
                self.state, self.failure = FAILED, NO_LOCK

    def _decide(self, slow, frequency, target):
        self.step_count = 0
        trial = self.search | (1 << self.search_bit)
        kept = trial if slow else self.search
        if self.state == COARSE:
            # upwards from 0 to the first code that reads fast
            if slow and self.coarse != 31:
                self.coarse += 1
            else:
                if not slow and self.coarse != 0:
                    self.coarse -= 1
                self.state, self.search, self.search_bit = MEDIUM, 0, 5
                self.medium, self.second = MEDIUM_LOW + 32, False
        elif self.state == MEDIUM:
            self.search = kept
            if self.search_bit != 0:
                self.search_bit -= 1
                self.medium = MEDIUM_LOW + (kept | (1 << self.search_bit))
            elif not self.second and self.coarse != 31:
                self.medium_first, self.second = kept, True
                self.coarse, self.search, self.search_bit = self.coarse + 1, 0, 5
                self.medium = MEDIUM_LOW + 32
            else:
                self.state = CHECK
                if self.second and abs(self.medium_first - 32) <= abs(kept - 32):
                    self.coarse -= 1
                    self.medium = MEDIUM_LOW + self.medium_first
                else:
                    self.medium = MEDIUM_LOW + kept
        elif frequency * 50 < target * 49:
            self.state, self.failure = FAILED, TOO_SLOW
        elif frequency * 50 > target * 51:
            self.state, self.failure = FAILED, TOO_FAST
        else:
            self.state, self.divider_release = RESTART, False

    def _end_segment(self, state, code, medium_whole):
        self.step_count = 0
        segment = self.segment
        self.segment = (segment + 1) % 4
        slope = self.code_start - code
        negative = bool(segment & 1) != self.lower_first
        if state == MEASURE_G:
            self.g_sum = _wrap12(self.g_sum - 2 * slope if negative else self.g_sum + 2 * slope)
        else:
            self.r_sum = _wrap12(self.r_sum - slope if negative else self.r_sum + slope)
        if segment != 3 and state == MEASURE_G:
            self.fine_offset = _wrap7(-self.fine_offset)
        elif segment != 3:
            odd = bool(segment & 1)
            self.fine_offset = _wrap7(medium_whole if self.lower_first else -medium_whole) if odd else 0
            self.medium_offset = (-1 if self.lower_first else 1) if odd else 0
        elif state == MEASURE_G:
            # return towards zero before the loop closes again
            self.returning, self.fine_offset = True, _wrap7(-self.fine_offset)
        else:
            self.state, self.fine_offset, self.medium_offset, self.quotient = GAINS, 0, 0, 0

    def _set_gains(self, medium_whole):
        self.state, self.step_count = ACQUIRE, 0
        self.g_measured = self.g_sum
        self.kp = (self.quotient * KP_NUMERATOR) >> 30
        self.ki = (self.quotient * KI_NUMERATOR) >> 30
        self.crossing_step = (self.quotient * CROSSING_NUMERATOR) >> 30
        change = (self.r_sum * self.quotient) >> 10
        whole = (medium_whole << FRACTION) + max(-STEP_CORRECTION, min(STEP_CORRECTION, change))
        self.step_load, self.step_value = True, min(max(whole, 0), STEP_MAX)


def _wrap12(value):
    value &= 0xFFF
    return value - (1 << 12) if value & 0x800 else value


def _wrap7(value):
    value &= 0x7F
    return value - (1 << 7) if value & 0x40 else value


# ---------------------------------------------------------------------------
# Registers
# ---------------------------------------------------------------------------
MODE_SEQUENCER, MODE_CLOSED, MODE_OPEN = 0, 1, 2
FINE_MID = 32 * ONE

ADDRESSES = {
    "control": 0, "divider_select": 1, "coarse": 2, "medium": 3, "fine_start": 4, "kp": 5, "ki": 6,
    "medium_step": 7, "offset": 8, "lock_cycles": 9, "lock_bound": 10, "loss_bound": 11, "missed_limit": 12,
    "start_delay": 13, "kp_start": 14, "ki_start": 15, "step_bound": 16, "trim_level": 17, "units_per_lsb": 18,
    "crossing_step": 19, "status": 20, "g_measured": 21, "r_measured": 22, "kp_used": 23, "ki_used": 24, "offset_used": 25,
    "count_valid": 26, "count_saturated": 27, "count_none": 28, "count_corrupt": 29, "trim_level_used": 30,
}
CONTROL_BITS = ("start", "mode", "dco_enable", "divider_release", "trim_enable", "crossing_enable")


@dataclass
class Registers:
    start: int = 0
    mode: int = MODE_SEQUENCER
    dco_enable: int = 0
    divider_release: int = 0
    trim_enable: int = 1
    crossing_enable: int = 1
    divider_select: int = 2
    coarse: int = 16
    medium: int = 128
    fine_start: int = FINE_MID
    kp: int = 17920
    ki: int = 210
    medium_step: int = 20 * ONE
    offset: int = 6
    lock_cycles: int = LOCK_CYCLES
    lock_bound: int = LOCK_BOUND
    loss_bound: int = LOSS_BOUND
    missed_limit: int = MISSED_LIMIT
    start_delay: int = 0
    kp_start: int = 10000
    ki_start: int = 320
    step_bound: int = ONE
    trim_level: int = TRIM_LEVEL_RESET
    units_per_lsb: int = UNITS_PER_LSB
    crossing_step: int = CROSSING_STEP

    @property
    def control(self):
        return (self.start | self.mode << 1 | self.dco_enable << 3 | self.divider_release << 4
                | self.trim_enable << 5 | self.crossing_enable << 6)

    @control.setter
    def control(self, word):
        self.start, self.mode = word & 1, (word >> 1) & 3
        self.dco_enable, self.divider_release, self.trim_enable = (word >> 3) & 1, (word >> 4) & 1, (word >> 5) & 1
        self.crossing_enable = (word >> 6) & 1

    @property
    def loop_enable(self):
        """Closed loop from the presets, started: the wrapper's loop_enable."""
        return int(self.mode == MODE_CLOSED and bool(self.start))

    @loop_enable.setter
    def loop_enable(self, value):
        self.mode, self.start = (MODE_CLOSED, 1) if value else (MODE_OPEN, 0)

    def writes(self):
        """Address and data of every writable register, the control word last."""
        names = [name for name, address in ADDRESSES.items() if 0 < address < 20]
        return [(ADDRESSES[name], getattr(self, name)) for name in names] + [(0, self.control)]


# ---------------------------------------------------------------------------
# Logic top
# ---------------------------------------------------------------------------
class Logic:
    """blare_logic edge by edge: registers, sequencer, decode, filter, lock, trim, counts.

    Register values are read at each edge, as the RTL's register port holds
    them between CKR edges. reset() is the loop reset, which leaves the
    registers alone.
    """

    def __init__(self, registers=None, **values):
        loop_enable = values.pop("loop_enable", None)
        self.registers = registers or Registers(**values)
        if loop_enable is not None:
            self.registers.loop_enable = loop_enable
        self.reset()

    def reset(self):
        self.held = (0, 0, 0, 0)
        self.phase_held = 0
        self.wrap_held = 0
        self.start_sync = (0, 0)
        self.delay_count = 0
        self.running = False
        self.primed = False
        self.sequencer = Sequencer()
        self.step_tracker = MediumStep()
        self.filter = self._loaded_filter()
        self.detect = LockDetect()
        self.trim = OffsetTrim()
        self.level_trim = TrimLevel()
        self.medium_shift = 0
        self.code = 0
        self.kind = NONE
        self.counts = dict.fromkeys(KINDS, 0)

    # combinational decodes of the registers and the sequencer state
    @property
    def sequenced(self):
        return self.registers.mode == MODE_SEQUENCER

    @property
    def sequence_codes(self):
        return self.sequenced and self.sequencer.state != IDLE

    def _start_values(self):
        r = self.registers
        if self.sequence_codes:
            return FINE_MID, self.sequencer.medium
        return r.fine_start, r.medium

    def _loaded_filter(self):
        fine_start, medium = self._start_values()
        return Filter(kp=self.kp, ki=self.ki, medium_step=self.step_tracker.medium_step, integral=fine_start,
                      medium=medium)

    def edge(self, sign, samples, lap, done, phase=0, wrap=0):
        """One rising CKR edge that registers the TDC outputs, PH and the wrap count."""
        r = self.registers
        sequencer = self.sequencer
        sequenced = self.sequenced

        # decode of the held capture, on the running minimum before the trim
        calibrate = sequenced and sequencer.state == CLOSE
        calibrating = self.trim.calibrating(self.running, r.trim_enable, calibrate)
        raw = converted_raw(*self.held[1:])
        follow = sequenced and CLOSE <= sequencer.state <= ACQUIRE and not self.level_trim.active
        offset = self.trim.decode_offset(r.offset, follow, raw)
        capture = classify(*self.held, offset, self.trim.subtrahend(r.offset) if calibrating else None)
        go = bool(self.start_sync[1]) and self.delay_count == r.start_delay
        take = self.running and self.primed
        trim_ready = self.trim.trimmed or not r.trim_enable

        closing = sequencer.closed if sequenced else (r.mode == MODE_CLOSED and go)
        detecting = self.running and (not sequenced or sequencer.detect)
        kp, ki = self.kp, self.ki

        # crossing of code 0, open loop on the held integrator
        crossing_hold = self.level_trim.hold_fraction(self.crossing_step) if self.running else None
        first = detecting and (self.detect.lock or self.detect.count == CROSSING_FIRST)

        # filter drive
        update, filter_code = False, capture.code
        if take and not (sequenced and sequencer.hold) and crossing_hold is None:
            usable, phase_code = Sequencer.phase_drive(self.phase_held, r.divider_select)
            if capture.kind == VALID:
                update = True
            elif sequenced and sequencer.use_phase and usable:
                update, filter_code = True, phase_code
            elif capture.kind == SATURATED:
                update = True

        # loop state
        step_load, step_value = sequencer.step_load, sequencer.step_value
        integral_fine = fine_of(self.filter.integral)
        lock = self.detect.lock
        holding = sequenced and sequencer.hold
        if not self.running:
            self.filter = self._loaded_filter()
            carry, control = 0, 0
        else:
            self.filter.kp, self.filter.ki = kp, ki
            self.filter.medium_step = self.step_tracker.medium_step
            self.filter.step(filter_code, update=update, hold_offset=sequencer.fine_offset if holding else None,
                             hold_fraction=None if holding else crossing_hold)
            carry, control = self.filter.carry, self.filter.control
        self.medium_shift = sequencer.medium_offset if holding else 0
        self.step_tracker.step(not self.running or step_load, step_value if step_load else r.medium_step,
                               detecting, update, carry, control, r.step_bound)

        if detecting:
            self.detect.lock_cycles, self.detect.lock_bound = r.lock_cycles, r.lock_bound
            self.detect.loss_bound, self.detect.missed_limit = r.loss_bound, r.missed_limit
            self.detect.step(capture, take)
        else:
            self.detect.stop()
        crossing = self.level_trim.active
        register_step = self.level_trim.step(self.running, r.trim_enable and r.crossing_enable, r.trim_level,
                                             r.units_per_lsb, first, lock, take, capture)
        self.trim.step(self.running, r.trim_enable, calibrate, take, lock, raw, self.held[0], r.offset, follow,
                       register_step, crossing)

        sequencer.step(go and sequenced, r.divider_select, self.phase_held, self.wrap_held, take, capture.kind,
                       capture.code, lock, r.medium_step >> FRACTION, r.kp_start, r.ki_start, integral_fine,
                       trim_ready)

        if not self.running:
            self.code, self.kind = 0, NONE
        else:
            self.code, self.kind = capture.code, capture.kind
        if take:
            self.counts[capture.kind] = min(self.counts[capture.kind] + 1, TALLY_MAX)

        # input register and start
        self.held = (sign, samples, lap, done)
        self.phase_held, self.wrap_held = phase, wrap
        self.start_sync = (r.start, self.start_sync[0])
        if self.delay_count < r.start_delay:
            self.delay_count += 1
        self.primed = self.running
        self.running = closing
        return self

    # outputs
    @property
    def enable(self):
        return bool(self.sequencer.enable if self.sequenced else self.registers.dco_enable)

    @property
    def divider_reset_n(self):
        return bool(self.sequencer.divider_release if self.sequenced else self.registers.divider_release)

    @property
    def coarse(self):
        return self.sequencer.coarse if self.sequence_codes else self.registers.coarse

    @property
    def select(self):
        return self.registers.divider_select

    def _filter_codes(self):
        if self.running:
            return self.filter.medium, self.filter.fine
        fine_start, medium = self._start_values()
        return medium, fine_of(fine_start)

    @property
    def medium(self):
        medium, _ = self._filter_codes()
        return min(max(medium + self.medium_shift, 0), MEDIUM_MAX)

    @property
    def fine(self):
        _, fine = self._filter_codes()
        return fine

    @property
    def rail(self):
        return at_rail(*self._filter_codes())

    @property
    def capture_class(self):
        return KINDS.index(self.kind)

    @property
    def lock(self):
        return self.detect.lock

    @property
    def loss_of_lock(self):
        return self.detect.loss_of_lock

    @property
    def state(self):
        if self.sequenced:
            return self.sequencer.state
        if self.registers.mode == MODE_CLOSED:
            return PRESETS if self.running else IDLE
        return OPEN

    @property
    def failure(self):
        return self.sequencer.failure

    @property
    def g_measured(self):
        return self.sequencer.g_measured

    @property
    def r_measured(self):
        return self.step_tracker.medium_step

    @property
    def kp(self):
        return self.sequencer.kp if self.sequenced else self.registers.kp

    @property
    def ki(self):
        return self.sequencer.ki if self.sequenced else self.registers.ki

    @property
    def offset(self):
        return self.trim.offset(self.registers.offset)

    @property
    def trimmed(self):
        return self.trim.trimmed

    @property
    def crossing_step(self):
        return self.sequencer.crossing_step if self.sequenced else self.registers.crossing_step

    @property
    def trim_units(self):
        """Trim units switched in after this edge, 0 to 6."""
        return self.level_trim.units

    @property
    def trim_thermometer(self):
        return trim_thermometer(self.trim_units)

    @property
    def trim_level(self):
        return self.level_trim.level

    def read(self, address):
        """Register port read-back."""
        r = self.registers
        status = (self.state | self.failure << 4 | int(self.lock) << 8 | int(self.loss_of_lock) << 9
                  | int(self.rail) << 10 | int(self.trimmed) << 11)
        values = {
            "status": status, "g_measured": self.g_measured, "r_measured": self.r_measured, "kp_used": self.kp,
            "ki_used": self.ki, "offset_used": self.offset, "count_valid": self.counts[VALID],
            "count_saturated": self.counts[SATURATED], "count_none": self.counts[NONE],
            "count_corrupt": self.counts[CORRUPT], "control": r.control, "trim_level_used": self.trim_level,
        }
        for name, where in ADDRESSES.items():
            if where == address:
                return values[name] if name in values else getattr(r, name)
        return 0
