# ---------------------------------------------------------------------------
# bench_cosim.py   cocotb cases of the d_cosim wrapper and logic top
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import ONE, word_for
from plant import IDLE, TWO_FRONTS, beyond, latched

# Presets given as plusargs by the runner, in the wrapper's units
PRESETS = {
    "coarse": 21,
    "medium": 165,
    "fine_start": 19 * ONE + ONE // 2,
    "divider_select": 3,
    "divider_release": 0,
    "dco_enable": 1,
    "loop_enable": 1,
    "offset": 5,
    "kp": ONE // 4,
    "ki": ONE // 64,
    "medium_step": 20 * ONE,
    "lock_cycles": 4,
    "lock_bound": 3,
    "loss_bound": 20,
    "missed_limit": 5,
}
PLUSARGS = [f"+{name}={value}" for name, value in PRESETS.items()]

LAP_BITS = ["LAPA1", "LAPA2", "LAPB1", "LAPB2"]
SENSE = (["CKR", "SIGN"] + [f"Q{i}" for i in range(16)] + LAP_BITS + ["DONE"]
         + [f"PH{i}" for i in range(5)] + [f"WRAP{i}" for i in range(4)] + ["RESET_N"])
DRIVE = (["EN", "C0", "C1", "C2", "C3", "C4"] + [f"M{i}" for i in range(8)] + [f"F{i}" for i in range(64)]
         + ["S0", "S1", "S2", "RSTB"] + [f"T{i}" for i in range(6)] + ["LOCK", "LOL"] + [f"CODE{i}" for i in range(8)]
         + [f"FINE{i}" for i in range(7)] + ["CLASS0", "CLASS1", "RAIL"])
OBSERVED = 88
HALF_PERIOD = 1600


class Interface:
    """Drives the input vector by pin name and reads the output vector."""

    def __init__(self, dut):
        self.dut = dut
        self.levels = {name: 0 for name in SENSE}
        self.levels["RESET_N"] = 0

    def set(self, **levels):
        for name, level in levels.items():
            if name not in self.levels:
                raise KeyError(name)
            self.levels[name] = level

    def conversion(self, sign, raw):
        self.capture(sign, *word_for(raw), 1)

    def capture(self, sign, samples, laps, done):
        self.set(SIGN=sign, DONE=done)
        for i in range(16):
            self.levels[f"Q{i}"] = (samples >> i) & 1
        for i, name in enumerate(LAP_BITS):
            self.levels[name] = (laps >> i) & 1

    def apply(self):
        # every element but the reset arrives through an inverter, and the
        # reset has a port of its own
        word = 0
        sensed = SENSE[:-1]
        for k, name in enumerate(sensed):
            word |= (1 - self.levels[name]) << (len(sensed) - 1 - k)
        self.dut.sense.value = word
        self.dut.reset_sense.value = self.levels["RESET_N"]

    def elements(self):
        parts = [self.dut.drive_0.value, self.dut.drive_1.value, self.dut.drive_2.value, self.dut.drive_3.value]
        text = "".join(str(part) for part in parts)
        assert len(text) == len(DRIVE)
        assert all(bit in "01" for bit in text), f"unknown output element in {text}"
        return [int(bit) for bit in text]

    def pins(self):
        elements = self.elements()
        return {name: (element if k >= OBSERVED else 1 - element)
                for k, (name, element) in enumerate(zip(DRIVE, elements))}

    def word(self, prefix, width, signed=False):
        pins = self.pins()
        value = sum(pins[f"{prefix}{i}"] << i for i in range(width))
        if signed and value >= 1 << (width - 1):
            value -= 1 << width
        return value

    async def settle(self):
        self.apply()
        await Timer(HALF_PERIOD // 2, unit="ps")

    async def ckr_edge(self):
        """One reference cycle: CKR falls, then rises, as REFB does."""
        self.set(CKR=0)
        await self.settle()
        self.set(CKR=1)
        await self.settle()


async def start(dut):
    pins = Interface(dut)
    pins.set(CKR=1, RESET_N=0)
    await pins.settle()
    pins.set(RESET_N=1)
    await pins.settle()
    return pins


async def started(dut, model=None):
    """Release reset and give the two edges that carry the start bit to the loop."""
    pins = await start(dut)
    for _ in range(2):
        await pins.ckr_edge()
        if model:
            model.edge(0, 0, 0, 0)
    return pins


def thermometer(fine):
    return {f"F{i}": int(i < fine) for i in range(64)}


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.sense.value = 0
    dut.reset_sense.value = 0
    await Timer(1, unit="ps")
    pins = Interface(dut)
    pins.elements()
    pins.set(CKR=1, RESET_N=0)
    await pins.settle()
    pins.elements()
    pins.set(RESET_N=1)
    await pins.settle()
    for _ in range(6):
        await pins.ckr_edge()
        pins.elements()


@cocotb.test()
async def presets_reach_their_elements(dut):
    pins = Interface(dut)
    pins.set(CKR=1, RESET_N=0)
    await pins.settle()
    # reset stops the DCO and holds the divider
    expected = {"EN": 0, "RSTB": 0, "LOCK": 0, "LOL": 0, **{f"T{i}": int(i < 3) for i in range(6)}}
    expected.update({f"C{i}": (21 >> i) & 1 for i in range(5)})
    expected.update({f"M{i}": (165 >> i) & 1 for i in range(8)})
    expected.update(thermometer(19))
    expected.update({f"S{i}": (3 >> i) & 1 for i in range(3)})
    expected.update({f"CODE{i}": 0 for i in range(8)})
    expected.update({f"FINE{i}": (19 >> i) & 1 for i in range(7)})
    expected.update({"CLASS0": 0, "CLASS1": 1, "RAIL": 0})
    assert pins.pins() == expected

    # complements on the elements that drive kit inverters
    elements = pins.elements()
    assert elements[DRIVE.index("EN")] == 1
    assert elements[DRIVE.index("C0")] == 0 and elements[DRIVE.index("C1")] == 1
    assert elements[DRIVE.index("F18")] == 0 and elements[DRIVE.index("F19")] == 1
    assert elements[DRIVE.index("FINE0")] == 1

    # released, the DCO runs and the divider follows its preset
    pins.set(RESET_N=1)
    await pins.settle()
    assert pins.pins()["EN"] == 1
    assert pins.pins()["RSTB"] == PRESETS.get("divider_release", 1)


@cocotb.test()
async def latency_is_one_and_a_half_cycles(dut):
    pins = await started(dut)
    model = logic.Filter(kp=PRESETS["kp"], ki=PRESETS["ki"], medium_step=PRESETS["medium_step"],
                         integral=PRESETS["fine_start"], medium=PRESETS["medium"])

    # REF edge 0: the conversion is held until CKR, but that edge only starts the loop
    pins.conversion(1, 21)
    await pins.ckr_edge()
    assert (pins.word("CODE", 8, signed=True), pins.word("FINE", 7)) == (0, 19)

    # No TDC reset preceded the first capture, so its code is shown but the
    # filter holds, while the modulator takes u's half.
    pins.conversion(0, 12)
    await pins.ckr_edge()
    assert (pins.word("CODE", 8, signed=True), pins.word("CLASS", 2), pins.word("FINE", 7)) == (16, 0, 19)
    model.step(0, update=False)

    # The second lands on the next CKR edge, 1.5 cycles after its REF edge,
    # and moves u to 19.5 - 7/64 - 7/4 = 17.64, where the modulator's 0.5 +
    # 0.64 carries into 18.
    pins.conversion(1, 9)
    await pins.ckr_edge()
    assert (pins.word("CODE", 8, signed=True), pins.word("FINE", 7)) == (-7, 18)
    assert model.step(-7)[1] == 18

    # and so on, one update a cycle
    previous = 4
    for sign, raw in [(0, 5), (1, 40), (1, 47), (0, 30), (1, 5)]:
        pins.conversion(sign, raw)
        await pins.ckr_edge()
        medium, fine = model.step(previous)
        assert pins.word("CODE", 8, signed=True) == previous
        assert pins.word("FINE", 7) == fine
        assert pins.word("M", 8) == medium
        assert {name: pins.pins()[name] for name in thermometer(fine)} == thermometer(fine)
        previous = logic.classify(sign, *word_for(raw), 1, PRESETS["offset"]).code


@cocotb.test()
async def sensed_elements_in_order(dut):
    pins = await started(dut)
    await pins.ckr_edge()
    for raw in list(range(5, 48)) + [47, 5]:
        for sign in (0, 1):
            pins.conversion(sign, raw)
            await pins.ckr_edge()
            pins.capture(*IDLE)
            await pins.ckr_edge()
            expected = raw - 5 if sign else 5 - raw
            assert (pins.word("CODE", 8, signed=True), pins.word("CLASS", 2)) == (expected, 0), \
                f"raw {raw} sign {sign}"

    # each class on its two elements
    words = [(beyond(1), 48, 1), (latched(0), -48, 1), (IDLE, 0, 2), (TWO_FRONTS, 0, 3)]
    for word, code, number in words:
        pins.capture(*word)
        await pins.ckr_edge()
        await pins.ckr_edge()
        assert (pins.word("CODE", 8, signed=True), pins.word("CLASS", 2)) == (code, number), f"{word}"


@cocotb.test()
async def random_captures_match_the_copy(dut):
    model = logic.Logic(**PRESETS)
    pins = await started(dut, model)
    generator = random.Random(11)
    for k in range(600):
        raw = max(0, min(47, 5 + round(generator.gauss(0, 4))))
        word = (generator.getrandbits(1), *word_for(raw), 1)
        if generator.random() < 0.15:
            word = generator.choice([beyond(1), beyond(0, 70), IDLE, latched(0),
                                     (1, generator.getrandbits(16), generator.getrandbits(4), generator.getrandbits(1))])
        pins.capture(*word)
        await pins.ckr_edge()
        model.edge(*word)
        got = (pins.word("M", 8), pins.word("FINE", 7), pins.word("CODE", 8, signed=True), pins.word("CLASS", 2),
               pins.pins()["LOCK"], pins.pins()["LOL"], pins.pins()["RAIL"])
        expected = (model.medium, model.fine, model.code, model.capture_class, int(model.lock),
                    int(model.loss_of_lock), int(model.rail))
        assert got == expected, f"edge {k} word {word}: {got}, copy {expected}"


@cocotb.test()
async def reset_element_is_active_low(dut):
    pins = await started(dut)
    await pins.ckr_edge()
    for _ in range(4):
        pins.conversion(1, 40)
        await pins.ckr_edge()
    assert pins.word("FINE", 7) != 19
    pins.set(RESET_N=0)
    await pins.settle()
    assert (pins.word("M", 8), pins.word("FINE", 7), pins.word("CODE", 8)) == (165, 19, 0)
