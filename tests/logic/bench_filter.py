# ---------------------------------------------------------------------------
# bench_filter.py   cocotb cases of the PI loop filter
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

import logic_reference as reference

ONE = reference.ONE


async def start(dut, *, kp, ki, step, fine_start, medium_start=128):
    dut.clock.value = 0
    dut.run.value = 0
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
    return reference.Filter(kp=kp, ki=ki, medium_step=step, integral=fine_start, medium=medium_start)


async def tick(dut):
    dut.clock.value = 1
    await Timer(5, unit="ns")
    dut.clock.value = 0
    await Timer(5, unit="ns")
    return int(dut.medium_code.value), int(dut.fine_code.value)


async def apply(dut, code):
    dut.code.value = code
    await Timer(1, unit="ns")
    return await tick(dut)


async def follow(dut, model, codes):
    for k, code in enumerate(codes):
        got = await apply(dut, code)
        expected = model.step(code)
        assert got == expected, f"cycle {k} code {code}: medium, fine {got}, expected {expected}"


@cocotb.test()
async def first_update_known_answer(dut):
    # Kp = 0.25 and Ki = 1/64: 32 + 10/64 + 2.5 = 34.66 truncates to 34
    await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=32 * ONE)
    assert await apply(dut, 10) == (128, 34)
    assert await apply(dut, 0) == (128, 32)

    # the same step the other way: 32 - 10/64 - 2.5 = 29.34
    await start(dut, kp=ONE // 4, ki=ONE // 64, step=20 * ONE, fine_start=32 * ONE)
    assert await apply(dut, -10) == (128, 29)
    assert await apply(dut, 0) == (128, 31)


@cocotb.test()
async def step_response_matches_reference(dut):
    for code in (7, -7, 48, -48):
        model = await start(dut, kp=17920, ki=210, step=20 * ONE, fine_start=32 * ONE + 12345)
        await follow(dut, model, [code] * 40 + [0] * 10)


@cocotb.test()
async def carry_up_with_r(dut):
    # 55.5 + 8/16 + 2 = 58 leaves the band, so medium rises and fine drops by r
    await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=55 * ONE + ONE // 2)
    medium, fine = await apply(dut, 8)
    assert medium == 129
    assert fine == 58 - 20 - 1
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=55 * ONE + ONE // 2)
    await follow(dut, model, [8] * 60)
    assert model.medium >= 130


@cocotb.test()
async def carry_down_with_r(dut):
    # 8.5 - 8/16 - 2 = 6 leaves the band, so medium falls and fine rises by r
    await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=8 * ONE + ONE // 2)
    medium, fine = await apply(dut, -8)
    assert medium == 127
    assert fine == 6 + 20
    model = await start(dut, kp=ONE // 4, ki=ONE // 16, step=20 * ONE + ONE // 2, fine_start=8 * ONE + ONE // 2)
    await follow(dut, model, [-8] * 60)
    assert model.medium <= 126


@cocotb.test()
async def medium_and_fine_clip(dut):
    # no carry past the top of the medium bank, fine stops at 64
    model = await start(dut, kp=ONE, ki=ONE // 8, step=20 * ONE, fine_start=60 * ONE, medium_start=255)
    await follow(dut, model, [48] * 20)
    assert (model.medium, model.fine) == (255, 64)

    # and none below its bottom, fine stops at 0
    model = await start(dut, kp=ONE, ki=ONE // 8, step=20 * ONE, fine_start=4 * ONE, medium_start=0)
    await follow(dut, model, [-48] * 20)
    assert (model.medium, model.fine) == (0, 0)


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
