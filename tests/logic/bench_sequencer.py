# ---------------------------------------------------------------------------
# bench_sequencer.py   cocotb cases of the start-up sequencer
# ---------------------------------------------------------------------------
import random

import cocotb

from bench_logic import TWO_GROUPS, Bench, word
from blare import logic
from blare.logic import ONE
from plant import IDLE, T_REF, Plant, beyond


def plant_lsb():
    return Plant().lsb

SEQUENCER = {"mode": logic.MODE_SEQUENCER, "start": 1, "offset": 5}
TYPICAL_G = 4.096       # LSB a cycle a fine code, times N
LOCK_EDGES = 1562       # 5 us of 312.5 MHz


async def run(bench, plant, edges, until=None):
    """Close the plant around the RTL and its copy, one reference cycle an edge."""
    seen = []
    for _ in range(edges):
        model = bench.model
        frequency = plant.frequency(model.enable, model.coarse, model.medium, model.fine)
        plant.to_ref(frequency, model.divider_reset_n)
        capture = plant.capture(frequency, model.trim_units)
        phase, wrap = plant.phase()
        plant.to_ckr(frequency)
        await bench.edge(capture, phase, wrap)
        seen.append((model.state, model.coarse, model.medium, model.fine, frequency))
        if until and until(model):
            break
    return seen


def states(seen):
    order = []
    for state, *_ in seen:
        if not order or order[-1] != state:
            order.append(state)
    return order


def residue_at_close(seen, plant):
    """Relative frequency error of the codes that the search left."""
    for state, _, _, _, frequency in seen:
        if state == logic.CLOSE:
            return frequency / (plant.ratio / T_REF) - 1
    raise AssertionError("the sequencer never reached the close step")


async def normal_start(dut, select, residue=0.0, start_cycles=0.5, **plant_values):
    bench = Bench(dut, **SEQUENCER, divider_select=select)
    await bench.reset()
    plant = Plant(ratio_select=select, offset=5, residue=residue, start_cycles=start_cycles, **plant_values)
    seen = await run(bench, plant, LOCK_EDGES, until=lambda model: model.state in (logic.LOCKED, logic.FAILED))
    model = bench.model
    assert model.state == logic.LOCKED and model.failure == 0, \
        f"N = {14 + select}: ended in {logic.STATES[model.state]}, failure {logic.FAILURES[model.failure]}"
    assert states(seen) == [logic.IDLE, logic.ENABLE, logic.COARSE, logic.MEDIUM, logic.CHECK, logic.RESTART, logic.CLOSE,
                            logic.MEASURE_G, logic.CLOSE, logic.MEASURE_R, logic.GAINS, logic.ACQUIRE,
                            logic.LOCKED], [logic.STATES[state] for state in states(seen)]

    # the medium search stays within 32 codes of mid
    assert all(96 <= medium <= 160 for state, _, medium, _, _ in seen
               if state in (logic.MEDIUM, logic.CHECK, logic.RESTART))

    # g and r against the plant, and the gains that follow from g
    g = model.g_measured / 256
    assert abs(g / (TYPICAL_G / plant.ratio) - 1) < 0.1, f"g {g}"
    r = plant.medium_ratio * plant.ratio / T_REF / plant.fine_hz
    assert abs(model.r_measured / ONE - r) < 1.0, f"r {model.r_measured / ONE} against {r}"
    assert abs(model.kp / ONE * g - 0.07) < 0.003
    assert abs(model.ki / ONE * g - (model.kp / ONE * g) ** 2 / 6) < 0.0002
    await bench.read("status")
    await bench.read("g_measured")
    return bench, seen


@cocotb.test()
async def normal_start_at_every_ratio(dut):
    for select in (0, 2, 4):
        bench, seen = await normal_start(dut, select)
        dut._log.info(f"N = {14 + select}: locked after {len(seen)} edges, g {bench.model.g_measured / 256:.3f}")
        assert len(seen) < LOCK_EDGES


@cocotb.test()
async def divider_limit_never_crossed(dut):
    # A DCO 50 % fast at mid codes, as at a fast corner, with a divider that
    # counts every other edge above 7.3 GHz. The upward coarse search and the
    # medium search within 32 codes of mid keep every trial below that limit.
    for select in (0, 4):
        bench, seen = await normal_start(dut, select, centre=7.5e9, divider_limit=7.3e9)
        search = [frequency for state, _, _, _, frequency in seen if state in (logic.COARSE, logic.MEDIUM)]
        assert max(search) < 7.3e9, f"N = {14 + select}: {max(search) / 1e9:.2f} GHz"


@cocotb.test()
async def residue_of_two_per_mille(dut):
    # The target falls between medium codes, so the search leaves the DCO
    # 0.2 % off, which C1 of the review shows slipping at Kp g = 0.02.
    bench, seen = await normal_start(dut, 2, residue=0.0018)
    assert abs(residue_at_close(seen, Plant(offset=5))) >= 0.002


@cocotb.test()
async def sixteen_divider_phases_after_restart(dut):
    generator = random.Random(16)
    for _ in range(16):
        start_cycles = generator.uniform(0.0, 2.0)
        bench, seen = await normal_start(dut, 2, start_cycles=start_cycles)
        dut._log.info(f"first FB {start_cycles:.2f} DCO cycles after REF: locked after {len(seen)} edges")


@cocotb.test()
async def target_out_of_reach(dut):
    for centre, failure in [(1.5e9, logic.TOO_SLOW), (30e9, logic.TOO_FAST)]:
        bench = Bench(dut, **SEQUENCER)
        await bench.reset()
        seen = await run(bench, Plant(centre=centre, offset=5), LOCK_EDGES,
                         until=lambda model: model.state == logic.FAILED)
        assert (bench.model.state, bench.model.failure) == (logic.FAILED, failure)
        assert states(seen)[-2] == logic.CHECK
        assert seen[-2][1] in ((0,) if failure == logic.TOO_FAST else (31,))

        # it stays failed, and a stop returns it to idle
        await run(bench, Plant(centre=centre, offset=5), 40)
        assert (bench.model.state, bench.model.failure) == (logic.FAILED, failure)
        await bench.write(start=0)
        await bench.edges([word(1, 5)] * 3)
        assert (bench.model.state, bench.model.failure, bench.model.enable) == (logic.IDLE, 0, False)


@cocotb.test()
async def conversions_never_valid(dut):
    # With no conversion the offset is never trimmed, so the close step ends
    # on its bound with no_trim, or with no_conversion once the trim is off.
    for trim_enable, failure in ((1, logic.NO_TRIM), (0, logic.NO_CONVERSION)):
        bench = Bench(dut, **SEQUENCER, trim_enable=trim_enable)
        await bench.reset()
        plant = Plant(offset=5)
        plant.capture = lambda frequency, units=3: IDLE
        seen = await run(bench, plant, 2 * LOCK_EDGES, until=lambda model: model.state == logic.FAILED)
        assert (bench.model.state, bench.model.failure) == (logic.FAILED, failure)
        assert sum(state == logic.CLOSE for state, *_ in seen) == logic.CLOSE_BOUND + 1
        assert (await bench.read("status") >> 4) & 7 == failure


@cocotb.test()
async def phase_code_that_never_occurs(dut):
    bench = Bench(dut, **SEQUENCER, divider_select=0)
    await bench.reset()
    plant = Plant(ratio_select=0, offset=5)
    plant.phase = lambda: (6, 0)
    await run(bench, plant, 200, until=lambda model: model.state == logic.FAILED)
    assert (bench.model.state, bench.model.failure) == (logic.FAILED, logic.PHASE_CODE)


@cocotb.test()
async def no_lock_within_bound(dut):
    # A corrupt capture every 40 cycles of acquisition restarts the lock
    # count, so 64 clean cycles never come and the step overruns its bound.
    bench = Bench(dut, **SEQUENCER)
    await bench.reset()
    plant = Plant(offset=5)
    real = plant.capture
    cycles = iter(range(10 ** 6))

    def capture(frequency, units=3):
        if bench.model.state == logic.ACQUIRE and next(cycles) % 40 == 0:
            return TWO_GROUPS
        return real(frequency, units)

    plant.capture = capture
    seen = await run(bench, plant, 3000, until=lambda model: model.state == logic.FAILED)
    assert (bench.model.state, bench.model.failure) == (logic.FAILED, logic.NO_LOCK)
    assert sum(state == logic.ACQUIRE for state, *_ in seen) == 1024


# ---------------------------------------------------------------------------
# Medium step r in a loop closed from the presets
# ---------------------------------------------------------------------------
CLOSED = {"mode": logic.MODE_CLOSED, "start": 1, "dco_enable": 1, "divider_release": 1, "offset": 5,
          "kp": 17920, "ki": 210, "lock_cycles": 16}


async def carry_with_step(dut, medium_step):
    """Loop from fine 50 with the DCO 29 MHz slow, so the integrator carries up once."""
    bench = Bench(dut, **CLOSED, fine_start=50 * ONE, medium_step=medium_step)
    await bench.reset()
    plant = Plant(offset=5, residue=-0.0058, start_cycles=0.0)
    carried = []

    def medium_moved(model):
        carried.append(model.medium)
        return False

    await run(bench, plant, 400, until=medium_moved)
    return bench, carried


@cocotb.test()
async def carry_with_r_ten_percent_low(dut):
    # r = 18 against a true 20: the jump after the carry reads about 20, so
    # r moves half way, by the bound of one code at most
    bench, carried = await carry_with_step(dut, 18 * ONE)
    assert carried.count(129) > 0 and carried[-1] == 129 and 128 in carried
    assert 18.8 * ONE <= bench.model.r_measured <= 19.0 * ONE, bench.model.r_measured / ONE
    assert not bench.model.loss_of_lock


@cocotb.test()
async def carry_with_r_ten_percent_high(dut):
    bench, carried = await carry_with_step(dut, 22 * ONE)
    assert carried[-1] == 129
    assert 21.0 * ONE <= bench.model.r_measured <= 21.2 * ONE, bench.model.r_measured / ONE


@cocotb.test()
async def carry_with_r_right(dut):
    bench, carried = await carry_with_step(dut, 20 * ONE)
    assert carried[-1] == 129
    assert abs(bench.model.r_measured - 20 * ONE) <= ONE // 8, bench.model.r_measured / ONE


@cocotb.test()
async def alternating_full_scale_moves_neither_medium_nor_r(dut):
    # Kp = 0.35 moves u by 16.8 codes at +-48 from an integrator at 42, so a
    # carry decided on u would toggle medium 128 and 129 every cycle.
    bench = Bench(dut, **{**CLOSED, "kp": 22938}, fine_start=42 * ONE)
    await bench.reset()
    await bench.start()
    seen = await bench.edges([beyond(sign) for sign in (1, 0) * 40])
    assert {state["medium"] for state in seen} == {128}
    assert {state["r_measured"] for state in seen} == {20 * ONE}
    assert max(state["fine"] for state in seen) - min(state["fine"] for state in seen) >= 30


@cocotb.test()
async def cold_start_from_reset_values(dut):
    # The offset register keeps its reset value of 6 against offset pulses
    # of 3.5 to 10.5 LSB, as at the fast and slow corners, and the close
    # step trims it to the plant's own.
    for select, offset in ((0, 3), (2, 4), (4, 10), (2, 9)):
        bench = Bench(dut, mode=logic.MODE_SEQUENCER, start=1, divider_select=select)
        await bench.reset()
        plant = Plant(ratio_select=select, offset=offset, start_cycles=0.5)
        seen = await run(bench, plant, LOCK_EDGES, until=lambda model: model.state in (logic.LOCKED, logic.FAILED))
        model = bench.model
        assert (model.state, model.failure) == (logic.LOCKED, 0), \
            f"N = {14 + select}, offset {offset}: {logic.STATES[model.state]}, {logic.FAILURES[model.failure]}"
        assert (model.offset, model.trimmed, model.registers.offset) == (offset, True, 6)
        assert await bench.read("offset_used") == offset
        trimmed_at = next(k for k, (state, *_) in enumerate(seen) if state == logic.MEASURE_G)
        dut._log.info(f"N = {14 + select}, offset {offset}: measure_g from edge {trimmed_at}, "
                      f"locked after {len(seen)} edges, g {model.g_measured / 256:.3f}")


@cocotb.test()
async def trim_one_code_high_steps_down(dut):
    # Offset pulses of 5.9 and 9.9 LSB give their lowest code only within
    # 0.1 LSB of zero, so the close step trims one code high. The first
    # lowest code after the trim steps it down, here in the g measurement and
    # in acquisition, and no measurement repeats.
    for select, offset, start in ((4, 5, 5), (0, 9, 2)):
        bench = Bench(dut, mode=logic.MODE_SEQUENCER, start=1, divider_select=select)
        await bench.reset()
        plant = Plant(ratio_select=select, offset=offset, offset_fraction=0.9, start_cycles=start / 8)
        trims = []

        def done(model):
            if model.trimmed and (not trims or trims[-1] != model.offset):
                trims.append(model.offset)
            return model.state in (logic.LOCKED, logic.FAILED)

        seen = await run(bench, plant, LOCK_EDGES, until=done)
        model = bench.model
        assert (model.state, model.failure) == (logic.LOCKED, 0), \
            f"N = {14 + select}, offset {offset}: {logic.STATES[model.state]}, {logic.FAILURES[model.failure]}"
        assert trims == [offset + 1, offset], trims
        assert states(seen) == [logic.IDLE, logic.ENABLE, logic.COARSE, logic.MEDIUM, logic.CHECK, logic.RESTART,
                                logic.CLOSE, logic.MEASURE_G, logic.CLOSE, logic.MEASURE_R, logic.GAINS,
                                logic.ACQUIRE, logic.LOCKED], [logic.STATES[state] for state in states(seen)]
        assert await bench.read("offset_used") == offset
        dut._log.info(f"N = {14 + select}, offset pulse {offset + 0.9} LSB: trims {trims}, "
                      f"locked after {len(seen)} edges")


@cocotb.test()
async def g_on_a_two_lsb_zero_code(dut):
    # An offset pulse of a whole number of LSB makes code 0 two LSB wide.
    # The g readings stay on one side of it, so g lands within 10 %.
    for select in (0, 2, 4):
        bench, seen = await normal_start(dut, select, offset_fraction=0.0)
        dut._log.info(f"N = {14 + select}, code 0 two LSB wide: g {bench.model.g_measured / 256:.3f} "
                      f"against {TYPICAL_G / (14 + select):.3f}")


@cocotb.test()
async def offset_follows_in_lock(dut):
    # The loop runs from the presets with the register at 4 against an
    # offset pulse of 5.5 LSB, with 0.4 LSB rms of noise at the TDC. Four
    # 256-capture windows above the register step it up once. A pulse that
    # drifts down to 4.5 LSB steps it back, and up again to 5.5 steps it up.
    # The crossings of code 0 are off, so that the integer rules act alone.
    bench = Bench(dut, **{**CLOSED, "offset": 4, "crossing_enable": 0})
    await bench.reset()
    plant = Plant(offset=5, start_cycles=0.05, jitter=0.4 * plant_lsb())
    model = bench.model
    offsets = []

    async def follow(edges, pulse=None):
        for k in range(edges):
            if pulse:
                value = pulse(k)
                plant.offset, plant.offset_fraction = int(value), value - int(value)
            await run(bench, plant, 1)
            offsets.append((model.offset, model.lock, model.loss_of_lock))

    await follow(1100)
    assert model.lock and (model.offset, model.trimmed) == (5, True)
    assert await bench.read("offset_used") == 5 and await bench.read("offset") == 4
    assert [offset for offset, *_ in offsets].index(5) > 4 * 256

    await follow(2300, lambda k: max(5.5 - k / 2000, 4.5))
    assert model.offset == 4
    await follow(2000, lambda k: min(4.5 + k / 2000, 5.5))
    await follow(1200)
    assert model.offset == 5
    assert all(lock for _, lock, _ in offsets[100:]) and not model.loss_of_lock
    changes = [b for a, b in zip(offsets, offsets[1:]) if a[0] != b[0]]
    assert [offset for offset, *_ in changes] == [5, 4, 5], changes

    # stopping the loop returns the register's own value
    await bench.write(start=0)
    await bench.edges([word(1, 5)] * 4)
    assert (bench.model.trimmed, bench.model.offset) == (False, 4)


@cocotb.test()
async def one_runt_code_in_lock_changes_nothing(dut):
    # Single runt codes of both signs well below the offset, in lock, are
    # corrupt captures and move the trim by nothing. The crossings of code 0
    # are off, so that the integer rules act alone.
    bench = Bench(dut, **CLOSED, crossing_enable=0)
    await bench.reset()
    plant = Plant(offset=5, start_cycles=0.05)
    await run(bench, plant, 300)
    model = bench.model
    assert model.lock and (model.offset, model.trimmed) == (5, False)
    for runt in (word(1, 2), word(0, 3), word(1, 4)):
        await bench.edge(runt)
        await run(bench, plant, 100)
        assert model.lock and not model.loss_of_lock and (model.offset, model.trimmed) == (5, False)
    assert model.counts[logic.CORRUPT] == 3

    # Three lower codes of one sign in one window change nothing, and a
    # fourth of the same sign steps it down, because the locked phase gives
    # conversions of both signs around them. Six edges apart, the
    # missed-capture window of 16 never holds four.
    while model.trim.window_count >= 200:
        await run(bench, plant, 1)
    for runt in (word(1, 4), word(1, 4), word(1, 3)):
        await bench.edge(runt)
        await run(bench, plant, 5)
    assert model.lock and not model.loss_of_lock and (model.offset, model.trimmed) == (5, False)
    await bench.edge(word(1, 4))
    await run(bench, plant, 5)
    assert model.lock and not model.loss_of_lock and (model.offset, model.trimmed) == (4, True)


@cocotb.test()
async def disturbed_starts_match_the_copy(dut):
    # Random captures, PH codes and wrap counts in place of the plant's, and
    # random stops, drive every branch that a clean start never takes.
    generator = random.Random(29)
    for trial in range(8):
        select = generator.choice([0, 2, 4])
        bench = Bench(dut, **SEQUENCER, divider_select=select)
        await bench.reset()
        plant = Plant(ratio_select=select, offset=5, start_cycles=generator.uniform(0, 2),
                      residue=generator.uniform(-0.003, 0.003))
        real_capture, real_phase = plant.capture, plant.phase
        rate = [0.0, 0.002, 0.01, 0.03][trial % 4]

        def capture(frequency, units=3):
            if generator.random() < rate:
                return (generator.getrandbits(1), generator.getrandbits(16), generator.getrandbits(4),
                        generator.getrandbits(1))
            return real_capture(frequency, units)

        def phase():
            if generator.random() < rate / 4:
                return generator.randrange(32), generator.randrange(16)
            return real_phase()

        plant.capture, plant.phase = capture, phase
        await run(bench, plant, 900 + 100 * trial)
        if trial == 5:
            await bench.write(start=0)
            await run(bench, plant, 5)
            await bench.write(start=1)
            await run(bench, plant, 300)
        dut._log.info(f"trial {trial}: {logic.STATES[bench.model.state]}, "
                      f"failure {logic.FAILURES[bench.model.failure]}")
