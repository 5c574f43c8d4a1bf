# ---------------------------------------------------------------------------
# logic.py   Bit-true Python copy of the loop logic
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

STAGES = 16
LAP_LAST = 2
LAP_IDLE = 7
FULL_SCALE = 48
OFFSET_MAX = 63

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


def samples_for(raw):
    """Sampler word of a conversion that ends at raw = 16 LAP + position.

    The furthest sampler and the one behind it are set, as the line leaves
    them, and raw 0 sets sampler 0 alone.
    """
    raw = _integer("raw", raw, 0, STAGES * (LAP_LAST + 1) - 1)
    position = raw % STAGES
    word = 1 << position
    if raw > 0:
        word |= 1 << ((position - 1) % STAGES)
    return word


def group_ends(samples):
    """Set samplers whose next sampler is clear, wrapping from 15 to 0."""
    return [i for i in range(STAGES) if (samples >> i) & 1 and not (samples >> ((i + 1) % STAGES)) & 1]


def classify(sign, samples, lap, done, offset):
    """Class, raw code and signed code of one TDC capture.

    samples holds Q[i] in bit i and lap is LAP[2:0] as an integer. The raw
    code is given for a valid capture only.
    """
    sign = _integer("sign", sign, 0, 1)
    samples = _integer("samples", samples, 0, (1 << STAGES) - 1)
    lap = _integer("lap", lap, 0, 7)
    done = _integer("done", done, 0, 1)
    offset = _integer("offset", offset, 0, OFFSET_MAX)
    full_scale = FULL_SCALE if sign else -FULL_SCALE

    # conversion state
    if lap == LAP_IDLE:
        return Capture(NONE, None, 0)
    if done != (lap <= LAP_LAST):
        return Capture(CORRUPT, None, 0)
    if lap in (3, 4):
        return Capture(SATURATED, None, full_scale)
    if lap > LAP_LAST:
        return Capture(CORRUPT, None, 0)

    # A ring latched past full scale leaves every sampler clear.
    if samples == 0:
        return Capture(SATURATED, None, full_scale)

    # one group of set samplers
    ends = group_ends(samples)
    if len(ends) != 1:
        return Capture(CORRUPT, None, 0)
    raw = STAGES * lap + ends[0]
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
        self.fine = fine_of(self.integral)

    def step(self, code, update=True):
        """One CKR edge of the running filter; update low holds every state."""
        if not update:
            return self.medium, self.fine

        held = clip_integral(self.integral + self.ki * code)
        control = held + self.kp * code

        # The carry is decided on the integrator, so the proportional path
        # cannot move the medium code back and forth on alternate cycles.
        if fine_of(held) > BAND_HIGH and self.medium < MEDIUM_MAX:
            self.medium += 1
            self.integral = clip_integral(held - self.medium_step)
            self.fine = fine_of(control - self.medium_step)
        elif fine_of(held) < BAND_LOW and self.medium > 0:
            self.medium -= 1
            self.integral = clip_integral(held + self.medium_step)
            self.fine = fine_of(control + self.medium_step)
        else:
            self.integral = held
            self.fine = fine_of(control)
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
# Logic top
# ---------------------------------------------------------------------------
@dataclass
class Registers:
    divider_select: int = 2
    coarse: int = 16
    medium: int = 128
    fine_start: int = 32 * ONE
    kp: int = 17920
    ki: int = 210
    medium_step: int = 20 * ONE
    offset: int = 6
    lock_cycles: int = LOCK_CYCLES
    lock_bound: int = LOCK_BOUND
    loss_bound: int = LOSS_BOUND
    missed_limit: int = MISSED_LIMIT
    loop_enable: int = 0


class Logic:
    """blare_logic edge by edge: input register, decode, filter, lock, counts."""

    def __init__(self, registers=None, **values):
        self.registers = registers or Registers(**values)
        self.reset()

    def reset(self):
        self.held = (0, 0, 0, 0)
        self.running = False
        self.primed = False
        self.filter = self._loaded_filter()
        self.detect = LockDetect()
        self.code = 0
        self.kind = NONE
        self.counts = dict.fromkeys(KINDS, 0)

    def _loaded_filter(self):
        r = self.registers
        return Filter(kp=r.kp, ki=r.ki, medium_step=r.medium_step, integral=r.fine_start, medium=r.medium)

    def edge(self, sign, samples, lap, done):
        """One rising CKR edge that registers the given TDC outputs."""
        r = self.registers
        capture = classify(*self.held, r.offset)

        if not self.running:
            self.filter = self._loaded_filter()
            self.detect.stop()
            self.code, self.kind = 0, NONE
        else:
            # The capture of the edge that started the loop had no TDC reset
            # before it, so nothing takes it.
            take = self.primed
            self.filter.kp, self.filter.ki, self.filter.medium_step = r.kp, r.ki, r.medium_step
            self.filter.step(capture.code, update=take and capture.kind in (VALID, SATURATED))
            self.detect.lock_cycles, self.detect.lock_bound = r.lock_cycles, r.lock_bound
            self.detect.loss_bound, self.detect.missed_limit = r.loss_bound, r.missed_limit
            self.detect.step(capture, take)
            if take:
                self.counts[capture.kind] = min(self.counts[capture.kind] + 1, TALLY_MAX)
            self.code, self.kind = capture.code, capture.kind

        self.primed = self.running
        self.running = bool(r.loop_enable)
        self.held = (sign, samples, lap, done)
        return self

    # outputs
    @property
    def medium(self):
        return self.filter.medium if self.running else self.registers.medium

    @property
    def fine(self):
        return self.filter.fine if self.running else fine_of(self.registers.fine_start)

    @property
    def rail(self):
        return at_rail(self.medium, self.fine)

    @property
    def capture_class(self):
        return KINDS.index(self.kind)

    @property
    def lock(self):
        return self.detect.lock

    @property
    def loss_of_lock(self):
        return self.detect.loss_of_lock
