# ---------------------------------------------------------------------------
# logic_reference.py   Bit-true Python reference of the loop logic
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

FRACTION = 16
ONE = 1 << FRACTION
FULL_SCALE = 48
FINE_MAX = 64
BAND_LOW = 8
BAND_HIGH = 56
MEDIUM_MAX = 255
INTEGRAL_MAX = FINE_MAX << FRACTION
LOCK_BOUND = 4
LOSS_BOUND = 24
WINDOW = 16
MISSED_LIMIT = 4
COUNT_MAX = 1023


# ---------------------------------------------------------------------------
# TDC decode
# ---------------------------------------------------------------------------
def samples_for(raw):
    """Sampler word of a conversion that ends at raw = 16 LAP + pos."""
    position = raw % 16
    word = 1 << position
    if raw > 0:
        word |= 1 << ((position - 1) % 16)
    return word


def position_of(samples):
    """One-of-N then OR-tree encoding, as the gates do it, bubbles included."""
    hot = [((samples >> i) & 1) & (1 - ((samples >> ((i + 1) % 16)) & 1)) for i in range(16)]
    position = 0
    for bit in range(4):
        if any(hot[i] for i in range(16) if (i >> bit) & 1):
            position |= 1 << bit
    return position


def decode(sign, samples, lap, done, offset):
    if not done or lap >= 3:
        return FULL_SCALE if sign else -FULL_SCALE
    difference = 16 * lap + position_of(samples) - offset
    return difference if sign else -difference


# ---------------------------------------------------------------------------
# PI filter with medium carry
# ---------------------------------------------------------------------------
def clip_integral(value):
    return min(max(value, 0), INTEGRAL_MAX)


def fine_of(value):
    return min(max(value >> FRACTION, 0), FINE_MAX)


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

    def step(self, code):
        held = clip_integral(self.integral + self.ki * code)
        control = held + self.kp * code
        fine = fine_of(control)
        if fine > BAND_HIGH and self.medium < MEDIUM_MAX:
            self.medium += 1
            self.integral = clip_integral(held - self.medium_step)
            self.fine = fine_of(control - self.medium_step)
        elif fine < BAND_LOW and self.medium > 0:
            self.medium -= 1
            self.integral = clip_integral(held + self.medium_step)
            self.fine = fine_of(control + self.medium_step)
        else:
            self.integral = held
            self.fine = fine
        return self.medium, self.fine


# ---------------------------------------------------------------------------
# Lock and loss of lock
# ---------------------------------------------------------------------------
@dataclass
class LockDetect:
    lock_cycles: int = 64
    count: int = 0
    missed: list = field(default_factory=list)
    lock: bool = False
    loss_of_lock: bool = False

    def step(self, code, done):
        near_zero = abs(code) <= LOCK_BOUND
        count = min(self.count + 1, COUNT_MAX) if near_zero else 0
        missed = (self.missed + [not done])[-WINDOW:]
        lost = self.lock and ((done and abs(code) > LOSS_BOUND) or sum(missed) >= MISSED_LIMIT)
        self.count = count
        self.missed = missed
        if lost:
            self.lock = False
            self.loss_of_lock = True
        elif near_zero and count >= self.lock_cycles:
            self.lock = True
        return self.lock, self.loss_of_lock
