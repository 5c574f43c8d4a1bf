# ---------------------------------------------------------------------------
# plant.py   Simple DCO, divider and TDC around the logic
# ---------------------------------------------------------------------------
import math
import random
from dataclasses import dataclass, field

from blare import clocking
from blare.logic import word_for

T_REF = 3.2e-9

# TDC words
IDLE = (1, 0xFFFF, 0xF, 1)
TWO_FRONTS = (1, 0x0F0F, 0b0000, 1)


def conversion(sign, raw):
    """The word of a conversion that ends at raw with the line idle."""
    return (sign, *word_for(raw), 1)


def latched(sign):
    """A ring latched past full scale raises every node once and holds the line."""
    return (sign, *word_for(15), 0)


def beyond(sign, raw=60):
    """A pulse still on the line at capture, past full scale."""
    return (sign, *word_for(raw), 0)



@dataclass
class Plant:
    """DCO, divider and TDC seen one reference cycle at a time.

    The DCO frequency is exponential in the coarse code, and the medium and
    fine codes add a fixed fraction and a fixed step to it. The divider counts DCO cycles from its release,
    and PH and the wrap count are read at the DCO edge nearest REF. The TDC
    converts the time from REF to the FB edge nearest it, with a 2.5 ps LSB
    and an offset pulse of offset + offset_fraction LSB with the trim at its
    reset level of three units, each trim unit beyond it adding trim_unit LSB,
    and saturates past 47 raw. A fraction of 0.5 gives a zero code one LSB
    wide, and 0 two.
    jitter adds seeded white noise of that rms in seconds to the TDC input.
    Above divider_limit the divider counts only every other DCO edge.
    """
    ratio_select: int = 2
    centre: float = 5.0e9
    coarse_ratio: float = 1.07
    medium_ratio: float = 0.004
    fine_hz: float = 1e6
    lsb: float = 2.5e-12
    offset: int = 5
    offset_fraction: float = 0.5
    trim_unit: float = 0.25
    latch_beyond: float = 160e-12
    start_cycles: float = 0.0
    residue: float = 0.0
    divider_limit: float = math.inf
    jitter: float = 0.0
    seed: int = 1
    cycles: float = field(default=0.0, init=False)
    running: bool = field(default=False, init=False)

    def __post_init__(self):
        self.noise = random.Random(self.seed)

    @property
    def ratio(self):
        return 14 + self.ratio_select

    def frequency(self, enable, coarse, medium, fine):
        if not enable:
            return 0.0
        base = self.centre * (1 + self.residue) * self.coarse_ratio ** (coarse - 16)
        return base * (1 + self.medium_ratio * (medium - 128)) + self.fine_hz * (fine - 32)

    def counted(self, frequency):
        return frequency if frequency <= self.divider_limit else frequency / 2

    def to_ref(self, frequency, released):
        """From a CKR edge to the next REF edge.

        The divider circuit retimes a release to REF, and its first FB edge
        then comes start_cycles DCO cycles after that REF edge.
        """
        if not released:
            self.running = False
        elif self.running:
            self.cycles += self.counted(frequency) * T_REF / 2
        else:
            self.running = True
            self.cycles = -self.start_cycles

    def to_ckr(self, frequency):
        if self.running:
            self.cycles += self.counted(frequency) * T_REF / 2

    def phase(self):
        if not self.running:
            return 8, 0
        nearest = round(self.cycles)
        count = nearest % self.ratio
        return clocking.phase_codes(self.ratio_select)[count], (nearest // self.ratio) % 16

    def error(self, frequency):
        """REF to the nearest FB edge in seconds, positive when FB is late."""
        if not self.running or frequency <= 0:
            return None
        nearest = round(self.cycles / self.ratio) * self.ratio
        return (nearest - self.cycles) / frequency

    def capture(self, frequency, units=3):
        error = self.error(frequency)
        if error is None:
            return IDLE
        if self.jitter:
            error += self.noise.gauss(0.0, self.jitter)
        sign = 1 if error >= 0 else 0
        if abs(error) > self.latch_beyond:
            return latched(sign)
        raw = math.floor(abs(error) / self.lsb + self.offset + self.offset_fraction + (units - 3) * self.trim_unit)
        if raw > 47:
            return beyond(sign, min(raw, 16 * 7 - 1))
        return conversion(sign, raw)


def run(logic, plant, edges, on_edge=None):
    """Drive a logic model (Python copy or RTL bench) around the plant.

    logic needs the Python copy's output properties and edge(). Each step is
    one reference cycle: REF at the start, where the TDC converts and PH is
    read, then CKR half a period later.
    """
    history = []
    for k in range(edges):
        frequency = plant.frequency(logic.enable, logic.coarse, logic.medium, logic.fine)
        plant.to_ref(frequency, logic.divider_reset_n)
        capture = plant.capture(frequency, logic.trim_units)
        phase, wrap = plant.phase()
        plant.to_ckr(frequency)
        logic.edge(*capture, phase=phase, wrap=wrap)
        history.append((logic.state, logic.coarse, logic.medium, logic.fine, logic.code, logic.lock))
        if on_edge:
            on_edge(k, logic)
    return history
