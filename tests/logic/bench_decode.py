# ---------------------------------------------------------------------------
# bench_decode.py   cocotb cases of the TDC decoder
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import CORRUPT, NONE, SATURATED, VALID, word_for

ALL_ONES = 0xFFFF


async def convert(dut, sign, samples, laps, done, offset):
    dut.sign.value = sign
    dut.samples.value = samples
    dut.laps.value = laps
    dut.done.value = done
    dut.offset.value = offset
    dut.calibrate.value = 0
    dut.minimum.value = logic.RAW_NONE
    await Timer(1, unit="ns")
    assert dut.code.value.is_resolvable, f"code is {dut.code.value}"
    assert dut.capture_class.value.is_resolvable, f"class is {dut.capture_class.value}"
    return logic.KINDS[int(dut.capture_class.value)], dut.code.value.to_signed()


async def matches_copy(dut, sign, samples, laps, done, offset):
    got = await convert(dut, sign, samples, laps, done, offset)
    capture = logic.classify(sign, samples, laps, done, offset)
    assert got == (capture.kind, capture.code), \
        f"sign {sign} samples {samples:016b} laps {laps:04b} done {done} offset {offset}: {got}, copy {capture}"
    converted = logic.converted_raw(samples, laps, done)
    assert int(dut.converted.value) == (converted is not None), f"samples {samples:016b} laps {laps:04b}"
    if converted is not None:
        assert int(dut.raw.value) == converted
    return got


@cocotb.test()
async def every_raw_code_both_signs(dut):
    for offset in (5, 6, 7):
        for raw in range(offset, 48):
            for sign in (0, 1):
                got = await convert(dut, sign, *word_for(raw), 1, offset)
                expected = raw - offset if sign else offset - raw
                assert got == (VALID, expected), f"raw {raw} sign {sign} offset {offset}: {got}"


@cocotb.test()
async def known_answers(dut):
    # raw 21 is stage 5 of lap 1: flops 0 to 5 passed twice, counters A 1 and B 0
    assert await convert(dut, 1, 0x003F, 0b0000, 1, 5) == (VALID, 16)
    assert await convert(dut, 0, 0x003F, 0b0000, 1, 5) == (VALID, -16)

    # raw 7 and 6 at an offset of 6
    assert await convert(dut, 1, 0xFF00, 0b1100, 1, 6) == (VALID, 1)
    assert await convert(dut, 0, 0xFF00, 0b1100, 1, 6) == (VALID, -1)
    assert await convert(dut, 1, 0xFF80, 0b1100, 1, 6) == (VALID, 0)

    # raw 47 reads counter B at 2 with Q8 low, LAPB1 high
    assert await convert(dut, 1, 0x0000, 0b0101, 1, 7) == (VALID, 40)


@cocotb.test()
async def end_of_lap_words_are_all_equal(dut):
    # stage 15 of laps 0, 1 and 2: every flop passed equally often
    assert await convert(dut, 1, 0x0000, 0b0000, 1, 5) == (VALID, 10)
    assert await convert(dut, 1, ALL_ONES, 0b0000, 1, 5) == (VALID, 26)
    assert await convert(dut, 1, 0x0000, 0b0101, 1, 5) == (VALID, 42)


@cocotb.test()
async def lap_from_the_counter_away_from_the_front(dut):
    # Near stage 0 counter A is read as garbage and must not matter, near
    # stage 8 counter B.
    for raw in range(48):
        samples, laps = word_for(raw)
        last = raw % 16
        garbled = laps ^ (0b0011 if last + 1 < 4 or last + 1 > 12 else 0b1100)
        assert await convert(dut, 1, samples, garbled, 1, 0) == (VALID, raw), f"raw {raw}"
        assert await convert(dut, 1, samples, laps ^ 0b1111, 1, 0) != (VALID, raw), f"raw {raw}"


@cocotb.test()
async def line_holding_a_pulse_is_saturated(dut):
    # DONE low: a pulse alive at capture or a ring latched past full scale
    for raw in (0, 9, 21, 47, 60):
        samples, laps = word_for(raw)
        assert await convert(dut, 1, samples, laps, 0, 7) == (SATURATED, 48)
        assert await convert(dut, 0, samples, laps, 0, 7) == (SATURATED, -48)
    assert await convert(dut, 1, 0x5A5A, 0b0110, 0, 7) == (SATURATED, 48)


@cocotb.test()
async def laps_3_to_6_are_saturated(dut):
    for raw in range(48, 112, 5):
        samples, laps = word_for(raw)
        assert await convert(dut, 1, samples, laps, 1, 5) == (SATURATED, 48), f"raw {raw}"
        assert await convert(dut, 0, samples, laps, 1, 5) == (SATURATED, -48), f"raw {raw}"


@cocotb.test()
async def reset_word_is_no_conversion(dut):
    assert await convert(dut, 1, ALL_ONES, 0b1111, 1, 6) == (NONE, 0)
    assert await convert(dut, 0, ALL_ONES, 0b1111, 1, 6) == (NONE, 0)

    # lap 7 with a front inside the word never comes from a conversion
    assert await convert(dut, 1, 0x00FF, 0b1111, 1, 6) == (CORRUPT, 0)


@cocotb.test()
async def corrupt_words(dut):
    # two fronts, or one flop out of its run
    for samples in (0x0F0F, 0x0101, 0xFEFF, 0x0005, 0x8001 ^ 0x0100):
        assert await convert(dut, 1, samples, 0b0000, 1, 5) == (CORRUPT, 0), f"{samples:016b}"

    # a raw code below the offset register
    samples, laps = word_for(4)
    assert await convert(dut, 1, samples, laps, 1, 5) == (CORRUPT, 0)
    assert await convert(dut, 0, samples, laps, 1, 5) == (CORRUPT, 0)
    samples, laps = word_for(5)
    assert await convert(dut, 1, samples, laps, 1, 5) == (VALID, 0)


@cocotb.test()
async def offset_register_moves_zero(dut):
    for offset in range(0, 16):
        assert await convert(dut, 1, *word_for(offset), 1, offset) == (VALID, 0), f"offset {offset}"
        assert await convert(dut, 1, *word_for(offset + 3), 1, offset) == (VALID, 3), f"offset {offset}"


@cocotb.test()
async def random_words_match_the_copy(dut):
    generator = random.Random(20240617)
    for _ in range(3000):
        if generator.random() < 0.5:
            samples, laps = word_for(generator.randrange(16 * logic.LAP_IDLE))
            if generator.random() < 0.3:
                samples ^= 1 << generator.randrange(16)
        else:
            samples, laps = generator.getrandbits(16), generator.getrandbits(4)
        done = 1 if generator.random() < 0.8 else 0
        await matches_copy(dut, generator.getrandbits(1), samples, laps, done, generator.choice([0, 5, 6, 7, 10, 63]))


@cocotb.test()
async def every_sampler_word_matches_the_copy(dut):
    for samples in range(1 << 16):
        await matches_copy(dut, samples & 1, samples, samples >> 12, 1, 6)
    for laps in range(16):
        for done in (0, 1):
            for samples in range(0, 1 << 16, 97):
                await matches_copy(dut, samples & 1, samples, laps, done, 6)
