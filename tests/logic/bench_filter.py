# ---------------------------------------------------------------------------
# bench_filter.py   cocotb cases of the PI loop filter
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import ONE


async def start(dut, *, kp, ki, step, fine_start, medium_start=128):
    dut.clock.value = 0
    dut.run.value = 0
    dut.update.value = 1
    dut.hold.value = 0
    dut.hold_fraction.value = 0
    dut.code.value = 0
    dut.kp.value = kp
    dut.ki.value = ki
    dut.medium_step.value = step
    dut.fine_start.value = fine_start
    dut.medium_start.value = medium_start
    dut.reset_n.value = 0
    await Timer(5, unit="ns")
    dut.reset_n.value = 1
    await Timer(5, unit="ns")

    # one edge with run low loads the presets
    await tick(dut)
    dut.run.value = 1
    await Timer(1, unit="ns")
    return logic.Filter(kp=kp, ki=ki, medium_step=step, integral=fine_start, medium=medium_start)


async def tick(dut):
    dut.clock.value = 1
    await Timer(5, unit="ns")
    dut.clock.value = 0
    await Timer(5, unit="ns")
    return int(dut.medium_code.value), int(dut.fine_code.value)


async def apply(dut, code, update=1):
    dut.code.value = code
    dut.update.value = update
    await Timer(1, unit="ns")
    return await tick(dut)


async def follow(dut, model, codes, updates=None):
    updates = updates or [1] * len(codes)
    for k, (code, update) in enumerate(zip(codes, updates)):
        got = await apply(dut, code, update)
        expected = model.step(code, update=bool(update))
        assert got == expected, f"cycle {k} code {code} update {update}: medium, fine {got}, expected {expected}"
        assert int(dut.rail.value) == logic.at_rail(*expected), f"cycle {k}: rail {dut.rail.value}"


@cocotb.test()
async def first_update_known_answer(dut):
    # Kp = 0.25 and Ki = 1/64: 32 + 10/64 + 2.5 = 34.66 truncates to 34
    await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=32 * ONE)
    assert await apply(dut, 10) == (128, 34)
    assert await apply(dut, 0) == (128, 32)

    # the same step the other way: 32 - 10/64 - 2.5 = 29.34, then 31.84,
    # where the modulator's 0.34 + 0.84 carries into 32
    await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=32 * ONE)
    assert await apply(dut, -10) == (128, 29)
    assert await apply(dut, 0) == (128, 32)


@cocotb.test()
async def step_response_matches_reference(dut):
    for code in (7, -7, 48, -48):
        model = await start(dut, kp=17920, ki=210, step=20 * ONE, fine_start=32 * ONE + 12345)
        await follow(dut, model, [code] * 40 + [0] * 10)


@cocotb.test()
async def carry_up_with_r(dut):
    # I' = 56.5 + 8/16 = 57 leaves the band, so medium rises and both the
    # integrator and fine drop by r: fine = floor(57 + 2 - 20.5) = 38
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=56 * ONE + ONE // 2)
    assert await apply(dut, 8) == (129, 38)
    assert model.step(8) == (129, 38)
    assert model.integral == 36 * ONE + ONE // 2
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=56 * ONE + ONE // 2)
    await follow(dut, model, [8] * 120)
    assert model.medium >= 130


@cocotb.test()
async def carry_down_with_r(dut):
    # I' = 7.5 - 8/16 = 7 leaves the band, so medium falls and fine rises by
    # r: fine = floor(7 - 2 + 20.5) = 25
    await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=7 * ONE + ONE // 2)
    assert await apply(dut, -8) == (127, 25)
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=7 * ONE + ONE // 2)
    await follow(dut, model, [-8] * 120)
    assert model.medium <= 126


@cocotb.test()
async def proportional_excursion_does_not_carry(dut):
    # u = 50 + 40/16 + 10 = 62.5 and u = 10.5 - 40/16 - 10 = -2 leave the
    # band, I' = 52.5 and 8 do not, so medium holds
    await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE, fine_start=50 * ONE)
    assert await apply(dut, 40) == (128, 62)
    await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE, fine_start=10 * ONE + ONE // 2)
    assert await apply(dut, -40) == (128, 0)


@cocotb.test()
async def alternating_full_scale_does_not_chatter(dut):
    # Kp = 0.35 moves u by 16.8 codes at +-48. Deciding on u, I = 42 would
    # carry up on +48 and down again on -48 on every cycle.
    kp, ki = 22938, 210
    codes = [48, -48] * 40
    model = await start(dut, kp=kp, ki=ki, step=20 * ONE, fine_start=42 * ONE)
    await follow(dut, model, codes)
    assert model.medium == 128

    # with I' itself past the band, one carry and no more
    model = await start(dut, kp=kp, ki=ki, step=20 * ONE, fine_start=56 * ONE + 58000)
    mediums = []
    for code in codes:
        mediums.append((await apply(dut, code))[0])
        assert (mediums[-1], int(dut.fine_code.value)) == model.step(code)
    assert mediums == [129] * len(codes)


@cocotb.test()
async def hold_keeps_every_state(dut):
    # Updates held for sixteen cycles of large codes hold u at 34.65625, so
    # only the modulator moves the fine code, between 34 and 35. The first
    # update then gives exactly the answer of an unheld filter.
    model = await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=32 * ONE)
    assert await apply(dut, 10) == (128, 34)
    model.step(10)
    held = []
    for code in (48, -48, 30, 7) * 4:
        held.append(await apply(dut, code, update=0))
        assert held[-1] == model.step(code, update=False)
    assert model.level == 34 * ONE + 21 * ONE // 32
    # seventeen edges of 0.65625 from a cleared accumulator carry 11 times
    assert {fine for _, fine in held} == {34, 35} and sum(fine for _, fine in held) == 16 * 34 + 11
    await follow(dut, model, [0, 5, -3])

    # and the same around a carry
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE, fine_start=56 * ONE + ONE // 2)
    await follow(dut, model, [48, 8, -48, 8, 8], updates=[0, 0, 0, 0, 1])
    assert model.medium == 129


@cocotb.test()
async def medium_and_fine_clip(dut):
    # no carry past the top of the medium bank, fine stops at 64
    model = await start(dut, kp=ONE, ki=ONE // 8, step=20 * ONE, fine_start=60 * ONE, medium_start=255)
    await follow(dut, model, [48] * 20)
    assert (model.medium, model.fine) == (255, 64)
    assert int(dut.rail.value) == 1

    # and none below its bottom, fine stops at 0
    model = await start(dut, kp=ONE, ki=ONE // 8, step=20 * ONE, fine_start=4 * ONE, medium_start=0)
    await follow(dut, model, [-48] * 20)
    assert (model.medium, model.fine) == (0, 0)
    assert int(dut.rail.value) == 1


@cocotb.test()
async def rail_needs_both_banks_at_one_end(dut):
    for medium, fine_start, codes, rail in [(255, 60, [48] * 4, 1), (0, 4, [-48] * 4, 1),
                                            (255, 20, [-48], 0), (0, 40, [48], 0),
                                            (254, 50, [48], 0), (1, 10, [-48], 0)]:
        await start(dut, kp=ONE, ki=0, step=20 * ONE, fine_start=fine_start * ONE, medium_start=medium)
        for code in codes:
            await apply(dut, code)
        assert int(dut.rail.value) == rail, f"medium {medium} fine {int(dut.fine_code.value)}"


@cocotb.test()
async def stopped_filter_holds_presets(dut):
    await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=41 * ONE + ONE // 3, medium_start=77)
    await apply(dut, 20)
    dut.run.value = 0
    await Timer(1, unit="ns")
    assert (int(dut.medium_code.value), int(dut.fine_code.value)) == (77, 41)
    for code in (20, -20, 48):
        assert await apply(dut, code) == (77, 41)


@cocotb.test()
async def random_codes_match_reference(dut):
    generator = random.Random(7)
    for _ in range(3):
        kp = generator.randrange(ONE // 20, ONE)
        ki = generator.randrange(ONE // 1000, ONE // 20)
        step = generator.randrange(16 * ONE, 28 * ONE)
        model = await start(dut, kp=kp, ki=ki, step=step, fine_start=generator.randrange(8 * ONE, 56 * ONE))
        codes = [max(-48, min(48, round(generator.gauss(0, 12)))) for _ in range(400)]
        await follow(dut, model, codes)


@cocotb.test()
async def modulator_mean_equals_input(dut):
    # Over 2^16 edges from a cleared accumulator a first-order modulator
    # carries exactly the input fraction times, so its mean equals u to 2^-16.
    edges = 1 << logic.FRACTION
    for fraction in (1, 0x8000 + 0x1234, 0xFFFF):
        model = await start(dut, kp=0, ki=0, step=20 * ONE, fine_start=20 * ONE + fraction)
        total = 0
        for k in range(edges):
            _, fine = await tick(dut)
            total += fine
            if k < 64:
                assert (128, fine) == model.step(0, update=False), f"fraction {fraction:#x} edge {k}"
        assert total == 20 * edges + fraction, f"fraction {fraction:#x}: mean {total / edges} against {20 + fraction / edges}"


@cocotb.test()
async def modulator_leaves_the_rail_at_once(dut):
    # PH drives u hundreds of codes past either end for tens of edges. The
    # clip sits after the modulator, so the bank leaves the rail on the first
    # edge after u returns inside it.
    for drive, rail in ((-511, 0), (511, 64)):
        model = await start(dut, kp=ONE, ki=0, step=20 * ONE, fine_start=32 * ONE + ONE // 2)
        await follow(dut, model, [drive] * 40)
        assert model.fine == rail and abs(model.level - (32 * ONE + ONE // 2 + drive * ONE)) == 0
        got = await apply(dut, 0)
        assert got == model.step(0) and got[1] in (32, 33), f"drive {drive}: fine {got[1]} after the return"
        await follow(dut, model, [0] * 8)


@cocotb.test()
async def held_integrator_takes_a_fractional_offset(dut):
    # A crossing of code 0 holds the integrator at 30.25 and adds 0.39 fine
    # codes up, then down, so the fine code averages 30.64 and 29.86.
    model = await start(dut, kp=17920, ki=210, step=20 * ONE, fine_start=30 * ONE + ONE // 4)
    dut.update.value = 0
    await Timer(1, unit="ns")
    for fraction in (25600, -25600):
        dut.hold.value = 1
        dut.hold_fraction.value = fraction
        await Timer(1, unit="ns")
        fine = []
        for k in range(100):
            got = await tick(dut)
            expected = model.step(0, update=False, hold_fraction=fraction)
            assert got == expected, f"edge {k} fraction {fraction}: {got}, expected {expected}"
            fine.append(got[1])
        assert abs(sum(fine) / len(fine) - (30.25 + fraction / ONE)) < 0.02, sum(fine) / len(fine)
    dut.hold.value = 0
