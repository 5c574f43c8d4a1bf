# ---------------------------------------------------------------------------
# bench_decode.py   cocotb cases of the TDC decoder
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import CORRUPT, NONE, SATURATED, VALID, samples_for


async def convert(dut, sign, samples, lap, done, offset):
    dut.sign.value = sign
    dut.samples.value = samples
    dut.lap.value = lap
    dut.done.value = done
    dut.offset.value = offset
    await Timer(1, unit="ns")
    assert dut.code.value.is_resolvable, f"code is {dut.code.value}"
    assert dut.capture_class.value.is_resolvable, f"class is {dut.capture_class.value}"
    return logic.KINDS[int(dut.capture_class.value)], dut.code.value.to_signed()


async def matches_copy(dut, sign, samples, lap, done, offset):
    got = await convert(dut, sign, samples, lap, done, offset)
    capture = logic.classify(sign, samples, lap, done, offset)
    assert got == (capture.kind, capture.code), \
        f"sign {sign} samples {samples:016b} lap {lap} done {done} offset {offset}: {got}, copy {capture}"
    return got


@cocotb.test()
async def every_raw_code_both_signs(dut):
    for offset in (5, 6, 7):
        for raw in range(offset, 48):
            for sign in (0, 1):
                got = await convert(dut, sign, samples_for(raw), raw // 16, 1, offset)
                expected = raw - offset if sign else offset - raw
                assert got == (VALID, expected), f"raw {raw} sign {sign} offset {offset}: {got}"


@cocotb.test()
async def known_answers(dut):
    # 40 ps late at 2.5 ps a step with a 6.5-step offset pulse ends at raw 21
    assert await convert(dut, 1, 0b0000_0000_0011_0000, 1, 1, 5) == (VALID, 16)
    assert await convert(dut, 0, 0b0000_0000_0011_0000, 1, 1, 5) == (VALID, -16)

    # zero error sits in the middle of code 0 for either arbiter decision
    assert await convert(dut, 1, 0b0000_0000_0011_0000, 0, 1, 5) == (VALID, 0)
    assert await convert(dut, 0, 0b0000_0000_0011_0000, 0, 1, 5) == (VALID, 0)

    # one step either side of zero
    assert await convert(dut, 1, 0b0000_0000_0110_0000, 0, 1, 5) == (VALID, 1)
    assert await convert(dut, 0, 0b0000_0000_0110_0000, 0, 1, 5) == (VALID, -1)

    # a group of any length counts from its furthest sampler
    assert await convert(dut, 1, 0b0000_0011_1111_1000, 2, 1, 5) == (VALID, 32 + 9 - 5)


@cocotb.test()
async def wrap_from_stage_15_to_0(dut):
    # the pulse left stage 15 and died in stage 0 of the second lap
    samples = (1 << 15) | 1
    assert await convert(dut, 1, samples, 1, 1, 5) == (VALID, 16 - 5)
    assert await convert(dut, 0, samples, 1, 1, 5) == (VALID, 5 - 16)

    # the same wrap one lap later, and a group wrapping over three stages
    assert await convert(dut, 1, samples, 2, 1, 5) == (VALID, 32 - 5)
    assert await convert(dut, 1, (0b11 << 14) | 1, 1, 1, 5) == (VALID, 16 - 5)

    # a lone first sampler in the first lap is raw 0
    assert await convert(dut, 1, 1, 0, 1, 0) == (VALID, 0)


@cocotb.test()
async def latched_ring_is_saturated(dut):
    # no sampler set with DONE high, the word of a ring latched past full
    # scale, which read -sign * offset (-7 at LAP 0) before the classes
    for lap in (0, 1, 2):
        assert await convert(dut, 1, 0, lap, 1, 7) == (SATURATED, 48)
        assert await convert(dut, 0, 0, lap, 1, 7) == (SATURATED, -48)


@cocotb.test()
async def pulse_alive_at_capture_is_saturated(dut):
    for lap in (3, 4):
        for samples in (0, 0b11 << 7, 0xFFFF):
            assert await convert(dut, 1, samples, lap, 0, 5) == (SATURATED, 48)
            assert await convert(dut, 0, samples, lap, 0, 5) == (SATURATED, -48)


@cocotb.test()
async def idle_lap_7_is_no_conversion(dut):
    # The idle TDC holds LAP 7 with SIGN 1 and DONE low, which gave +48.
    for sign, done, samples in [(1, 0, 0), (0, 0, 0), (1, 1, 0), (1, 0, 0b11 << 4)]:
        assert await convert(dut, sign, samples, 7, done, 6) == (NONE, 0)


@cocotb.test()
async def corrupt_words(dut):
    # {Q3} and {Q9, Q10}: the old OR of positions gave 3 | 10 = 11, code +4
    assert await convert(dut, 1, (1 << 3) | (0b11 << 9), 0, 1, 7) == (CORRUPT, 0)

    # stale {Q8, Q9} plus new {Q2, Q3} at LAP 1: the OR gave 27, code +20
    assert await convert(dut, 1, (0b11 << 8) | (0b11 << 2), 1, 1, 7) == (CORRUPT, 0)

    # LAP 5 and 6 never occur in a conversion
    for lap in (5, 6):
        for done in (0, 1):
            assert await convert(dut, 1, samples_for(5), lap, done, 5) == (CORRUPT, 0)

    # DONE disagreeing with LAP
    for lap in (0, 1, 2):
        assert await convert(dut, 1, samples_for(16 * lap + 9), lap, 0, 5) == (CORRUPT, 0)
    for lap in (3, 4):
        assert await convert(dut, 0, samples_for(9), lap, 1, 5) == (CORRUPT, 0)

    # every sampler set has no end
    assert await convert(dut, 1, 0xFFFF, 1, 1, 5) == (CORRUPT, 0)

    # a raw code below the offset register
    assert await convert(dut, 1, samples_for(4), 0, 1, 5) == (CORRUPT, 0)
    assert await convert(dut, 0, samples_for(4), 0, 1, 5) == (CORRUPT, 0)
    assert await convert(dut, 1, samples_for(5), 0, 1, 5) == (VALID, 0)


@cocotb.test()
async def offset_register_moves_zero(dut):
    for offset in range(0, 16):
        raw = offset
        assert await convert(dut, 1, samples_for(raw), raw // 16, 1, offset) == (VALID, 0), f"offset {offset}"
        raw = offset + 3
        assert await convert(dut, 1, samples_for(raw), raw // 16, 1, offset) == (VALID, 3), f"offset {offset}"


@cocotb.test()
async def random_words_match_the_copy(dut):
    generator = random.Random(20240617)
    for _ in range(3000):
        samples = generator.getrandbits(16)
        if generator.random() < 0.5:
            samples &= generator.choice([0x0003, 0x0007, 0x000F, 0x00FF]) << generator.randrange(16)
            samples &= 0xFFFF
        lap = generator.choice([0, 1, 2, 0, 1, 2, 3, 4, 5, 6, 7])
        done = int(lap <= 2) if generator.random() < 0.8 else generator.getrandbits(1)
        await matches_copy(dut, generator.getrandbits(1), samples, lap, done, generator.choice([0, 5, 6, 7, 10, 63]))


@cocotb.test()
async def every_sampler_word_matches_the_copy(dut):
    for samples in range(1 << 16):
        await matches_copy(dut, samples & 1, samples, 1, 1, 6)
    for lap in (0, 2, 3, 4, 5, 6, 7):
        for done in (0, 1):
            for samples in range(0, 1 << 16, 97):
                await matches_copy(dut, samples & 1, samples, lap, done, 6)
