# ---------------------------------------------------------------------------
# bench_logic.py   cocotb cases of the logic top against its Python copy
# ---------------------------------------------------------------------------
import dataclasses
import random

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import CORRUPT, NONE, ONE, SATURATED, VALID, word_for
from plant import IDLE, TWO_FRONTS, beyond, conversion, latched

COUNTS = {VALID: "count_valid", SATURATED: "count_saturated", NONE: "count_none", CORRUPT: "count_corrupt"}

# Known answers below use these gains: Kp = 0.25, Ki = 1/64, fine from 32.
GAINS = {"kp": ONE // 4, "ki": ONE // 64, "medium_step": 20 * ONE, "fine_start": 32 * ONE, "offset": 5,
         "lock_cycles": 4}

# The start bit crosses two CKR flip-flops, so a loop started before reset
# release closes on the third edge.
START_EDGES = 2

LATCHED = latched(1)
TWO_GROUPS = TWO_FRONTS


def word(sign, raw):
    return conversion(sign, raw)


class Bench:
    """Drives blare_logic and its Python copy edge by edge."""

    def __init__(self, dut, **registers):
        self.dut = dut
        self.model = logic.Logic(**registers)
        self.phase = 0
        self.wrap = 0

    async def write(self, **registers):
        loop_enable = registers.pop("loop_enable", None)
        for name, value in registers.items():
            setattr(self.model.registers, name, value)
        if loop_enable is not None:
            self.model.registers.loop_enable = loop_enable
        await self.write_registers()

    async def write_registers(self):
        dut = self.dut
        for address, value in self.model.registers.writes():
            dut.register_address.value = address
            dut.register_write_data.value = value
            dut.register_write.value = 1
            await Timer(10, unit="ps")
            dut.register_clock.value = 1
            await Timer(10, unit="ps")
            dut.register_clock.value = 0
        dut.register_write.value = 0
        await Timer(10, unit="ps")

    async def reset(self):
        dut = self.dut
        dut.ckr.value = 0
        dut.register_clock.value = 0
        dut.register_write.value = 0
        dut.register_address.value = 0
        dut.register_write_data.value = 0
        dut.phase.value = 0
        dut.wrap.value = 0
        self.drive(0, 0, 0, 0)
        dut.reset_n.value = 0
        dut.register_reset_n.value = 0
        await Timer(1, unit="ns")
        dut.register_reset_n.value = 1
        await self.write_registers()
        await Timer(1, unit="ns")
        dut.reset_n.value = 1
        await Timer(1, unit="ns")
        self.model.reset()
        self.check("reset")

    def drive(self, sign, samples, laps, done):
        self.dut.sign.value = sign
        self.dut.samples.value = samples
        self.dut.laps.value = laps
        self.dut.done.value = done

    async def edge(self, capture, phase=0, wrap=0):
        self.drive(*capture)
        self.dut.phase.value = phase
        self.dut.wrap.value = wrap
        await Timer(1, unit="ns")
        self.dut.ckr.value = 1
        await Timer(2, unit="ns")
        self.dut.ckr.value = 0
        await Timer(1, unit="ns")
        self.model.edge(*capture, phase=phase, wrap=wrap)
        return self.check(capture)

    async def edges(self, captures):
        return [await self.edge(capture) for capture in captures]

    async def start(self):
        """The edges that carry the start bit to the loop."""
        return await self.edges([IDLE] * START_EDGES)

    def outputs(self):
        dut = self.dut
        names = ["enable", "coarse_code", "medium_code", "fine_code", "select", "divider_reset_n", "code",
                 "capture_class", "rail", "lock", "loss_of_lock", "state", "failure", "g_measured", "r_measured",
                 "kp_used", "ki_used", "offset_used", "trimmed", "fine_thermometer", "trim_level", "trim_units",
                 "trim_thermometer", *COUNTS.values()]
        for name in names:
            assert getattr(dut, name).value.is_resolvable, f"{name} is {getattr(dut, name).value}"
        fine = int(dut.fine_code.value)
        assert int(dut.fine_thermometer.value) == (1 << fine) - 1, f"thermometer {dut.fine_thermometer.value}"
        units = int(dut.trim_units.value)
        assert int(dut.trim_thermometer.value) == (1 << units) - 1, f"trim thermometer {dut.trim_thermometer.value}"
        return {
            "enable": bool(dut.enable.value), "coarse": int(dut.coarse_code.value),
            "medium": int(dut.medium_code.value), "fine": fine, "select": int(dut.select.value),
            "divider_reset_n": bool(dut.divider_reset_n.value),
            "code": dut.code.value.to_signed(), "kind": logic.KINDS[int(dut.capture_class.value)],
            "rail": bool(dut.rail.value), "lock": bool(dut.lock.value), "loss_of_lock": bool(dut.loss_of_lock.value),
            "state": int(dut.state.value), "failure": int(dut.failure.value),
            "g_measured": int(dut.g_measured.value), "r_measured": int(dut.r_measured.value),
            "kp": int(dut.kp_used.value), "ki": int(dut.ki_used.value), "offset": int(dut.offset_used.value),
            "trimmed": bool(dut.trimmed.value), "trim_level": int(dut.trim_level.value), "trim_units": units,
            **{kind: int(getattr(dut, port).value) for kind, port in COUNTS.items()},
        }

    def expected(self):
        model = self.model
        return {
            "enable": model.enable, "coarse": model.coarse, "medium": model.medium, "fine": model.fine,
            "select": model.select, "divider_reset_n": model.divider_reset_n,
            "code": model.code, "kind": model.kind, "rail": model.rail, "lock": model.lock,
            "loss_of_lock": model.loss_of_lock, "state": model.state, "failure": model.failure,
            "g_measured": model.g_measured, "r_measured": model.r_measured, "kp": model.kp, "ki": model.ki,
            "offset": model.offset, "trimmed": model.trimmed, "trim_level": model.trim_level,
            "trim_units": model.trim_units, **model.counts,
        }

    def check(self, context):
        got = self.outputs()
        expected = self.expected()
        assert got == expected, f"after {context}: RTL {got}, copy {expected}"
        return got

    async def read(self, name):
        self.dut.register_address.value = logic.ADDRESSES[name]
        await Timer(10, unit="ps")
        value = int(self.dut.register_read_data.value)
        assert value == self.model.read(logic.ADDRESSES[name]), f"{name}: RTL {value}"
        return value


@cocotb.test()
async def first_capture_after_reset_is_ignored(dut):
    bench = Bench(dut, **GAINS, loop_enable=1)
    await bench.reset()
    await bench.start()

    # The next edge starts the loop. The capture it took, code +16, is
    # shown on the next edge but moves nothing and is counted nowhere.
    await bench.edge(word(1, 21))
    state = await bench.edge(word(1, 9))
    assert (state["code"], state["kind"], state["fine"]) == (16, VALID, 32)
    assert sum(state[kind] for kind in COUNTS) == 0

    # the second capture, code +4, is the first update: 32 + 4/64 + 1
    state = await bench.edge(word(1, 5))
    assert (state["code"], state["fine"], state[VALID]) == (4, 33, 1)


@cocotb.test()
async def first_capture_after_enable_is_ignored(dut):
    bench = Bench(dut, **GAINS, loop_enable=0)
    await bench.reset()
    await bench.edges([word(1, 40)] * 5)

    for _ in range(2):
        await bench.write(loop_enable=1)
        await bench.edges([word(1, 40)] * START_EDGES)
        await bench.edge(word(1, 40))
        state = await bench.edge(word(0, 15))
        assert (state["code"], state["fine"]) == (35, 32)
        state = await bench.edge(word(1, 5))
        assert (state["code"], state["fine"]) == (-10, 29)

        # stopping shows the presets again, and the next start skips again
        await bench.edges([word(1, 40)] * 3)
        await bench.write(loop_enable=0)
        await bench.edges([word(1, 40)] * 3)
        assert bench.outputs()["fine"] == 32


@cocotb.test()
async def filter_holds_on_none_and_corrupt(dut):
    # none, corrupt of every kind and raw below the offset
    captures = [IDLE, TWO_GROUPS, (1, 0x00F0, 0, 1), (1, 0xFF7F, 0b0011, 1), (1, 0x0FFF, 0b1111, 1),
                (0, 0x0001, 0b1111, 1), (1, *word_for(27)[:1], word_for(27)[1] ^ 0b1111, 1), word(1, 4)]
    bench = Bench(dut, **GAINS, loop_enable=1)
    await bench.reset()
    await bench.start()
    await bench.edges([word(1, 5), word(1, 15)])
    state = await bench.edge(captures[0])
    assert state["fine"] == 34

    # Each edge shows the capture given one edge before. u and the
    # integrator hold, and only the modulator moves the fine code.
    held = bench.model.filter.level, bench.model.filter.integral
    for capture in captures[1:] + [word(1, 5)]:
        state = await bench.edge(capture)
        assert state["medium"] == 128 and state["fine"] in (34, 35) and state["kind"] in (NONE, CORRUPT), \
            f"{capture}"
        assert (bench.model.filter.level, bench.model.filter.integral) == held
    # u is back at 32.03, and the modulator's carry may land on this edge
    state = await bench.edge(word(1, 5))
    assert (state["kind"], state["code"]) == (VALID, 0) and state["fine"] in (32, 33)
    assert (state[NONE], state[CORRUPT]) == (1, 7)


@cocotb.test()
async def saturated_captures_drive_the_filter(dut):
    # the latched-ring word and a pulse past full scale both move fine by 48 / 64 + 12
    bench = Bench(dut, **GAINS, loop_enable=1)
    await bench.reset()
    await bench.start()
    await bench.edges([LATCHED, LATCHED])
    state = await bench.edge(beyond(0))
    assert (state["kind"], state["code"], state["fine"]) == (SATURATED, 48, 44)
    state = await bench.edge(word(1, 5))
    assert (state["kind"], state["code"], state["fine"]) == (SATURATED, -48, 20)
    assert state[SATURATED] == 2


@cocotb.test()
async def counts_saturate(dut):
    bench = Bench(dut, **GAINS, loop_enable=1)
    await bench.reset()
    await bench.start()
    await bench.edges([word(1, 5)] * 3)
    dut.count_valid.value = 0xFFFE
    bench.model.counts[VALID] = 0xFFFE
    await Timer(1, unit="ns")
    states = await bench.edges([word(1, 5)] * 3)
    assert [state[VALID] for state in states] == [0xFFFF] * 3

    # reset clears every count
    await bench.reset()
    assert bench.outputs()[VALID] == 0


@cocotb.test()
async def lock_registers_reach_the_detector(dut):
    bench = Bench(dut, **GAINS, loop_enable=1, lock_bound=1, loss_bound=6, missed_limit=2)
    await bench.reset()
    await bench.start()
    states = await bench.edges([word(1, 5)] * 2 + [word(1, 6), word(0, 5), word(1, 5), word(0, 4)])
    assert [state["lock"] for state in states] == [False, False, False, False, False, True]
    state = await bench.edge(word(1, 12))
    assert (state["lock"], state["loss_of_lock"]) == (True, False)
    state = await bench.edge(word(1, 5))
    assert (state["lock"], state["loss_of_lock"]) == (False, True)


@cocotb.test()
async def random_stimulus_matches_the_copy(dut):
    generator = random.Random(5)
    bench = Bench(dut, **GAINS, loop_enable=1)
    await bench.reset()
    for k in range(4000):
        if k % 500 == 0:
            registers = {
                "kp": generator.randrange(ONE // 20, ONE), "ki": generator.randrange(0, ONE // 16),
                "medium_step": generator.randrange(16 * ONE, 28 * ONE), "offset": generator.randrange(0, 12),
                "medium": generator.choice([0, 1, 128, 254, 255]), "fine_start": generator.randrange(0, 64 * ONE),
                "lock_cycles": generator.randrange(0, 20), "lock_bound": generator.randrange(0, 8),
                "loss_bound": generator.randrange(4, 40), "missed_limit": generator.randrange(0, 17),
            }
            await bench.write(**registers)
        if generator.random() < 0.01:
            await bench.write(loop_enable=1 - bench.model.registers.loop_enable)
        if generator.random() < 0.002:
            await bench.reset()

        roll = generator.random()
        if roll < 0.75:
            raw = max(0, min(47, bench.model.registers.offset + round(generator.gauss(0, 6))))
            capture = word(generator.getrandbits(1), raw)
        elif roll < 0.9:
            capture = generator.choice([LATCHED, IDLE, TWO_GROUPS, beyond(1), beyond(0, 70), (1, *word_for(50), 1)])
        else:
            capture = (generator.getrandbits(1), generator.getrandbits(16), generator.getrandbits(4),
                       generator.getrandbits(1))
        await bench.edge(capture)
    dut._log.info(f"counts at the end: {bench.model.counts}, registers {dataclasses.asdict(bench.model.registers)}")
